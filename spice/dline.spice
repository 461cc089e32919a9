* current-starved write pulse generator

* GATES
.subckt dline_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.405 as=0.405 pd=3.81 ps=3.81
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
.ends dline_inv

.subckt dline_nand3 A B C Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=3 ad=0.54 as=0.54 pd=5.08 ps=5.08
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=3 ad=0.54 as=0.54 pd=5.08 ps=5.08
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=3 ad=0.54 as=0.54 pd=5.08 ps=5.08
XNA Y A n1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XNB n1 B n2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XNC n2 C VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
.ends dline_nand3

.subckt dline WSTART WLEN PW0 PW1 PW2 CE WP VDD VSS

* BIAS
XCEI CE CEN VDD VSS dline_inv
* wide switch so that it drops little of the diode headroom at sf, 0 C
XPEN RT CEN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.675 as=0.675 pd=6.35 ps=6.35
* about 1.5 MOhm in four straight segments, which sets 0.17 uA at tt
XR1 RT R1 VSS sky130_fd_pr__res_high_po_0p35 l=340
XR2 R1 R2 VSS sky130_fd_pr__res_high_po_0p35 l=340
XR3 R2 R3 VSS sky130_fd_pr__res_high_po_0p35 l=340
XR4 R3 VBN VSS sky130_fd_pr__res_high_po_0p35 l=340
XND VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.27 as=0.27 pd=2.54 ps=2.54
XNOFF VBN CEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* RAMP
* precharge must restore the code 7 ramp within the 115 ns between write pulses
XPPRE T WSTART VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.405 as=0.405 pd=3.81 ps=3.81
XNSW T WSTART M VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
* starve device mirrors the diode at 7:1
XNST M VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=1 ad=1.89 as=1.89 pd=14.54 ps=14.54

* CODE CAPACITORS
* Deselected bottom plates float, so their capacitor sees only the switch junction.
XC0 T B0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XS0 B0 PW0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XC1 T B1 sky130_fd_pr__cap_mim_m3_1 w=2 l=4
XS1 B1 PW1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XC2 T B2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XS2 B2 PW2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54

* DETECT AND GATE
* skewed high to lift the trip point of the ramp at ss and fs
XIDP DONE T VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.675 as=0.675 pd=6.35 ps=6.35
XIDN DONE T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XIT DONE TD VDD VSS dline_inv
XG WSTART WLEN TD WPN VDD VSS dline_nand3
* driver for about 40 fF of write drivers and wire
XPO WP WPN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=6 ad=0.945 as=0.945 pd=8.89 ps=8.89
XNO WP WPN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
.ends dline
