* one-sided Schmitt-trigger 9T bit cell
.subckt bitcell BL WL WWLA WWLB VDD VSS

* STACKED INVERTER
* PUL1 and PUL2 at 0.84 um so that Q recovers after a write-1 at ss, 0 C
XPUL1 n1 QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
XPUL2 Q WWLA n1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
* read pull-down, twice PG
XPDL1 Q QB n2 VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.648 as=0.648 pd=5.34 ps=5.34
XPDL2 n2 WWLB VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.648 as=0.648 pd=5.34 ps=5.34

* SCHMITT INVERTER
* PUR has to raise QB alone in a write-0 at sf, where the PMOS is weakest
XPUR QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
* PDR stack overpowers PUR once X is pulled below ground in a write-1
XPDR1 QB Q X VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
XPDR2 X Q VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
XNF X QB WWLB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* ACCESS
* 1.8 um so that the slowest of 200 mismatch samples still reads within the phase at fs, 0 C
XPG BL WL Q VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
.ends bitcell
