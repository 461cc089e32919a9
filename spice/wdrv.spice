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
Xup WE WLEN D up_n VDD VSS wdrv_nand3
Xdata D d_n VDD VSS wdrv_inv
Xdown WE WLEN d_n down_n VDD VSS wdrv_nand3
Xdown_buf down_n down VDD VSS wdrv_inv
Xone up_n one VDD VSS wdrv_inv_strong
Xsel0 AS0 as0_n VDD VSS wdrv_inv
Xsel1 AS1 as1_n VDD VSS wdrv_inv

* BITLINE DRIVER
* pull-up only has to hold BL against the selected cell until WWLB cuts its read path
XBLP BL up_n VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.08 as=1.35 pd=10.16 ps=12.7
* pull-down sized for write-0 through PG at fs and sf
XBLN BL down VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.81 as=1.62 pd=6.54 ps=13.08

* LOCAL PULSE BUFFER
* WP is shared by the 16 write drivers, so each one buffers it for its own wide
* gates. Without it the delay line sees about 600 fF and WP comes after WLEN at ss.
Xpulse_in WP wp_n VDD VSS wdrv_inv
XWPP wp_local wp_n VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.08 as=1.35 pd=10.16 ps=12.7
XWPN wp_local wp_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54

* WWLA PULSE
Xzero wp_local down zero_n VDD VSS wdrv_nand2
* 16 PUL2 gates and the wire, about 30 fF
XWAP WWLA zero_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XWAN WWLA zero_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* PULSE START
* The pull-ups on pulse_n and fire_n set the end of the kick, so they are wide for ss and sf.
* start_n also carries fire_n, so the ground switch and the plate hold devices turn off
* at the kick without a series PMOS in their pull-up paths.
XSPA pulse_n wp_local VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.08 as=1.35 pd=10.16 ps=12.7
XSPB pulse_n one VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.08 as=1.35 pd=10.16 ps=12.7
XSNA pulse_n wp_local pulse_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XSNB pulse_mid one VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
Xpulse pulse_n pulse VDD VSS wdrv_inv_strong
XTPA start_n wp_local VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XTPB start_n one VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XTPC start_n fire_n VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.08 as=1.35 pd=10.16 ps=12.7
XTNA start_n wp_local start_mid1 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.62 as=3.24 pd=12.54 ps=25.08
XTNB start_mid1 fire_n start_mid2 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.62 as=3.24 pd=12.54 ps=25.08
XTNC start_mid2 one VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.62 as=3.24 pd=12.54 ps=25.08

* GROUND SWITCH
XGP ground start_n VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=24 ad=3.24 as=3.51 pd=30.48 ps=33.02
XGNA ground start_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
* wins against XGP at the kick, where start_n has not yet risen
XGNB ground fire VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.08 as=2.16 pd=8.54 ps=17.08
* With its gate at 0 and WWLB at -0.3 V this device leaks about 10 nA/um at ff, 70 C.
* It is 32 um because the ground phase is NMOS-limited at fs.
XMG WWLB ground VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.32 as=5.4 pd=34.16 ps=42.7

* WWLB PULL-UP
XLPA lift_n pulse_n VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.08 as=1.35 pd=10.16 ps=12.7
XLPB lift_n plate_base VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.08 as=1.35 pd=10.16 ps=12.7
XLNA lift_n pulse_n lift_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XLNB lift_mid plate_base VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
* wide because it restores the whole WWLB node at sf
XMPU WWLB lift_n VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=32 ad=4.32 as=4.59 pd=40.64 ps=43.18

* GROUND DETECT
* Skewed inverter on WWLB that trips low (about 0.1 V at tt), so the plates fire only once the
* ground phase is nearly complete.
XDP grounded WWLB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.08 as=1.35 pd=10.16 ps=12.7
XDN grounded WWLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* FIRE
XFPA fire_n pulse VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.08 as=1.35 pd=10.16 ps=12.7
XFPB fire_n grounded VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XFNA fire_n grounded fire_mid VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.16 as=2.16 pd=17.08 ps=17.08
XFNB fire_mid pulse VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.16 as=2.16 pd=17.08 ps=17.08
XKP fire fire_n VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=16 ad=2.16 as=2.43 pd=20.32 ps=22.86
XKN fire fire_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XHP hold_n fire_n VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=3 ad=0.54 as=0.54 pd=5.08 ps=5.08
XHN hold_n fire_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XH0A hold0_n fire_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XH0B hold0_n AS0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XH0C hold0_n fire_n hold0_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XH0D hold0_mid AS0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XH1A hold1_n fire_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XH1B hold1_n AS1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XH1C hold1_n fire_n hold1_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XH1D hold1_mid AS1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54

* PLATE DRIVERS
XPBP plate_base hold_n VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.08 as=1.35 pd=10.16 ps=12.7
XPBN plate_base fire VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XP0P plate0 hold0_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XP0N plate0 fire VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
* unselected plates stay grounded against the WWLB fall
XP0S plate0 as0_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XP1P plate1 hold1_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XP1N plate1 fire VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.81 as=1.62 pd=6.54 ps=13.08
XP1S plate1 as1_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
* Wide PMOS on start_n hold the selected plates at VDD while WWLB falls, because the plates
* follow WWLB down through the MIM otherwise and the kick is lost.
XPBH plate_base start_n VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=12 ad=1.62 as=1.89 pd=15.24 ps=17.78
XP0H plate0 start_n plate0_supply VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=16 ad=2.16 as=2.43 pd=20.32 ps=22.86
XP0G plate0_supply as0_n VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=16 ad=2.16 as=2.43 pd=20.32 ps=22.86
XP1H plate1 start_n plate1_supply VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=32 ad=4.32 as=4.59 pd=40.64 ps=43.18
XP1G plate1_supply as1_n VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=32 ad=4.32 as=4.59 pd=40.64 ps=43.18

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
