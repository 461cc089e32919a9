* four wordline drivers on their own boosted rail

* select gate and driver of one wordline
* The driver PMOS sits on the boosted rail, source and well, so a selected
* wordline follows the boost. The other three of the group see the boost as
* gate drive on that PMOS against a fully-on NMOS, and stay low.
* In the selected driver the select PMOS have VDD on their gates and the
* boosted rail on their sources, so XPL and XPH are L 0.2 to keep that current
* out of the boost (it cost 40 mV at tt and 0.04 pC per write at L 0.15).
.subckt wlgroup_driver L H EN ENB WL VBST VDD VSS
XPL S L VBST VBST sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.27 as=0.27 pd=2.54 ps=2.54
XPH S H VBST VBST sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.27 as=0.27 pd=2.54 ps=2.54
XPE S EN VBST VBST sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
* wide stack, because it must discharge the driver gate through three devices
XNL S L n1 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.675 as=0.675 pd=5.54 ps=5.54
XNH n1 H n2 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.675 as=0.675 pd=5.54 ps=5.54
XNE n2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.675 as=0.675 pd=5.54 ps=5.54
* The pull-up rests off with VDD across it, so it is drawn in 0.43 um fingers,
* which leak 1.0 nA/um at ff, 70 C against 2.6 nA/um for 1 um fingers and
* carry 72 % as much at sf. 12 um keeps WLEN to wordline below 20 ns at ss and sf.
XDP WL S VBST VBST sky130_fd_pr__pfet_01v8 w=12.04 l=0.15 nf=28 ad=1.683 as=1.683 pd=20.3 ps=20.3
XDN WL S VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
* S rises through a 1 um PMOS when WLEN falls, which left a read wordline high
* for about 100 ns at ss and sf, so ENB pulls the wordline down as well.
XDW WL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
.ends wlgroup_driver

.subckt wlgroup L0 L1 L2 L3 H WLEN WBOOST WL0 WL1 WL2 WL3 VDD VSS

* DRIVERS
XD0 L0 H WLEN ENB WL0 VBST VDD VSS wlgroup_driver
XD1 L1 H WLEN ENB WL1 VBST VDD VSS wlgroup_driver
XD2 L2 H WLEN ENB WL2 VBST VDD VSS wlgroup_driver
XD3 L3 H WLEN ENB WL3 VBST VDD VSS wlgroup_driver

* WORDLINE RELEASE
* Gated by H, so that only the addressed group's ENB toggles. It rests high.
XEPW ENB WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=3 ad=0.54 as=0.54 pd=5.08 ps=5.08
XEPH ENB H VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XENW ENB WLEN n4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XENH n4 H VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54

* BOOST SELECT
* Only the group of the addressed word is boosted, so that twelve drivers never
* see a boosted rail and the kick only has to lift one small rail.
XBPW BN WBOOST VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.675 as=0.675 pd=6.35 ps=6.35
XBPH BN H VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.675 as=0.675 pd=6.35 ps=6.35
XBNW BN WBOOST n3 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
XBNH n3 H VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54

* RAIL SWITCH
* The switch gate is driven from the boosted rail, so that it is fully off
* while the rail sits above VDD. XSWP is a weak 1 um at L 0.18 on purpose. It
* rests off with VDD across it, and the slow G edge leaves the switch half on
* while the wordline is still rising, which raised the boost at sf by 38 mV.
XSWP G BN VBST VBST sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=2 ad=0.2025 as=0.2025 pd=2.31 ps=2.31
XSWN G BN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
* wide so that the rail recovers to VDD within the precharge phase at ss and sf
XSW VBST G VDD VBST sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=20 ad=2.835 as=2.835 pd=26.67 ps=26.67

* KICK
* Two extra stages put the plate edge after the switch has opened. K2 carries
* the plate driver, and a slow plate fall after the access would pull the rail
* below VDD after the switch has closed. XK1P and XKP rest off with VDD across
* them, XK1P at L 0.18 and XKP in 0.43 um fingers like the wordline pull-up.
XK1P K1 BN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=16 ad=1.147 as=1.147 pd=13.09 ps=13.09
XK1N K1 BN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XK2P K2 K1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.215 as=1.215 pd=11.43 ps=11.43
XK2N K2 K1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
XKP K K2 VDD VDD sky130_fd_pr__pfet_01v8 w=31.82 l=0.15 nf=74 ad=4.354 as=4.354 pd=52.5 ps=52.5
XKN K K2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
* 13.5 um holds the boost at 450 mV at sf with WBOOST only 3 ns after WLEN
XCB VBST K sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
.ends wlgroup
