Lowest node voltage at the deepest assist, column of ones and column of zeros
.param as0=1 as1=1

* SUPPLY AND INPUTS
VDD VDD 0 {vdd}
VD d_src 0 {vdd}
VWE we_src 0 {vdd}
VA0 as0_src 0 {as0*vdd}
VA1 as1_src 0 {as1*vdd}
VPRE pre_src 0 {vdd}
VLEN len_src 0 pwl(0 0 10n 0 12n {vdd} 90n {vdd} 92n 0)
VWP wp_src 0 pwl(0 0 20n 0 22n {vdd} 70n {vdd} 72n 0)
RD d_src D 1k
RWE we_src WE 1k
RA0 as0_src AS0 1k
RA1 as1_src AS1 1k
RPRE pre_src PRE_N 1k
RLEN len_src WLEN 1k
RWP wp_src WP 1k

* ALL ONES
* Every wordline is held low so that the stored data stay as set.
XWONE D WE WLEN WP AS0 AS1 BL_ONE WWLA_ONE WWLB_ONE VDD 0 wdrv
XCONE BL_ONE 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WWLA_ONE WWLB_ONE PRE_N SO_ONE VDD 0 column
CSO_ONE SO_ONE 0 5f

* ALL ZEROS
XWZERO D WE WLEN WP AS0 AS1 BL_ZERO WWLA_ZERO WWLB_ZERO VDD 0 wdrv
XCZERO BL_ZERO 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WWLA_ZERO WWLB_ZERO PRE_N SO_ZERO VDD 0 column
CSO_ZERO SO_ZERO 0 5f

.ic v(xcone.x0.q)={vdd} v(xcone.x0.qb)=0 v(xczero.x0.q)=0 v(xczero.x0.qb)={vdd}
.ic v(xcone.x1.q)={vdd} v(xcone.x1.qb)=0 v(xczero.x1.q)=0 v(xczero.x1.qb)={vdd}
.ic v(xcone.x2.q)={vdd} v(xcone.x2.qb)=0 v(xczero.x2.q)=0 v(xczero.x2.qb)={vdd}
.ic v(xcone.x3.q)={vdd} v(xcone.x3.qb)=0 v(xczero.x3.q)=0 v(xczero.x3.qb)={vdd}
.ic v(xcone.x4.q)={vdd} v(xcone.x4.qb)=0 v(xczero.x4.q)=0 v(xczero.x4.qb)={vdd}
.ic v(xcone.x5.q)={vdd} v(xcone.x5.qb)=0 v(xczero.x5.q)=0 v(xczero.x5.qb)={vdd}
.ic v(xcone.x6.q)={vdd} v(xcone.x6.qb)=0 v(xczero.x6.q)=0 v(xczero.x6.qb)={vdd}
.ic v(xcone.x7.q)={vdd} v(xcone.x7.qb)=0 v(xczero.x7.q)=0 v(xczero.x7.qb)={vdd}
.ic v(xcone.x8.q)={vdd} v(xcone.x8.qb)=0 v(xczero.x8.q)=0 v(xczero.x8.qb)={vdd}
.ic v(xcone.x9.q)={vdd} v(xcone.x9.qb)=0 v(xczero.x9.q)=0 v(xczero.x9.qb)={vdd}
.ic v(xcone.x10.q)={vdd} v(xcone.x10.qb)=0 v(xczero.x10.q)=0 v(xczero.x10.qb)={vdd}
.ic v(xcone.x11.q)={vdd} v(xcone.x11.qb)=0 v(xczero.x11.q)=0 v(xczero.x11.qb)={vdd}
.ic v(xcone.x12.q)={vdd} v(xcone.x12.qb)=0 v(xczero.x12.q)=0 v(xczero.x12.qb)={vdd}
.ic v(xcone.x13.q)={vdd} v(xcone.x13.qb)=0 v(xczero.x13.q)=0 v(xczero.x13.qb)={vdd}
.ic v(xcone.x14.q)={vdd} v(xcone.x14.qb)=0 v(xczero.x14.q)=0 v(xczero.x14.qb)={vdd}
.ic v(xcone.x15.q)={vdd} v(xcone.x15.qb)=0 v(xczero.x15.q)=0 v(xczero.x15.qb)={vdd}

