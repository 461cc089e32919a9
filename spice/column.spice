* one bitline column: 16 cells, precharge, keeper and domino sense
.subckt column BL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WWLA WWLB PRE_N SO VDD VSS

* CELLS
X0 BL WL0 WWLA WWLB VDD VSS bitcell
X1 BL WL1 WWLA WWLB VDD VSS bitcell
X2 BL WL2 WWLA WWLB VDD VSS bitcell
X3 BL WL3 WWLA WWLB VDD VSS bitcell
X4 BL WL4 WWLA WWLB VDD VSS bitcell
X5 BL WL5 WWLA WWLB VDD VSS bitcell
X6 BL WL6 WWLA WWLB VDD VSS bitcell
X7 BL WL7 WWLA WWLB VDD VSS bitcell
X8 BL WL8 WWLA WWLB VDD VSS bitcell
X9 BL WL9 WWLA WWLB VDD VSS bitcell
X10 BL WL10 WWLA WWLB VDD VSS bitcell
X11 BL WL11 WWLA WWLB VDD VSS bitcell
X12 BL WL12 WWLA WWLB VDD VSS bitcell
X13 BL WL13 WWLA WWLB VDD VSS bitcell
X14 BL WL14 WWLA WWLB VDD VSS bitcell
X15 BL WL15 WWLA WWLB VDD VSS bitcell

* PRECHARGE
* 6 um because a 0.42 um PMOS carries only about 32 nA at sf, 0 C
XPRE BL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=6 ad=0.945 as=0.945 pd=9.27 ps=9.27

* KEEPER
* long channel keeps it under a quarter of the read current at fs, 0 C
XKEEP BL SO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* SENSE INVERTER
* skewed high so that SO rises early in the bitline fall, 6 um because the
* sense PMOS has little overdrive at ss
XSP SO BL VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=6 ad=0.945 as=0.945 pd=9.27 ps=9.27
XSN SO BL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
.ends column
