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

.subckt wdrv_nand3 A B C Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XNA Y A n1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
XNB n1 B n2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
XNC n2 C VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
.ends wdrv_nand3

.subckt wdrv D WE WLEN WP AS0 AS1 BL WWLA WWLB VDD VSS

* WRITE DECODE
* The write-1 select has wide NMOS, because at fs its fall starts the ground phase.
XUPA up_n WE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.405 as=0.405 pd=3.81 ps=3.81
XUPB up_n WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.405 as=0.405 pd=3.81 ps=3.81
XUPC up_n D VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.405 as=0.405 pd=3.81 ps=3.81
XUNA up_n WE up_mid1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.62 as=1.62 pd=12.81 ps=12.81
XUNB up_mid1 WLEN up_mid2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.62 as=1.62 pd=12.81 ps=12.81
XUNC up_mid2 D VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.62 as=1.62 pd=12.81 ps=12.81
XOP one up_n VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=16 ad=2.295 as=2.295 pd=21.59 ps=21.59
XON one up_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XOBP up_b one VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.215 as=1.215 pd=11.43 ps=11.43
XOBN up_b one VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.62 as=1.62 pd=12.81 ps=12.81
Xdata D d_n VDD VSS wdrv_inv
Xdown WE WLEN d_n down_n VDD VSS wdrv_nand3
Xdown_buf down_n down VDD VSS wdrv_inv
Xsel0 AS0 as0_n VDD VSS wdrv_inv
Xsel1 AS1 as1_n VDD VSS wdrv_inv

* BITLINE DRIVER
* pull-up only has to hold BL against the selected cell until WWLB cuts its read path
XBLP BL up_b VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.08 as=1.35 pd=10.16 ps=12.7
* pull-down sized for write-0 through PG at fs and sf
XBLN BL down VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.81 as=1.62 pd=6.54 ps=13.08

* LOCAL PULSE BUFFER
* WP is shared by the 16 write drivers, so each one buffers it for its own
* gates. Without it the delay line sees about 600 fF and WP comes after WLEN at ss.
* The input stage is small, because the delay line drives 16 of them; at 8 um
* of gate each WP was a runt at ss and sf. XWPP rests off, so it is 4 um,
* enough for the 14 um of gate on wp_local.
XWIP wp_n WP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XWIN wp_n WP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XWPP wp_local wp_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XWPN wp_local wp_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54

* WWLA PULSE
Xzero wp_local down zero_n VDD VSS wdrv_nand2
* 16 PUL2 gates and the wire, about 30 fF
XWAP WWLA zero_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XWAN WWLA zero_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* WWLB PULL-UP
* Off for the whole access phase of a write-1 and back on when WLEN falls, so
* the slow PMOS edges of the restore fall in the precharge phase.
XMPU WWLB one VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=32 ad=4.32 as=4.59 pd=40.64 ps=43.18

* GROUND SWITCH
* WWLB is grounded from WLEN rise until the kick fires. The gate is a NOR, so
* that at the kick its pull-down never fights a pull-up that is still on. XGPA
* takes up_n, the select itself, which is two stages ahead of up_b: at sf the
* first write's kick otherwise came after the local pulse.
XGPA ground_mid up_n VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.375 as=3.375 pd=31.75 ps=31.75
XGPB ground fire ground_mid VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.375 as=3.375 pd=31.75 ps=31.75
XGNA ground up_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XGNB ground fire VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.7 as=2.7 pd=21.35 ps=21.35
* With its gate at 0 and WWLB at -0.3 V this device leaks about 10 nA/um at ff,
* 70 C. It is 48 um because the ground phase is NMOS-limited at fs.
XMG WWLB ground VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=7.02 as=7.02 pd=55.51 ps=55.51

* GROUND REPLICA
* R copies the WWLB discharge at a third of its speed (2 um against 48 um, 45 fF
* against about 350 fF), so that when the inverter on R trips, at any corner,
* WWLB is already at ground and the kick is not lost.
XRP replica one VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.405 as=0.405 pd=3.81 ps=3.81
XRN replica ground VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XRC replica VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XRDP grounded replica VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.675 as=0.675 pd=6.35 ps=6.35
XRDN grounded replica VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* FIRE
* wide NMOS, because at fs this edge sets when the kick starts
XFPA fire_n wp_local VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.405 as=0.405 pd=3.81 ps=3.81
XFPB fire_n grounded VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.405 as=0.405 pd=3.81 ps=3.81
XFNA fire_n wp_local fire_mid VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.62 as=1.62 pd=12.81 ps=12.81
XFNB fire_mid grounded VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.62 as=1.62 pd=12.81 ps=12.81
XKP fire fire_n VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=16 ad=2.295 as=2.295 pd=21.59 ps=21.59
XKN fire fire_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
* The plates follow two stages later, so that the ground switch is off before
* they fall. Otherwise part of the kick drains through it.
XK2P fire_b fire VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.675 as=0.675 pd=6.35 ps=6.35
XK2N fire_b fire VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XK3P plate_fire fire_b VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=16 ad=2.295 as=2.295 pd=21.59 ps=21.59
XK3N plate_fire fire_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54

* PLATE DRIVERS
* Selected plates sit at VDD and fall with fire. Plates that are not selected
* stay at ground. WWLB falls long before the kick, so the plate pull-ups have
* time to recover the dip that it couples onto them. The pull-ups are kept at
* 8 and 16 um, so that plate_fire carries less gate and the kick fires sooner.
XPBP plate_base plate_fire VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.215 as=1.215 pd=11.43 ps=11.43
XPBN plate_base plate_fire VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.62 as=1.62 pd=12.81 ps=12.81
XP0A plate0_mid as0_n VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.215 as=1.215 pd=11.43 ps=11.43
XP0B plate0 plate_fire plate0_mid VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.215 as=1.215 pd=11.43 ps=11.43
XP0N plate0 plate_fire VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.215 as=1.215 pd=9.81 ps=9.81
XP0S plate0 as0_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XP1A plate1_mid as1_n VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=16 ad=2.295 as=2.295 pd=21.59 ps=21.59
XP1B plate1 plate_fire plate1_mid VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=16 ad=2.295 as=2.295 pd=21.59 ps=21.59
XP1N plate1 plate_fire VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=2.025 as=2.025 pd=16.35 ps=16.35
XP1S plate1 as1_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54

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
