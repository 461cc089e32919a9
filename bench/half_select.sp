half-selected cells of a written column at PW 7 and AS 3, typed out by tools/gen_write.py

* SUPPLY
VDD VDD 0 {vdd}

* PHASE SIGNALS
VPRE_N PRE_N_SRC 0 pwl(0 {0*vdd} 10n {0*vdd} 12n {1*vdd} 162n {1*vdd} 164n {0*vdd} 1210n {0*vdd} 1212n {1*vdd} 1362n {1*vdd} 1364n {0*vdd})
RPRE_N PRE_N_SRC PRE_N 1k
VWLEN WLEN_SRC 0 pwl(0 {0*vdd} 20n {0*vdd} 22n {1*vdd} 108n {1*vdd} 110n {0*vdd} 1220n {0*vdd} 1222n {1*vdd} 1308n {1*vdd} 1310n {0*vdd})
RWLEN WLEN_SRC WLEN 1k
VWBOOST WBOOST_SRC 0 pwl(0 {0*vdd} 35n {0*vdd} 37n {1*vdd} 108n {1*vdd} 110n {0*vdd} 1235n {0*vdd} 1237n {1*vdd} 1308n {1*vdd} 1310n {0*vdd})
RWBOOST WBOOST_SRC WBOOST 1k
VWSTART WSTART_SRC 0 pwl(0 {0*vdd} 34n {0*vdd} 36n {1*vdd} 108n {1*vdd} 110n {0*vdd} 1234n {0*vdd} 1236n {1*vdd} 1308n {1*vdd} 1310n {0*vdd})
RWSTART WSTART_SRC WSTART 1k
VD D_SRC 0 pwl(0 {1*vdd} 158n {1*vdd} 160n {0*vdd})
RD D_SRC D 1k
VWE WE 0 {vdd}
VCE CE 0 {vdd}

* TRIM CODES
VPW0 PW0 0 {1*vdd}
VPW1 PW1 0 {1*vdd}
VPW2 PW2 0 {1*vdd}
VAS0 AS0 0 {1*vdd}
VAS1 AS1 0 {1*vdd}

* WRITE PATH
* the wordline group of word 0, whose rail the boost lifts, and the other
* twelve wordlines held low
XROW VDD 0 0 0 VDD WLEN WBOOST WL0 WL1 WL2 WL3 VDD 0 wlgroup
XDLINE WSTART WLEN PW0 PW1 PW2 CE WP VDD 0 dline
XWD D WE WLEN WP AS0 AS1 BL WWLA WWLB VDD 0 wdrv
XCOL BL WL0 WL1 WL2 WL3 0 0 0 0 0 0 0 0 0 0 0 0 WWLA WWLB PRE_N SO VDD 0 column

* LOADS
* the other 15 columns on word 0: 44 fF of pass gates and 35 fF of drawn
* wordline. The column's own wires are in its extraction.
CWL0 WL0 0 79f
CSO SO 0 10f
* WP: the local WP buffers of the other 15 write drivers, as one buffer of
* 15 times the width, and the wire of spice/wires.spice
XWIPL wpbL WP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=30 ad=4.05 as=8.1 pd=38.1 ps=76.2
XWINL wpbL WP 0 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=15 ad=8.1 as=8.1 pd=68.1 ps=68.1
XWPPL wplL wpbL VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=60 ad=8.1 as=12.15 pd=76.2 ps=114.3
XWPNL wplL wpbL 0 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=15 ad=8.1 as=8.1 pd=68.1 ps=68.1
CWP WP 0 15f

* STORED DATA
.ic v(xcol.x0.q)=0 v(xcol.x0.qb)={vdd}
+ v(xcol.x1.q)={vdd} v(xcol.x1.qb)=0
+ v(xcol.x2.q)=0 v(xcol.x2.qb)={vdd}
+ v(xcol.x3.q)={vdd} v(xcol.x3.qb)=0
+ v(xcol.x4.q)=0 v(xcol.x4.qb)={vdd}
+ v(xcol.x5.q)={vdd} v(xcol.x5.qb)=0
+ v(xcol.x6.q)=0 v(xcol.x6.qb)={vdd}
+ v(xcol.x7.q)={vdd} v(xcol.x7.qb)=0
+ v(xcol.x8.q)=0 v(xcol.x8.qb)={vdd}
+ v(xcol.x9.q)={vdd} v(xcol.x9.qb)=0
+ v(xcol.x10.q)=0 v(xcol.x10.qb)={vdd}
+ v(xcol.x11.q)={vdd} v(xcol.x11.qb)=0
+ v(xcol.x12.q)=0 v(xcol.x12.qb)={vdd}
+ v(xcol.x13.q)={vdd} v(xcol.x13.qb)=0
+ v(xcol.x14.q)=0 v(xcol.x14.qb)={vdd}
+ v(xcol.x15.q)={vdd} v(xcol.x15.qb)=0

