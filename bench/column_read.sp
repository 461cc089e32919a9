read of a stored 0 on the extracted column, then the precharge that follows it

* SUPPLY AND CONTROL
VDD VDD 0 {vdd}
VPRE PRE_SRC 0 pwl(0 0 8n 0 10n {vdd} 130n {vdd} 132n 0)
RPRE PRE_SRC PRE_N 1k
VWL WL_SRC 0 pwl(0 0 13n 0 15n {vdd} 120n {vdd} 122n 0)
RWL WL_SRC WL0 1k

* COLUMN UNDER TEST
XCOL BL WL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD PRE_N SO VDD 0 column
* SO runs on to the output register
CSO SO 0 10f

* OTHER COLUMNS ON THE WORDLINE
* fed apart, so that the column's own supply current is measured alone
VLOAD VLOAD 0 {vdd}
.include spice/bitcell.spice
XL1 VLOAD WL0 0 VLOAD VLOAD 0 bitcell
XL2 VLOAD WL0 0 VLOAD VLOAD 0 bitcell
XL3 VLOAD WL0 0 VLOAD VLOAD 0 bitcell
XL4 VLOAD WL0 0 VLOAD VLOAD 0 bitcell
XL5 VLOAD WL0 0 VLOAD VLOAD 0 bitcell
XL6 VLOAD WL0 0 VLOAD VLOAD 0 bitcell
XL7 VLOAD WL0 0 VLOAD VLOAD 0 bitcell
XL8 VLOAD WL0 0 VLOAD VLOAD 0 bitcell
XL9 VLOAD WL0 0 VLOAD VLOAD 0 bitcell
XL10 VLOAD WL0 0 VLOAD VLOAD 0 bitcell
XL11 VLOAD WL0 0 VLOAD VLOAD 0 bitcell
XL12 VLOAD WL0 0 VLOAD VLOAD 0 bitcell
XL13 VLOAD WL0 0 VLOAD VLOAD 0 bitcell
XL14 VLOAD WL0 0 VLOAD VLOAD 0 bitcell
XL15 VLOAD WL0 0 VLOAD VLOAD 0 bitcell
* wordline wire over the other 15 columns, 2.35 fF each in the column's extraction
CWL WL0 0 35f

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
.save v(wl0) v(so) v(bl) v(vdd) i(vdd)
.tran 0.2n 380n

.control
set num_threads=1
run
let half = v(vdd)[0]/2
meas tran t_wl when v(wl0)=$&half rise=1
meas tran t_so when v(so)=$&half rise=1
meas tran bl_low min v(bl) from=100n to=120n
* Charge drawn over the 100 ns precharge phase, less the leakage of the same time once settled
meas tran q_pre integ i(vdd) from=130n to=230n
meas tran q_quiet integ i(vdd) from=330n to=380n
let t_read_ns = (t_so - t_wl)*1e9
let bl_charge_fc = -(q_pre - 2*q_quiet)*1e15
let bl_low_mv = bl_low*1e3
echo "t_read_ns = $&t_read_ns"
echo "bl_charge_fc = $&bl_charge_fc"
echo "bl_low_mv = $&bl_low_mv"
.endc
.end
