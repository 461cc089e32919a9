read of a stored 0 in one column with mismatch, wordline ramp as from the decoder at ss

* SUPPLY AND CONTROL
VDD VDD 0 {vdd}
VPRE PRE_SRC 0 pwl(0 0 8n 0 10n {vdd})
RPRE PRE_SRC PRE_N 1k
* 20 ns ramp, about the decoder's wordline rise at ss, 0 C
VWL WL_SRC 0 pwl(0 0 12n 0 32n {vdd})
RWL WL_SRC WL0 1k

* COLUMN UNDER TEST
XCOL BL WL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WWLA VDD PRE_N SO VDD 0 column
VWWLA WWLA 0 0
CBL BL 0 10f
CSO SO 0 10f
CWL WL0 0 44f

* STORED DATA
* word 0 holds 0 and words 1 to 15 hold 1, so no other cell helps the discharge
.ic v(xcol.x0.q)=0 v(xcol.x0.qb)={vdd} v(bl)={vdd} v(so)=0
+ v(xcol.x1.q)={vdd} v(xcol.x1.qb)=0 v(xcol.x2.q)={vdd} v(xcol.x2.qb)=0
+ v(xcol.x3.q)={vdd} v(xcol.x3.qb)=0 v(xcol.x4.q)={vdd} v(xcol.x4.qb)=0
+ v(xcol.x5.q)={vdd} v(xcol.x5.qb)=0 v(xcol.x6.q)={vdd} v(xcol.x6.qb)=0
+ v(xcol.x7.q)={vdd} v(xcol.x7.qb)=0 v(xcol.x8.q)={vdd} v(xcol.x8.qb)=0
+ v(xcol.x9.q)={vdd} v(xcol.x9.qb)=0 v(xcol.x10.q)={vdd} v(xcol.x10.qb)=0
+ v(xcol.x11.q)={vdd} v(xcol.x11.qb)=0 v(xcol.x12.q)={vdd} v(xcol.x12.qb)=0
+ v(xcol.x13.q)={vdd} v(xcol.x13.qb)=0 v(xcol.x14.q)={vdd} v(xcol.x14.qb)=0
+ v(xcol.x15.q)={vdd} v(xcol.x15.qb)=0

.option method=gear
.save v(wl0) v(so)
.tran 0.5n 150n 0 2n
.meas tran t_wl when v(wl0)={vdd/2} rise=1
.meas tran t_so when v(so)={vdd/2} rise=1
.meas tran t_access_ns param='(t_so-t_wl)*1e9'

* the analysis runs in batch mode after this block
.control
set num_threads=1
.endc
.end
