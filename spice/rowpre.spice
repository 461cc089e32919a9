* address predecoder of the row decoder

* Every PMOS here can rest off with VDD across it, so all are L 0.18. The
* lines have the whole high phase to settle.

.subckt rowpre_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=2 ad=0.2025 as=0.2025 pd=2.31 ps=2.31
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
.ends rowpre_inv

* each output drives four select gates and, for the high pair, a boost gate
.subckt rowpre_line A B Y VDD VSS
XPA YB A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=4 ad=0.3375 as=0.3375 pd=3.85 ps=3.85
XPB YB B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=4 ad=0.3375 as=0.3375 pd=3.85 ps=3.85
XNA YB A n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
XNB n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
XPY Y YB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=8 ad=0.6075 as=0.6075 pd=6.93 ps=6.93
XNY Y YB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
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
