* WP load of the 16 write drivers' local buffers and the wire of spice/wires.spice,
* typed out by tools/gen_write.py from spice/wdrv.spice
.subckt wp_load WP VDD VSS
XWIP0 wpb0 WP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XWIN0 wpb0 WP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XWPP0 wpl0 wpb0 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XWPN0 wpl0 wpb0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XWIP1 wpb1 WP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XWIN1 wpb1 WP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XWPP1 wpl1 wpb1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XWPN1 wpl1 wpb1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XWIP2 wpb2 WP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XWIN2 wpb2 WP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XWPP2 wpl2 wpb2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XWPN2 wpl2 wpb2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XWIP3 wpb3 WP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XWIN3 wpb3 WP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XWPP3 wpl3 wpb3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XWPN3 wpl3 wpb3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XWIP4 wpb4 WP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XWIN4 wpb4 WP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XWPP4 wpl4 wpb4 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XWPN4 wpl4 wpb4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XWIP5 wpb5 WP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XWIN5 wpb5 WP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XWPP5 wpl5 wpb5 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XWPN5 wpl5 wpb5 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XWIP6 wpb6 WP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XWIN6 wpb6 WP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XWPP6 wpl6 wpb6 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XWPN6 wpl6 wpb6 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XWIP7 wpb7 WP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XWIN7 wpb7 WP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XWPP7 wpl7 wpb7 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XWPN7 wpl7 wpb7 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XWIP8 wpb8 WP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XWIN8 wpb8 WP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XWPP8 wpl8 wpb8 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XWPN8 wpl8 wpb8 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XWIP9 wpb9 WP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XWIN9 wpb9 WP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XWPP9 wpl9 wpb9 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XWPN9 wpl9 wpb9 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XWIP10 wpb10 WP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XWIN10 wpb10 WP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XWPP10 wpl10 wpb10 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XWPN10 wpl10 wpb10 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XWIP11 wpb11 WP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XWIN11 wpb11 WP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XWPP11 wpl11 wpb11 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XWPN11 wpl11 wpb11 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XWIP12 wpb12 WP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XWIN12 wpb12 WP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XWPP12 wpl12 wpb12 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XWPN12 wpl12 wpb12 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XWIP13 wpb13 WP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XWIN13 wpb13 WP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XWPP13 wpl13 wpb13 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XWPN13 wpl13 wpb13 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XWIP14 wpb14 WP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XWIN14 wpb14 WP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XWPP14 wpl14 wpb14 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XWPN14 wpl14 wpb14 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XWIP15 wpb15 WP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.27 as=0.54 pd=2.54 ps=5.08
XWIN15 wpb15 WP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XWPP15 wpl15 wpb15 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.81 pd=5.08 ps=7.62
XWPN15 wpl15 wpb15 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
CW WP VSS 15f
.ends wp_load
