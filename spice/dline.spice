* current-starved write pulse generator

.subckt dline WSTART WLEN PW0 PW1 PW2 CE WP VDD VSS

* START
* CE is WEQ, so the line can start only in a write cycle. WLEN is the third
* input, so that the line re-arms from WLEN's fall, 6 ns after the CLK rise,
* and not from WSTART's, about 45 ns after it at ss. WLEN rises before WSTART,
* so the start still follows WSTART, the last input, at the top of the stack.
XSNA SB WSTART sa VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
XSNB sa CE sc VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
XSNC sc WLEN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
XSPA SB WSTART VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XSPB SB CE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XSPC SB WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XSIP ST SB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XSIN ST SB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* RAMP
* There is no bias branch. The ramp current is that of a long NMOS with its
* gate at VDD, which spreads about four times from tt to ss, and nothing has
* to settle when CE rises.
XPPRE T ST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XNSW T ST M VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XNST M VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XNFB T DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.135 as=0.135 pd=1.54 ps=1.54

* CODE CAPACITORS
* A deselected bottom plate is charged to VDD between pulses and floats during
* the ramp, so it follows T without loading it and never goes below ground.
* XE is long so that it leaks little while its code bit is high.
XC0 T B0 sky130_fd_pr__cap_mim_m3_1 w=0.7 l=2
XS0 B0 PW0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XH0 B0 ST A0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XE0 A0 PW0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XC1 T B1 sky130_fd_pr__cap_mim_m3_1 w=0.7 l=4
XS1 B1 PW1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XH1 B1 ST A1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XE1 A1 PW1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XC2 T B2 sky130_fd_pr__cap_mim_m3_1 w=0.7 l=8
XS2 B2 PW2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XH2 B2 ST A2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XE2 A2 PW2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* DETECT
* XNDET releases DN once its current falls below that of the load XPS. At fs
* the ramp is slow and the detector trips early, at sf the reverse, which
* narrows the spread of the width over the slow corners.
XNDET DN T VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=4 ad=2.19 as=2.19 pd=17.6 ps=17.6
XPS DN SB VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=2 ad=0.324 as=0.324 pd=3.21 ps=3.21
* The reset and DNB's pull-up re-arm the detector between two writes: at
* 0.42 um, DNB was still at 0.16 V at the next start at ss.
XNRST DN SB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XIAP DNB DN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XIAN DNB DN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54

* GATE
* WLEN enters only small gates, because ctrl pays for its charge. The stack
* and XGPD are sized for XPO's gate, so that WP starts and ends on fast edges.
XGPS WPN ST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XGPL WPN WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XGPD WPN DNB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.08 as=1.35 pd=10.16 ps=12.7
XGNS WPN ST G1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XGND G1 DNB G2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XGNL G2 WLEN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54

* DRIVER
* WP carries the 16 write drivers' local buffers (64 um of gate) and 15 fF of
* wire. XPO is sized for the rise at ss and sf: at 8 um WP peaked at 0.57 V at
* ss and the buffers never switched. Its off current, about 2 nA/um at ff,
* 70 C, is most of the line's standby leakage.
XPO WP WPN VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=16 ad=2.16 as=2.43 pd=20.32 ps=22.86
XNO WP WPN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
* WLEN also pulls WP down directly, which is faster than WPN at ss and sf
XWLP WLB WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XWLN WLB WLEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XNK WP WLB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
.ends dline
