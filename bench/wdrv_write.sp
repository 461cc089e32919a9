Write 1 then 0 into cell 0 of a column whose other cells store 0, deepest assist code
.param as0=1 as1=1

* SUPPLY AND INPUTS
VDD VDD 0 {vdd}
VD d_src 0 pwl(0 {vdd} 200n {vdd} 201n 0)
VWE we_src 0 {vdd}
VA0 as0_src 0 {as0*vdd}
VA1 as1_src 0 {as1*vdd}
VPRE pre_src 0 pwl(0 0 100n 0 101n {vdd} 199n {vdd} 200n 0 300n 0 301n {vdd} 399n {vdd} 400n 0)
VLEN len_src 0 pwl(0 0 102n 0 103n {vdd} 197n {vdd} 198n 0 302n 0 303n {vdd} 397n {vdd} 398n 0)
VWL wl_src 0 pwl(0 0 104n 0 106n {vdd+0.3} 196n {vdd+0.3} 198n 0 304n 0 306n {vdd+0.3} 396n {vdd+0.3} 398n 0)
VWP wp_src 0 pwl(0 0 120n 0 122n {vdd} 160n {vdd} 162n 0 320n 0 322n {vdd} 360n {vdd} 362n 0)
RD d_src D 1k
RWE we_src WE 1k
RA0 as0_src AS0 1k
RA1 as1_src AS1 1k
RPRE pre_src PRE_N 1k
RLEN len_src WLEN 1k
RWL wl_src WL0 1k
RWP wp_src WP 1k

* DRIVER AND COLUMN
XW D WE WLEN WP AS0 AS1 BL WWLA WWLB VDD 0 wdrv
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
save vdd wwlb bl wwla xc.x0.q xc.x1.q xc.x2.q xc.x3.q xc.x4.q xc.x5.q xc.x6.q xc.x7.q xc.x8.q xc.x9.q xc.x10.q xc.x11.q xc.x12.q xc.x13.q xc.x14.q xc.x15.q
tran 0.2n 460n
meas tran q_after_w1 find v(xc.x0.q) at=290n
meas tran q_after_w0 find v(xc.x0.q) at=450n
let wwlb_min_mv = 1000*vecmin(v(wwlb))
let flips = 0
let half = 0.5*vecmax(v(vdd))
foreach node xc.x1.q xc.x2.q xc.x3.q xc.x4.q xc.x5.q xc.x6.q xc.x7.q xc.x8.q xc.x9.q xc.x10.q xc.x11.q xc.x12.q xc.x13.q xc.x14.q xc.x15.q
  if vecmax(v($node)) > half
    let flips = flips + 1
  end
end
echo "wwlb_min_mv = $&wwlb_min_mv"
echo "flips = $&flips"
.endc
.end
