Write 1 then 0 into cell 0 of a column whose other cells store 0, deepest assist code
.param as0=1 as1=1 wpw=25n

* SUPPLY AND INPUTS
* The driver has its own supply so that its leakage and charge can be measured.
VDD VDD 0 {vdd}
VDDW VDDW 0 {vdd}
VD d_src 0 pwl(0 {vdd} 200n {vdd} 201n 0)
VWE we_src 0 pwl(0 0 99n 0 100n {vdd})
VA0 as0_src 0 {as0*vdd}
VA1 as1_src 0 {as1*vdd}
VPRE pre_src 0 pwl(0 0 100n 0 101n {vdd} 199n {vdd} 200n 0 300n 0 301n {vdd} 399n {vdd} 400n 0)
VLEN len_src 0 pwl(0 0 102n 0 103n {vdd} 197n {vdd} 198n 0 302n 0 303n {vdd} 397n {vdd} 398n 0)
VWL wl_src 0 pwl(0 0 104n 0 106n {vdd} 118n {vdd} 121n {vdd+0.5} 196n {vdd+0.5} 198n 0
+ 304n 0 306n {vdd} 318n {vdd} 321n {vdd+0.5} 396n {vdd+0.5} 398n 0)
VWP wp_src 0 pwl(0 0 122n 0 123n {vdd} {122n+wpw} {vdd} {123n+wpw} 0
+ 322n 0 323n {vdd} {322n+wpw} {vdd} {323n+wpw} 0)
RD d_src D 1k
RWE we_src WE 1k
RA0 as0_src AS0 1k
RA1 as1_src AS1 1k
RPRE pre_src PRE_N 1k
RLEN len_src WLEN 1k
RWL wl_src WL0 1k
RWP wp_src WP 1k

* DRIVER AND COLUMN
XW D WE WLEN WP AS0 AS1 BL WWLA WWLB VDDW 0 wdrv
XC BL WL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WWLA WWLB PRE_N SO VDD 0 column
CBL BL 0 10f
CWA WWLA 0 10f
CWB WWLB 0 10f
CWL WL0 0 14f
CSO SO 0 5f

.ic v(xc.x0.q)=0 v(xc.x0.qb)={vdd}
.ic v(xc.x1.q)=0 v(xc.x1.qb)={vdd}
.ic v(xc.x2.q)=0 v(xc.x2.qb)={vdd}
.ic v(xc.x3.q)=0 v(xc.x3.qb)={vdd}
.ic v(xc.x4.q)=0 v(xc.x4.qb)={vdd}
.ic v(xc.x5.q)=0 v(xc.x5.qb)={vdd}
.ic v(xc.x6.q)=0 v(xc.x6.qb)={vdd}
.ic v(xc.x7.q)=0 v(xc.x7.qb)={vdd}
.ic v(xc.x8.q)=0 v(xc.x8.qb)={vdd}
.ic v(xc.x9.q)=0 v(xc.x9.qb)={vdd}
.ic v(xc.x10.q)=0 v(xc.x10.qb)={vdd}
.ic v(xc.x11.q)=0 v(xc.x11.qb)={vdd}
.ic v(xc.x12.q)=0 v(xc.x12.qb)={vdd}
.ic v(xc.x13.q)=0 v(xc.x13.qb)={vdd}
.ic v(xc.x14.q)=0 v(xc.x14.qb)={vdd}
.ic v(xc.x15.q)=0 v(xc.x15.qb)={vdd}
.ic v(bl)={vdd}

.control
set num_threads=1
save vdd wp wwlb i(vddw) xc.x0.q xc.x1.q xc.x2.q xc.x3.q xc.x4.q xc.x5.q xc.x6.q xc.x7.q xc.x8.q xc.x9.q xc.x10.q xc.x11.q xc.x12.q xc.x13.q xc.x14.q xc.x15.q
tran 0.1n 500n

* CELL STATE
* Q is read at the end of the precharge phase that follows each write.
meas tran q_after_w1 find v(xc.x0.q) at=298n
meas tran q_after_w0 find v(xc.x0.q) at=498n
let supply = vecmax(v(vdd))
let half = 0.5*supply
let flips = 0
foreach node xc.x1.q xc.x2.q xc.x3.q xc.x4.q xc.x5.q xc.x6.q xc.x7.q xc.x8.q xc.x9.q xc.x10.q xc.x11.q xc.x12.q xc.x13.q xc.x14.q xc.x15.q
  if vecmax(v($node)) > half
    let flips = flips + 1
  end
end

* WWLB SEQUENCE
let wwlb_min_mv = 1000*vecmin(v(wwlb))
let wwlb_max_mv = 1000*vecmax(v(wwlb))
let deep = 0.8*vecmin(v(wwlb))
let near = supply - 0.05
meas tran wp_rise when v(wp)=half rise=1
meas tran wp_fall when v(wp)=half fall=1
meas tran grounded when v(wwlb)=0.05 fall=1
meas tran kicked when v(wwlb)=deep fall=1
meas tran restored when v(wwlb)=near rise=1
let ground_ns = 1e9*(grounded - wp_rise)
let kick_ns = 1e9*(kicked - wp_rise)
let return_ns = 1e9*(restored - wp_fall)

* DRIVER SUPPLY
* Idle current is taken before the first access, where the operating point has settled.
meas tran idle_current avg i(vddw) from=60n to=95n
meas tran charge_w1 integ i(vddw) from=100n to=200n
meas tran charge_w0 integ i(vddw) from=300n to=400n
let ileak_na = -1e9*idle_current
let q_w1_fc = -1e15*(charge_w1 - 100n*idle_current)
let q_w0_fc = -1e15*(charge_w0 - 100n*idle_current)
echo "wwlb_min_mv = $&wwlb_min_mv"
echo "wwlb_max_mv = $&wwlb_max_mv"
echo "ground_ns = $&ground_ns"
echo "kick_ns = $&kick_ns"
echo "return_ns = $&return_ns"
echo "flips = $&flips"
echo "ileak_na = $&ileak_na"
echo "q_w1_fc = $&q_w1_fc"
echo "q_w0_fc = $&q_w0_fc"
.endc
.end
