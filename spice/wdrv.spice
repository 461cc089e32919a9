* column write driver with the negative WWLB assist generator

* LOGIC CELLS
* PMOS in 1 um fingers, because a narrow PMOS carries almost nothing at sf, 0 C
.subckt wdrv_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
.ends wdrv_inv

.subckt wdrv_nand2 A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XNA Y A n1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XNB n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
.ends wdrv_nand2

.subckt wdrv_nand3 A B C Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XNA Y A n1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
XNB n1 B n2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
XNC n2 C VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
.ends wdrv_nand3

.subckt wdrv_nor2 A B Y VDD VSS
XPA n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XPB Y B n1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
.ends wdrv_nor2

* slow inverter into a MIM load, for the assist sequence
.subckt wdrv_slow A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XC Y VSS sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
.ends wdrv_slow

.subckt wdrv D WE WLEN WP AS0 AS1 BL WWLA WWLB VDD VSS

* WRITE DECODE
Xup WE WLEN D up_n VDD VSS wdrv_nand3
Xdata D d_n VDD VSS wdrv_inv
Xdown WE WLEN d_n down_n VDD VSS wdrv_nand3
Xdown_buf down_n down VDD VSS wdrv_inv
Xone up_n one VDD VSS wdrv_inv

* BITLINE DRIVER
* pull-up only holds BL against the selected cell until WWLB cuts its pull-down
XBLP BL up_n VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.08 as=1.35 pd=10.16 ps=12.7
* pull-down beats PUL1 through PG at fs and sf
XBLN BL down VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.81 as=1.62 pd=6.54 ps=13.08

* WWLA PULSE
Xzero WP down zero_n VDD VSS wdrv_nand2
XWAP WWLA zero_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XWAN WWLA zero_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* ASSIST SEQUENCE
* k starts the ground phase, k1 ends it and k2 fires the kick
Xkick_en WP one k_n VDD VSS wdrv_nand2
Xk k_n k VDD VSS wdrv_inv
Xs1 k s1 VDD VSS wdrv_slow
Xs2 s1 s2 VDD VSS wdrv_slow
Xk1_inv s2 k1_n VDD VSS wdrv_inv
Xk1 k1_n k1 VDD VSS wdrv_inv
Xs3 k1 s3 VDD VSS wdrv_slow
Xk2 s3 k2 VDD VSS wdrv_inv
Xground k k1_n ground_n VDD VSS wdrv_nand2
Xfire k k2 fire_n VDD VSS wdrv_nand2
Xhold k k2 hold VDD VSS wdrv_nor2

* WWLB GROUND SWITCH
XGP ground ground_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XGN ground ground_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
* With its gate at 0 and WWLB at -0.3 V this device leaks about 10 nA/um at ff, 70 C,
* so it is kept at 12 um to hold the kicked level within 10% over 50 ns.
XMG WWLB ground VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.62 as=2.43 pd=13.08 ps=19.62

* WWLB PULL-UP
XHP hold_b hold VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XHN hold_b hold VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XMPU WWLB hold_b VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=16 ad=2.16 as=2.43 pd=20.32 ps=22.86

* PLATE DRIVERS
Xsel_base fire_n base_n VDD VSS wdrv_inv
Xsel0 AS0 fire_n plate0_n VDD VSS wdrv_nand2
Xsel1 AS1 fire_n plate1_n VDD VSS wdrv_nand2
XPBP plate_base base_n VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=6 ad=0.81 as=1.08 pd=7.62 ps=10.16
XPBN plate_base base_n VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
XP0P plate0 plate0_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XP0N plate0 plate0_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XP1P plate1 plate1_n VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.08 as=1.35 pd=10.16 ps=12.7
XP1N plate1 plate1_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54

* COUPLING UNITS
* Every unit is the same MIM, and unselected or grounded units still load WWLB, so the total
* MIM is the same at every code and the kick ratio does not follow the MIM corner.
XCB1 WWLB plate_base sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XCB2 WWLB plate_base sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XCB3 WWLB plate_base sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XC01 WWLB plate0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XC02 WWLB plate0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XC11 WWLB plate1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XC12 WWLB plate1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XC13 WWLB plate1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XC14 WWLB plate1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3

* GROUNDED UNITS
XCG1 WWLB VSS sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XCG2 WWLB VSS sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XCG3 WWLB VSS sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XCG4 WWLB VSS sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XCG5 WWLB VSS sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XCG6 WWLB VSS sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XCG7 WWLB VSS sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XCG8 WWLB VSS sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XCG9 WWLB VSS sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
.ends wdrv
