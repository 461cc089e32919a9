reads of 1 right after the bitline was low, on the extracted column with its write driver, at the macro's cold timing

* SUPPLY
VDD VDD 0 {vdd}

* CLOCK PHASES
* CLK rises every 200 ns from 0 ns and falls 100 ns later. ctrl's edges at
* 0.75 V, 0 C (ctrl_timing), taken at the corner that leaves the sense output
* the least time to reset: PRE_N falls 61 ns after the rise that follows a
* write (60.8 ns at ss) and 66 ns after the rise that follows a read (65.8 ns
* at sf), with the 20 ns edge of its stacked pull-down, and rises 1.2 ns after
* the fall (fs). WLEN rises 12.85 ns after the fall and falls 13.4 ns after the
* rise (ss). The wordline takes 20 ns to rise, about the decoder's edge at ss.
*
* cycle 0: write 0 into word 1, which holds 1
* cycle 1: read word 0, which holds 1 (judged at the rise at 400 ns)
* cycle 2: read word 1, which now holds 0 (judged at 600 ns)
* cycle 3: read word 0 (judged at 800 ns)
VPRE PRE_SRC 0 pwl(0 {vdd}
+ 51n {vdd} 71n 0 100.2n 0 102.2n {vdd}
+ 251n {vdd} 271n 0 300.2n 0 302.2n {vdd}
+ 456n {vdd} 476n 0 500.2n 0 502.2n {vdd}
+ 656n {vdd} 676n 0 700.2n 0 702.2n {vdd})
RPRE PRE_SRC PRE_N 100
VEN EN_SRC 0 pwl(0 0
+ 111.85n 0 113.85n {vdd} 212.4n {vdd} 214.4n 0
+ 311.85n 0 313.85n {vdd} 412.4n {vdd} 414.4n 0
+ 511.85n 0 513.85n {vdd} 612.4n {vdd} 614.4n 0
+ 711.85n 0 713.85n {vdd} 812.4n {vdd} 814.4n 0)
REN EN_SRC WLEN 1k
* the write's wordline is boosted about 0.45 V once WBOOST follows WLEN
VWL1 WL1_SRC 0 pwl(0 0 112.85n 0 132.85n {vdd} 137n {vdd} 141n {vdd+0.45} 213.4n {vdd+0.45} 235n 0
+ 512.85n 0 532.85n {vdd} 613.4n {vdd} 635n 0)
RWL1 WL1_SRC WL1 1k
VWL0 WL0_SRC 0 pwl(0 0 312.85n 0 332.85n {vdd} 413.4n {vdd} 435n 0
+ 712.85n 0 732.85n {vdd} 813.4n {vdd} 835n 0)
RWL0 WL0_SRC WL0 1k
* WEQ is high only in cycle 0, and D is 0
VWE WE_SRC 0 pwl(0 {vdd} 250n {vdd} 252n 0)
RWE WE_SRC WE 1k
* the pulse of the delay line, from WSTART 13 ns after WLEN
VWP WP_SRC 0 pwl(0 0 126n 0 128n {vdd} 166n {vdd} 168n 0)
RWP WP_SRC WP 1k

* COLUMN UNDER TEST AND ITS WRITE DRIVER
* AS 1, the trimmed code
XWD 0 WE WLEN WP VDD 0 BL WWLA WWLB VDD 0 wdrv
XCOL BL WL0 WL1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WWLA WWLB PRE_N SO VDD 0 column

* SO LOAD
* the top level's wire and a copy of the input inverter of ctrl's output bit
CSO SO 0 8f
XSOP SOB SO VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.405 as=0.405 pd=3.81 ps=3.81
XSON SOB SO 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.405 as=0.405 pd=3.81 ps=3.81
CSOB SOB 0 2f

* WORDLINE LOADS
* the 15 other columns' pass gates and the drawn wire
CWL0 WL0 0 81f
CWL1 WL1 0 81f

* STORED DATA
* Word 0 and word 1 hold 1. Words 2 to 15 hold 0, so that their leakage pulls
* the floating bitline down while SO resets.
.ic v(bl)={vdd} v(so)=0
+ v(xcol.x0.q)={vdd} v(xcol.x0.qb)=0 v(xcol.x1.q)={vdd} v(xcol.x1.qb)=0
+ v(xcol.x2.q)=0 v(xcol.x2.qb)={vdd} v(xcol.x3.q)=0 v(xcol.x3.qb)={vdd}
+ v(xcol.x4.q)=0 v(xcol.x4.qb)={vdd} v(xcol.x5.q)=0 v(xcol.x5.qb)={vdd}
+ v(xcol.x6.q)=0 v(xcol.x6.qb)={vdd} v(xcol.x7.q)=0 v(xcol.x7.qb)={vdd}
+ v(xcol.x8.q)=0 v(xcol.x8.qb)={vdd} v(xcol.x9.q)=0 v(xcol.x9.qb)={vdd}
+ v(xcol.x10.q)=0 v(xcol.x10.qb)={vdd} v(xcol.x11.q)=0 v(xcol.x11.qb)={vdd}
+ v(xcol.x12.q)=0 v(xcol.x12.qb)={vdd} v(xcol.x13.q)=0 v(xcol.x13.qb)={vdd}
+ v(xcol.x14.q)=0 v(xcol.x14.qb)={vdd} v(xcol.x15.q)=0 v(xcol.x15.qb)={vdd}

.option method=gear
.save v(vdd) v(so) v(bl) v(pre_n) v(wl0) v(wl1) v(wlen)
.tran 1n 810n 0 4n

.control
set num_threads=1
run
let half = v(vdd)[0]/2
* SO at each CLK rise that ends a read, where the output latch opens
meas tran so_r1 find v(so) at=400n
meas tran so_r2 find v(so) at=600n
meas tran so_r3 find v(so) at=800n
let read_errors = (so_r1 gt half) + (so_r2 lt half) + (so_r3 gt half)
let so_one_mv = 1e3*so_r1
if so_r3 gt so_r1
let so_one_mv = 1e3*so_r3
end
let so_zero_mv = 1e3*so_r2
echo "read_errors = $&read_errors"
echo "so_one_mv = $&so_one_mv"
echo "so_zero_mv = $&so_zero_mv"
.endc
.end