.option method=gear
.save v(xcol.x0.q) v(xcol.x1.q) v(xcol.x2.q) v(xcol.x3.q) v(xcol.x4.q) v(xcol.x5.q) v(xcol.x6.q) v(xcol.x7.q) v(xcol.x8.q) v(xcol.x9.q) v(xcol.x10.q) v(xcol.x11.q) v(xcol.x12.q) v(xcol.x13.q) v(xcol.x14.q) v(xcol.x15.q) v(wwlb)
.tran 0.5n 2415n 0 4n
.meas tran q_one find v(xcol.x0.q) at=1215n
.meas tran q_zero find v(xcol.x0.q) at=2415n
.meas tran wwlb_low min v(wwlb) from=20n to=108n
.meas tran wwlb_min_mv param='wwlb_low*1e3'
.meas tran h1 find v(xcol.x1.q) at=2415n
.meas tran d1 min v(xcol.x1.q) from=20n to=2415n
.meas tran h2 find v(xcol.x2.q) at=2415n
.meas tran d2 max v(xcol.x2.q) from=20n to=2415n
.meas tran h3 find v(xcol.x3.q) at=2415n
.meas tran d3 min v(xcol.x3.q) from=20n to=2415n
.meas tran h4 find v(xcol.x4.q) at=2415n
.meas tran d4 max v(xcol.x4.q) from=20n to=2415n
.meas tran h5 find v(xcol.x5.q) at=2415n
.meas tran d5 min v(xcol.x5.q) from=20n to=2415n
.meas tran h6 find v(xcol.x6.q) at=2415n
.meas tran d6 max v(xcol.x6.q) from=20n to=2415n
.meas tran h7 find v(xcol.x7.q) at=2415n
.meas tran d7 min v(xcol.x7.q) from=20n to=2415n
.meas tran h8 find v(xcol.x8.q) at=2415n
.meas tran d8 max v(xcol.x8.q) from=20n to=2415n
.meas tran h9 find v(xcol.x9.q) at=2415n
.meas tran d9 min v(xcol.x9.q) from=20n to=2415n
.meas tran h10 find v(xcol.x10.q) at=2415n
.meas tran d10 max v(xcol.x10.q) from=20n to=2415n
.meas tran h11 find v(xcol.x11.q) at=2415n
.meas tran d11 min v(xcol.x11.q) from=20n to=2415n
.meas tran h12 find v(xcol.x12.q) at=2415n
.meas tran d12 max v(xcol.x12.q) from=20n to=2415n
.meas tran h13 find v(xcol.x13.q) at=2415n
.meas tran d13 min v(xcol.x13.q) from=20n to=2415n
.meas tran h14 find v(xcol.x14.q) at=2415n
.meas tran d14 max v(xcol.x14.q) from=20n to=2415n
.meas tran h15 find v(xcol.x15.q) at=2415n
.meas tran d15 min v(xcol.x15.q) from=20n to=2415n
.meas tran flips param='(h1 < vdd/2) + (h2 > vdd/2) + (h3 < vdd/2) + (h4 > vdd/2) + (h5 < vdd/2) + (h6 > vdd/2) + (h7 < vdd/2) + (h8 > vdd/2) + (h9 < vdd/2) + (h10 > vdd/2) + (h11 < vdd/2) + (h12 > vdd/2) + (h13 < vdd/2) + (h14 > vdd/2) + (h15 < vdd/2)'
.meas tran disturb_mv param='(max(max(max(max(max(max(max(max(max(max(max(max(max(max(vdd - d1, d2), vdd - d3), d4), vdd - d5), d6), vdd - d7), d8), vdd - d9), d10), vdd - d11), d12), vdd - d13), d14), vdd - d15))*1e3'

.control
set num_threads=1
.endc
.end
