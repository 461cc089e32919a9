* address predecoder of the row decoder

* The lines must settle between the address edge (up to 27 ns after the CLK
* rise) and WLEN (7.5 ns after the fall) under mismatch at 0.75 V, 0 C, because
* a line still moving at WLEN selects a second word or none. So the PMOS are
* L 0.15 (233 nA/um at sf, against 52 at L 0.18), and every device has 1 um
* fingers, since 0.42 um devices lose drive to narrow width and spread most.
* With word 0 addressed 26 um of these PMOS rest off with VDD across them,
* about 70 nA at ff, 0.85 V, 70 C.

.subckt rowpre_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.405 as=0.405 pd=3.81 ps=3.81
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.405 as=0.405 pd=3.81 ps=3.81
.ends rowpre_inv

* each output drives four select gates and, for the high pair, a boost gate
.subckt rowpre_line A B Y VDD VSS
XPA YB A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.405 as=0.405 pd=3.81 ps=3.81
XPB YB B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.405 as=0.405 pd=3.81 ps=3.81
XNA YB A n1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.405 as=0.405 pd=3.81 ps=3.81
XNB n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.405 as=0.405 pd=3.81 ps=3.81
* XPY rests off on six lines, so it is no wider than the select at ss needs
XPY Y YB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=3 ad=0.54 as=0.54 pd=5.08 ps=5.08
XNY Y YB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=3 ad=0.54 as=0.54 pd=5.08 ps=5.08
.ends rowpre_line

.subckt rowpre A0 A1 A2 A3 L0 L1 L2 L3 H0 H1 H2 H3 VDD VSS

* ADDRESS COMPLEMENTS
XI0 A0 A0B VDD VSS rowpre_inv
XI1 A1 A1B VDD VSS rowpre_inv
XI2 A2 A2B VDD VSS rowpre_inv
XI3 A3 A3B VDD VSS rowpre_inv

* LOW PAIR
XL0 A0B A1B L0 VDD VSS rowpre_line
XL1 A0 A1B L1 VDD VSS rowpre_line
XL2 A0B A1 L2 VDD VSS rowpre_line
XL3 A0 A1 L3 VDD VSS rowpre_line

* HIGH PAIR
XH0 A2B A3B H0 VDD VSS rowpre_line
XH1 A2 A3B H1 VDD VSS rowpre_line
XH2 A2B A3 H2 VDD VSS rowpre_line
XH3 A2 A3 H3 VDD VSS rowpre_line
.ends rowpre
