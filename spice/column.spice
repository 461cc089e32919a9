* one bitline column: 16 cells, precharge, keeper, domino sense and its reset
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
* SO RESET
* A write or read of 0 leaves SO high, which turns the keeper off, and the
* 0.42 um sense NMOS alone cannot pull SO down within the precharge at ss and
* fs, 0 C, nor at sf, where the precharge leaves BL near 0.45 V. XRS pulls SO
* down while PRE_N is low. RST comes from a local inverter of PRE_N.
* 2 um at L 0.15, because at sf, 0 C a 1 um PMOS raised RST too late on 10 of
* 200 samples. It rests off and leaks about 5.7 nA at ff, 0.85 V, 70 C.
XRP RST PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* 1 um, because at ss, 0 C a 0.42 um NMOS left RST high into the read on one
* of 200 samples, and XRS held SO down
XRN RST PRE_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
* 1 um, so that at fs SO is down about 15 ns after PRE_N falls
XRS SO RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
.ends column
