rowdec word select with mismatch: every address bit rising and falling alone, writes at the macro's cold timing

* SUPPLY
VDD VDD 0 {vdd}

* CLOCK PHASES
* CLK rises every 200 ns from 0 ns. ctrl's edges at 0.75 V, 0 C, taken at the
* corner that leaves the decoder the least time: A changes 27 ns after the rise
* (26.3 ns at sf), WLEN rises 7.5 ns after the fall (7.6 ns at fs) and falls
* 13.5 ns after the rise (13.4 ns at ss), and WBOOST follows WLEN by 10 ns
* (10.1 ns at fs). Every cycle is a write, so the addressed group is boosted.
VEN EN_SRC 0 pwl(0 0
+ 106.5n 0 108.5n {vdd} 212.5n {vdd} 214.5n 0
+ 306.5n 0 308.5n {vdd} 412.5n {vdd} 414.5n 0
+ 506.5n 0 508.5n {vdd} 612.5n {vdd} 614.5n 0
+ 706.5n 0 708.5n {vdd} 812.5n {vdd} 814.5n 0
+ 906.5n 0 908.5n {vdd} 1012.5n {vdd} 1014.5n 0
+ 1106.5n 0 1108.5n {vdd} 1212.5n {vdd} 1214.5n 0
+ 1306.5n 0 1308.5n {vdd} 1412.5n {vdd} 1414.5n 0
+ 1506.5n 0 1508.5n {vdd} 1612.5n {vdd} 1614.5n 0
+ 1706.5n 0 1708.5n {vdd})
REN EN_SRC WLEN 1k
VBO BO_SRC 0 pwl(0 0
+ 116.5n 0 118.5n {vdd} 213.5n {vdd} 215.5n 0
+ 316.5n 0 318.5n {vdd} 413.5n {vdd} 415.5n 0
+ 516.5n 0 518.5n {vdd} 613.5n {vdd} 615.5n 0
+ 716.5n 0 718.5n {vdd} 813.5n {vdd} 815.5n 0
+ 916.5n 0 918.5n {vdd} 1013.5n {vdd} 1015.5n 0
+ 1116.5n 0 1118.5n {vdd} 1213.5n {vdd} 1215.5n 0
+ 1316.5n 0 1318.5n {vdd} 1413.5n {vdd} 1415.5n 0
+ 1516.5n 0 1518.5n {vdd} 1613.5n {vdd} 1615.5n 0
+ 1716.5n 0 1718.5n {vdd})
RBO BO_SRC WBOOST 1k

* ADDRESS
* Words 0, 1, 3, 7, 15, 14, 12, 8, 0 in cycles 0 to 8, so that each bit rises
* once and falls once while the others hold. The sources drive the inverse of
* AQ into the output stage of ctrl's address flop.
VA0 A0_SRC 0 pwl(0 {vdd} 224n {vdd} 225n 0 1024n 0 1025n {vdd})
VA1 A1_SRC 0 pwl(0 {vdd} 424n {vdd} 425n 0 1224n 0 1225n {vdd})
VA2 A2_SRC 0 pwl(0 {vdd} 624n {vdd} 625n 0 1424n 0 1425n {vdd})
VA3 A3_SRC 0 pwl(0 {vdd} 824n {vdd} 825n 0 1624n 0 1625n {vdd})
RA0 A0_SRC AN0 1k
RA1 A1_SRC AN1 1k
RA2 A2_SRC AN2 1k
RA3 A3_SRC AN3 1k
XAP0 AQ0 AN0 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.675 as=0.675 pd=6.35 ps=6.35
XAN0 AQ0 AN0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XAP1 AQ1 AN1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.675 as=0.675 pd=6.35 ps=6.35
XAN1 AQ1 AN1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XAP2 AQ2 AN2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.675 as=0.675 pd=6.35 ps=6.35
XAN2 AQ2 AN2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XAP3 AQ3 AN3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.675 as=0.675 pd=6.35 ps=6.35
XAN3 AQ3 AN3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
CWA0 AQ0 0 8f
CWA1 AQ1 0 8f
CWA2 AQ2 0 8f
CWA3 AQ3 0 8f

* ROW DECODER
.include spice/rowdec.spice
XROW AQ0 AQ1 AQ2 AQ3 WLEN WBOOST WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD 0 rowdec

* WORDLINE LOADS
* 41 fF of drawn wire and 40 fF for the 16 pass gates of 1.8 um on each wordline
CW0 WL0 0 81f
CW1 WL1 0 81f
CW2 WL2 0 81f
CW3 WL3 0 81f
CW4 WL4 0 81f
CW5 WL5 0 81f
CW6 WL6 0 81f
CW7 WL7 0 81f
CW8 WL8 0 81f
CW9 WL9 0 81f
CW10 WL10 0 81f
CW11 WL11 0 81f
CW12 WL12 0 81f
CW13 WL13 0 81f
CW14 WL14 0 81f
CW15 WL15 0 81f

.option method=gear
.save v(VDD) v(aq0) v(aq1) v(aq2) v(aq3) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
* A 4 ns longest step: a wrong word stays selected for its whole access phase. On one
* sample at ss the 1 ns default took about 40 % longer for the same counts, and its
* highest unaddressed level read 3.5 mV against 2.9 mV.
.tran 1n 1800n 0 4n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata wordlines.txt v(VDD) v(aq0) v(aq1) v(aq2) v(aq3) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6)
+ v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.endc
.end
