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

.subckt wdrv_inv_strong A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
.ends wdrv_inv_strong

.subckt wdrv_nand2_strong A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XNA Y A n1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XNB n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
.ends wdrv_nand2_strong

.subckt wdrv_nand3 A B C Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XNA Y A n1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
XNB n1 B n2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
XNC n2 C VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
.ends wdrv_nand3

* inverter into a MIM load for the assist sequence
.subckt wdrv_slow A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XC Y VSS sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
.ends wdrv_slow

.subckt wdrv D WE WLEN WP AS0 AS1 BL WWLA WWLB VDD VSS

* WRITE DECODE
Xup WE WLEN D up_n VDD VSS wdrv_nand3
Xdata D d_n VDD VSS wdrv_inv
Xdown WE WLEN d_n down_n VDD VSS wdrv_nand3
Xdown_buf down_n down VDD VSS wdrv_inv
Xone up_n one VDD VSS wdrv_inv_strong

* BITLINE DRIVER
* pull-up only has to hold BL against the selected cell until WWLB cuts its read path
XBLP BL up_n VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.08 as=1.35 pd=10.16 ps=12.7
* pull-down sized for write-0 through PG at fs and sf
XBLN BL down VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.81 as=1.62 pd=6.54 ps=13.08

* WWLA PULSE
Xzero WP down zero_n VDD VSS wdrv_nand2
* 16 PUL2 gates and the wire, about 30 fF
XWAP WWLA zero_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XWAN WWLA zero_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* ASSIST SEQUENCE
* Only NAND gates and inverters, because series PMOS cannot switch these loads at sf, 0 C.
* The delayed edges are NMOS falls at the start, so the ground phase stretches with the ground
* switch at fs, and PMOS rises at the end, so WWLB is released only after the plates are up.
Xstart WP one start_n VDD VSS wdrv_nand2_strong
Xk start_n k VDD VSS wdrv_inv_strong
Xs1 k s1 VDD VSS wdrv_slow
Xk1 s1 k1 VDD VSS wdrv_inv
Xk1_inv k1 k1_n VDD VSS wdrv_inv
Xs2 k1 k2_n VDD VSS wdrv_slow
Xk2 k2_n k2 VDD VSS wdrv_inv

* WWLB GROUND SWITCH
Xground WP one k1_n ground_n VDD VSS wdrv_nand3
XGP ground ground_n VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.08 as=1.35 pd=10.16 ps=12.7
XGN ground ground_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
* With its gate at 0 and WWLB at -0.3 V this device leaks about 10 nA/um at ff, 70 C,
* so it is kept at 16 um to hold the kicked level within 10% over 50 ns.
XMG WWLB ground VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.16 as=3.24 pd=17.08 ps=25.62

* WWLB PULL-UP
XHPA lift_n start_n VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=6 ad=0.81 as=1.08 pd=7.62 ps=10.16
XHPB lift_n k2_n VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=6 ad=0.81 as=1.08 pd=7.62 ps=10.16
XHNA lift_n start_n hmid VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XHNB hmid k2_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
* wide because it restores the whole WWLB node at sf
XMPU WWLB lift_n VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=16 ad=2.16 as=2.43 pd=20.32 ps=22.86

* PLATE DRIVERS
* A selected plate must recharge while WWLB falls in the ground phase, so the pull-ups are wide.
Xfire k k2 fire_n VDD VSS wdrv_nand2_strong
Xsel_base fire_n base_n VDD VSS wdrv_inv_strong
Xsel0 AS0 fire_n plate0_n VDD VSS wdrv_nand2_strong
Xsel1 AS1 fire_n plate1_n VDD VSS wdrv_nand2_strong
XPBP plate_base base_n VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=12 ad=1.62 as=1.89 pd=15.24 ps=17.78
XPBN plate_base base_n VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
XP0P plate0 plate0_n VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.08 as=1.35 pd=10.16 ps=12.7
XP0N plate0 plate0_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XP1P plate1 plate1_n VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=16 ad=2.16 as=2.43 pd=20.32 ps=22.86
XP1N plate1 plate1_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54

* COUPLING UNITS
* Code n kicks 3 + 2n of the 20 units on WWLB. Units that are not selected keep their plate at
* ground, so the total MIM is the same at every code and the ratio does not follow the MIM corner.
XCB1 WWLB plate_base sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
XCB2 WWLB plate_base sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
XCB3 WWLB plate_base sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
XC01 WWLB plate0 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
XC02 WWLB plate0 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
XC11 WWLB plate1 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
XC12 WWLB plate1 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
XC13 WWLB plate1 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
XC14 WWLB plate1 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45

* GROUNDED UNITS
XCG1 WWLB VSS sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
XCG2 WWLB VSS sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
XCG3 WWLB VSS sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
XCG4 WWLB VSS sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
XCG5 WWLB VSS sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
XCG6 WWLB VSS sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
XCG7 WWLB VSS sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
XCG8 WWLB VSS sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
XCG9 WWLB VSS sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
XCG10 WWLB VSS sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
XCG11 WWLB VSS sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
.ends wdrv
