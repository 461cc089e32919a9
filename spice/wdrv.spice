* column write driver with the negative WWLB assist generator
.subckt wdrv D WEN WP AR0 AR1 BL WWLA WWLB VDD VSS

* WRITE DECODE
XAPE A WEN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XAPD A D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XANE A WEN a_mid VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=2 ad=0.2025 as=0.2025 pd=2.04 ps=2.04
XAND a_mid D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.27 pd=2.54 ps=2.54
XDP d_n D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.17 ad=0.27 as=0.27 pd=2.54 ps=2.54
XDN d_n D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XZPE Z WEN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XZPD Z d_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XZNE Z WEN z_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XZND z_mid d_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XW1P w1 A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.27 pd=2.54 ps=2.54
XW1N w1 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
* w0 rests low, so its pull-up has a longer channel to leak less at ff, 70 C
XW0P w0 Z VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.17 nf=2 ad=0.2025 as=0.2025 pd=2.04 ps=2.04
XW0N w0 Z VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* BITLINE DRIVER
XBLP BL A VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=3 ad=0.45 as=0.45 pd=4.413 ps=4.413
XBLN BL w0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=2 ad=0.2025 as=0.2025 pd=2.04 ps=2.04

* PULSE INPUT
XWPP wp_n WP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XWPN wp_n WP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XWBP wpb wp_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.17 nf=2 ad=0.2025 as=0.2025 pd=2.04 ps=2.04
XWBN wpb wp_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* WWLA PULSE
XZAP zero_n w0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.135 as=0.135 pd=1.54 ps=1.54
XZBP zero_n wpb VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.135 as=0.135 pd=1.54 ps=1.54
XZAN zero_n w0 zero_mid VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.216 as=0.216 pd=2.14 ps=2.14
XZBN zero_mid wpb VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.216 as=0.216 pd=2.14 ps=2.14
* L 0.16 trades the standby leakage of this resting-off PMOS against its rise at sf
XWAP WWLA zero_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.16 ad=0.324 as=0.324 pd=2.94 ps=2.94
XWAN WWLA zero_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.216 as=0.216 pd=2.14 ps=2.14

* GROUND SWITCH GATE
* low rises once WWLB is near ground. The ground switch stays on into WP until
* then, so that a late ground phase at fs delays the kick instead of losing it.
XLP low WWLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XLN low WWLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XXAP x wpb VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.162 as=0.162 pd=1.74 ps=1.74
XXBP x low VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.162 as=0.162 pd=1.74 ps=1.74
XXAN x wpb x_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XXBN x_mid low VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XGAP gn w1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=2 ad=0.2025 as=0.2025 pd=2.04 ps=2.04
XGBP gn x VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=2 ad=0.2025 as=0.2025 pd=2.04 ps=2.04
XGAN gn w1 gn_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XGBN gn_mid x VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XGP g gn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.27 pd=2.54 ps=2.54
XGN g gn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XBP B g VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.162 as=0.162 pd=1.74 ps=1.74
XBN B g VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* PULL-UP GATE
* P rises with A, two stages before the ground switch turns on, and falls only
* once B shows the ground switch off. In between it is held by its own charge.
XPP P A VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.16 ad=0.324 as=0.324 pd=2.94 ps=2.94
XPNA P A p_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XPNB p_mid B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* WWLB SWITCHES
XPU WWLB P VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=5 ad=0.729 as=0.729 pd=7.02 ps=7.02
XG WWLB g VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=5 ad=0.81 as=0.81 pd=7.62 ps=7.62

* KICK
* Set once the ground switch is off with WWLB low and WP high, two stages
* before the plates fall. Cleared only when the write ends, so that the plates
* stay low while the ground switch restores WWLB, and held by its own charge
* in between.
XKPA kick_a A VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=2 ad=0.2025 as=0.2025 pd=2.04 ps=2.04
XKPB kick_b x kick_a VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=2 ad=0.2025 as=0.2025 pd=2.04 ps=2.04
XKPC kick g kick_b VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XKNA kick A kick_c VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XKNB kick_c B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* PLATE DRIVERS
* A plate pull-down whose rail (AR0, AR1) is high stays off, so that plate
* floats during the kick and loads WWLB with its junctions only.
XPLBP plate_base kick VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XPLBN plate_base kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XPL0P plate0 kick VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XPL0N plate0 kick AR0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XPL1P plate1 kick VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XPL1N plate1 kick AR1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=2 ad=0.2 as=0.4 pd=2.3 ps=4.6

* COUPLING UNITS
* two units always, one more with AS0 and three more with AS1
XCB1 WWLB plate_base sky130_fd_pr__cap_mim_m3_1 w=1.37 l=1.37
XCB2 WWLB plate_base sky130_fd_pr__cap_mim_m3_1 w=1.37 l=1.37
XC01 WWLB plate0 sky130_fd_pr__cap_mim_m3_1 w=1.37 l=1.37
XC11 WWLB plate1 sky130_fd_pr__cap_mim_m3_1 w=1.37 l=1.37
XC12 WWLB plate1 sky130_fd_pr__cap_mim_m3_1 w=1.37 l=1.37
XC13 WWLB plate1 sky130_fd_pr__cap_mim_m3_1 w=1.37 l=1.37
.ends wdrv
