* assist code decode shared by the sixteen write drivers
.subckt asdec AS0 AS1 AR0 AR1 VDD VSS

* PLATE RAILS
* Each rail is the source of one plate pull-down in every write driver: low
* selects the group, high leaves its plates floating. The NMOS sinks the kick
* of sixteen plates at once. The PMOS only holds a static level, so it is long
* to leak little while its rail is low.
XN0 AR0 AS0 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.08 as=1.35 pd=10.16 ps=12.7
XP0 AR0 AS0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.27 as=0.27 pd=2.54 ps=2.54
XN1 AR1 AS1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.08 as=1.35 pd=10.16 ps=12.7
XP1 AR1 AS1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.27 as=0.27 pd=2.54 ps=2.54
.ends asdec