.control
set num_threads=1
save wwlb_one wwlb_zero xwone.plate_base xwzero.plate_base xwone.plate0 xwzero.plate0 xwone.plate1 xwzero.plate1 xwone.ground xwzero.ground xwone.plate0_mid xwzero.plate0_mid xwone.plate1_mid xwzero.plate1_mid
save xcone.x0.x xcone.x0.n2 xcone.x1.x xcone.x1.n2 xcone.x2.x xcone.x2.n2 xcone.x3.x xcone.x3.n2 xcone.x4.x xcone.x4.n2 xcone.x5.x xcone.x5.n2 xcone.x6.x xcone.x6.n2 xcone.x7.x xcone.x7.n2 xcone.x8.x xcone.x8.n2 xcone.x9.x xcone.x9.n2 xcone.x10.x xcone.x10.n2 xcone.x11.x xcone.x11.n2 xcone.x12.x xcone.x12.n2 xcone.x13.x xcone.x13.n2 xcone.x14.x xcone.x14.n2 xcone.x15.x xcone.x15.n2
save xczero.x0.x xczero.x0.n2 xczero.x1.x xczero.x1.n2 xczero.x2.x xczero.x2.n2 xczero.x3.x xczero.x3.n2 xczero.x4.x xczero.x4.n2 xczero.x5.x xczero.x5.n2 xczero.x6.x xczero.x6.n2 xczero.x7.x xczero.x7.n2 xczero.x8.x xczero.x8.n2 xczero.x9.x xczero.x9.n2 xczero.x10.x xczero.x10.n2 xczero.x11.x xczero.x11.n2 xczero.x12.x xczero.x12.n2 xczero.x13.x xczero.x13.n2 xczero.x14.x xczero.x14.n2 xczero.x15.x xczero.x15.n2
tran 0.1n 120n
let depth_ones_mv = 1000*vecmin(v(wwlb_one))
let depth_zeros_mv = 1000*vecmin(v(wwlb_zero))
let lowest = vecmin(v(wwlb_one))
if depth_zeros_mv < depth_ones_mv
  let lowest = vecmin(v(wwlb_zero))
end
foreach node xwone.plate_base xwzero.plate_base xwone.plate0 xwzero.plate0 xwone.plate1 xwzero.plate1 xwone.ground xwzero.ground xwone.plate0_mid xwzero.plate0_mid xwone.plate1_mid xwzero.plate1_mid
  let level = vecmin(v($node))
  if level < lowest
    let lowest = level
  end
end
foreach node xcone.x0.x xcone.x0.n2 xcone.x1.x xcone.x1.n2 xcone.x2.x xcone.x2.n2 xcone.x3.x xcone.x3.n2 xcone.x4.x xcone.x4.n2 xcone.x5.x xcone.x5.n2 xcone.x6.x xcone.x6.n2 xcone.x7.x xcone.x7.n2 xcone.x8.x xcone.x8.n2 xcone.x9.x xcone.x9.n2 xcone.x10.x xcone.x10.n2 xcone.x11.x xcone.x11.n2 xcone.x12.x xcone.x12.n2 xcone.x13.x xcone.x13.n2 xcone.x14.x xcone.x14.n2 xcone.x15.x xcone.x15.n2
  let level = vecmin(v($node))
  if level < lowest
    let lowest = level
  end
end
foreach node xczero.x0.x xczero.x0.n2 xczero.x1.x xczero.x1.n2 xczero.x2.x xczero.x2.n2 xczero.x3.x xczero.x3.n2 xczero.x4.x xczero.x4.n2 xczero.x5.x xczero.x5.n2 xczero.x6.x xczero.x6.n2 xczero.x7.x xczero.x7.n2 xczero.x8.x xczero.x8.n2 xczero.x9.x xczero.x9.n2 xczero.x10.x xczero.x10.n2 xczero.x11.x xczero.x11.n2 xczero.x12.x xczero.x12.n2 xczero.x13.x xczero.x13.n2 xczero.x14.x xczero.x14.n2 xczero.x15.x xczero.x15.n2
  let level = vecmin(v($node))
  if level < lowest
    let lowest = level
  end
end
let vmin_mv = 1000*lowest
echo "vmin_mv = $&vmin_mv"
echo "depth_ones_mv = $&depth_ones_mv"
echo "depth_zeros_mv = $&depth_zeros_mv"
.endc
.end
