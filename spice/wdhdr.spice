.subckt wdhdr WE VDDW VDD VSS

* WE BUFFER
* WE sees one minimum gate. The PMOS that rests off is at L 0.2.
XB1P we_n WE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XB1N we_n WE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XB2P we_b we_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.405 as=0.405 pd=3.81 ps=3.81
XB2N we_b we_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XB3P header_gate we_b VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.215 as=1.215 pd=11.43 ps=11.43
XB3N header_gate we_b VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.7 as=2.7 pd=21.35 ps=21.35

* HEADER
* 1 um fingers, because at L 0.2 and sf they carry twice the current per um of wide ones
XH VDDW header_gate VDD VDD sky130_fd_pr__pfet_01v8 w=4096 l=0.2 nf=4096 ad=594 as=594 pd=5530 ps=5530

* RAIL DECOUPLING
*XCD1 VDDW VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
*XCD2 VDDW VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
*XCD3 VDDW VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
*XCD4 VDDW VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends wdhdr
