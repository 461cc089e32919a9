* static 4-to-16 row decoder, wordline drivers and write boost

* GATES
.subckt rowdec_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
.ends rowdec_inv

.subckt rowdec_nand2 A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XNA Y A n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
XNB n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
.ends rowdec_nand2

* select gate and driver of one wordline
* The driver PMOS sits on the boosted rail, source and well, so a selected
* wordline follows the boost. A deselected one sees only 0.3 V of gate drive
* on that PMOS against a fully-on NMOS, and stays low.
.subckt rowdec_wl P Q EN WL VBST VDD VSS
XPP S P VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XPQ S Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XPE S EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
* wide stack, because it must discharge the driver gate through three devices
XNP S P n1 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.675 as=0.675 pd=5.54 ps=5.54
XNQ n1 Q n2 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.675 as=0.675 pd=5.54 ps=5.54
XNE n2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.675 as=0.675 pd=5.54 ps=5.54
* 10 um pull-up so that the wordline passes 50% within 20 ns of WLEN at ss, 0 C.
* Fingers of 1 um, because a wide single PMOS finger carries less per um here.
XDP WL S VBST VBST sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=10 ad=1.485 as=1.485 pd=13.97 ps=13.97
XDN WL S VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
.ends rowdec_wl

.subckt rowdec A0 A1 A2 A3 WLEN WBOOST WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* ADDRESS COMPLEMENTS
XI0 A0 A0B VDD VSS rowdec_inv
XI1 A1 A1B VDD VSS rowdec_inv
XI2 A2 A2B VDD VSS rowdec_inv
XI3 A3 A3B VDD VSS rowdec_inv

* PREDECODE LOW PAIR
XL0 A0B A1B L0B VDD VSS rowdec_nand2
XL1 A0 A1B L1B VDD VSS rowdec_nand2
XL2 A0B A1 L2B VDD VSS rowdec_nand2
XL3 A0 A1 L3B VDD VSS rowdec_nand2
XLI0 L0B L0 VDD VSS rowdec_inv
XLI1 L1B L1 VDD VSS rowdec_inv
XLI2 L2B L2 VDD VSS rowdec_inv
XLI3 L3B L3 VDD VSS rowdec_inv

* PREDECODE HIGH PAIR
XH0 A2B A3B H0B VDD VSS rowdec_nand2
XH1 A2 A3B H1B VDD VSS rowdec_nand2
XH2 A2B A3 H2B VDD VSS rowdec_nand2
XH3 A2 A3 H3B VDD VSS rowdec_nand2
XHI0 H0B H0 VDD VSS rowdec_inv
XHI1 H1B H1 VDD VSS rowdec_inv
XHI2 H2B H2 VDD VSS rowdec_inv
XHI3 H3B H3 VDD VSS rowdec_inv

* WORDLINES
XW0 L0 H0 WLEN WL0 VBST VDD VSS rowdec_wl
XW1 L1 H0 WLEN WL1 VBST VDD VSS rowdec_wl
XW2 L2 H0 WLEN WL2 VBST VDD VSS rowdec_wl
XW3 L3 H0 WLEN WL3 VBST VDD VSS rowdec_wl
XW4 L0 H1 WLEN WL4 VBST VDD VSS rowdec_wl
XW5 L1 H1 WLEN WL5 VBST VDD VSS rowdec_wl
XW6 L2 H1 WLEN WL6 VBST VDD VSS rowdec_wl
XW7 L3 H1 WLEN WL7 VBST VDD VSS rowdec_wl
XW8 L0 H2 WLEN WL8 VBST VDD VSS rowdec_wl
XW9 L1 H2 WLEN WL9 VBST VDD VSS rowdec_wl
XW10 L2 H2 WLEN WL10 VBST VDD VSS rowdec_wl
XW11 L3 H2 WLEN WL11 VBST VDD VSS rowdec_wl
XW12 L0 H3 WLEN WL12 VBST VDD VSS rowdec_wl
XW13 L1 H3 WLEN WL13 VBST VDD VSS rowdec_wl
XW14 L2 H3 WLEN WL14 VBST VDD VSS rowdec_wl
XW15 L3 H3 WLEN WL15 VBST VDD VSS rowdec_wl

* BOOST RAIL SWITCH
* The switch gate is driven from the boosted rail, so that it is fully off
* while the rail sits above VDD.
* strong both ways, because BN starts both the switch and the kick
XBIP BN WBOOST VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.675 as=0.675 pd=6.35 ps=6.35
XBIN BN WBOOST VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XSWP G BN VBST VBST sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.215 as=1.215 pd=11.43 ps=11.43
XSWN G BN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
* wide so that the rail recovers to VDD within the precharge phase at ss and sf
XSW VBST G VDD VBST sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=20 ad=2.835 as=2.835 pd=26.67 ps=26.67

* BOOST KICK
* Two extra stages put the plate edge after the switch has opened.
XK1P K1 BN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.675 as=0.675 pd=6.35 ps=6.35
XK1N K1 BN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
* K2 carries the 40 um plate driver, and a slow plate fall after the access
* would pull the rail below VDD after the switch has closed
XK2P K2 K1 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=12 ad=1.755 as=1.755 pd=16.51 ps=16.51
XK2N K2 K1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
XKP K K2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=40 ad=5.535 as=5.535 pd=51.41 ps=51.41
XKN K K2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
* 14 x 14 um, about 400 fF, against about 240 fF on the rail and the selected
* wordline, for a boost of 0.4 V at 0.75 V. A write-1 at ss, 0 C does not
* resolve with 0.3 V.
XCB VBST K sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends rowdec
