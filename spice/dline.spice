* current-starved write pulse generator

* GATES
.subckt dline_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
.ends dline_inv

.subckt dline WSTART WLEN PW0 PW1 PW2 CE WP VDD VSS

* ENABLE
XCEP CEN CE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XCEN CEN CE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.54 as=1.08 pd=4.54 ps=9.08
* edge must end well inside 200 ns at sf
XCBP CEK CEN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=3 ad=0.54 as=0.54 pd=5.08 ps=5.08
XCBN CEK CEN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54

* BIAS
* headroom at sf against leakage at ff
XPEN RT CEN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=3 ad=0.54 as=0.54 pd=5.08 ps=5.08
* 1.5 MOhm sets about 0.17 uA at tt and 0.1 uA at ss and fs
XR1 RT R1 VSS sky130_fd_pr__res_high_po_0p35 l=340
XR2 R1 R2 VSS sky130_fd_pr__res_high_po_0p35 l=340
XR3 R2 R3 VSS sky130_fd_pr__res_high_po_0p35 l=340
XR4 R3 VBN VSS sky130_fd_pr__res_high_po_0p35 l=340
XND VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.27 as=0.27 pd=2.54 ps=2.54
XNOFF VBN CEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
* The resistor alone needs well over 200 ns to lift the mirror gates from
* ground, so CE kicks VBN most of the way through this capacitor.
XKN CEK VBN sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* DETECTOR REFERENCE
XNR VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.27 as=0.27 pd=2.54 ps=2.54
* 1 um fingers keep VBP above 0.1 V at sf
XPD VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XPOFF VBP CE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* RAMP
XWI WSTART WSB VDD VSS dline_inv
* restores code 7 at sf between pulses
XPPRE T WSTART VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XNSW T WSTART M VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
* 4:1 mirror of the diode
XNST M VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.08 as=1.08 pd=8.54 ps=8.54
XNFB T DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.135 as=0.135 pd=1.54 ps=1.54

* CODE CAPACITORS
* A deselected bottom plate is charged to VDD between pulses and floats during
* the ramp, so it follows T without loading it and never goes below ground.
XC0 T B0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2
XS0 B0 PW0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XH0 B0 WSTART A0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XE0 A0 PW0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XC1 T B1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=4
XS1 B1 PW1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XH1 B1 WSTART A1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XE1 A1 PW1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XC2 T B2 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4
XS2 B2 PW2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XH2 B2 WSTART A2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XE2 A2 PW2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* DETECT
* XNDET releases DN once its current falls below the mirrored load, which
* happens near T = VBN. The ramp swing then follows VDD - VBN, as does the
* bias current, so the ramp time depends mainly on the resistor and the MIM.
XNDET DN T VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
* eight times the reference current
XPL DL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=16 ad=2.16 as=2.43 pd=20.32 ps=22.86
XPF DL DNB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
* The load switch sits on the DN side because at the supply side its drop
* starves XPL. It also keeps the load off between pulses.
XPS DN WSB DL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XNRST DN WSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XIAP DNB DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XIAN DNB DN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54

* GATE
XGPS WPN WSTART VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
* WLEN cut at sf
XGPL WPN WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=12 ad=1.62 as=1.89 pd=15.24 ps=17.78
* pulse end at sf
XGPD WPN DNB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=12 ad=1.62 as=1.89 pd=15.24 ps=17.78
* late input at the top
XGNS WPN WSTART G1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.08 as=1.62 pd=9.08 ps=13.62
XGNL G1 WLEN G2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.08 as=1.62 pd=9.08 ps=13.62
XGND G2 DNB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.08 as=1.62 pd=9.08 ps=13.62

* DRIVER
* XPO is sized for the rise at sf, and its off current is most of the
* standby leakage at ff, so it must not grow.
XPO WP WPN VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=10 ad=1.35 as=1.62 pd=12.7 ps=15.24
XNO WP WPN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.81 as=1.62 pd=6.54 ps=13.08
* WLEN also pulls WP down directly, which is faster than WPN at ss and sf.
XWLP WLB WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.08 as=1.35 pd=10.16 ps=12.7
XWLN WLB WLEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XNK WP WLB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.54 as=1.08 pd=4.54 ps=9.08
.ends dline
