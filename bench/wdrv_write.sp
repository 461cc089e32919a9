Write 1 then 0 into cell 0 of a column storing 0 and of a column storing 1, deepest assist code
.param as0=1 as1=1 wpw=36n

* SUPPLY AND INPUTS
* Each write driver has its own supply so that its leakage and charge can be
* measured. WP is 36 ns wide, about PW 7 at tt. D changes at 250 ns, outside
* both charge windows, so that each figure is one write with unchanged data.
VDD VDD 0 {vdd}
VDDZ VDDZ 0 {vdd}
VDDO VDDO 0 {vdd}
VDDS0 VDDS0 0 {vdd}
VDDS1 VDDS1 0 {vdd}
VD d_src 0 pwl(0 {vdd} 250n {vdd} 251n 0)
VA0 as0_src 0 {as0*vdd}
VA1 as1_src 0 {as1*vdd}
VPRE pre_src 0 pwl(0 0 100n 0 101n {vdd} 199n {vdd} 200n 0 300n 0 301n {vdd} 399n {vdd} 400n 0)
VEN en_src 0 pwl(0 0 102n 0 103n {vdd} 197n {vdd} 198n 0 302n 0 303n {vdd} 397n {vdd} 398n 0)
VWL wl_src 0 pwl(0 0 116n 0 118n {vdd} 120n {vdd} 123n {vdd+0.5} 196n {vdd+0.5} 198n 0
+ 316n 0 318n {vdd} 320n {vdd} 323n {vdd+0.5} 396n {vdd+0.5} 398n 0)
VWP wp_src 0 pwl(0 0 125n 0 126n {vdd} {125n+wpw} {vdd} {126n+wpw} 0
+ 325n 0 326n {vdd} {325n+wpw} {vdd} {326n+wpw} 0)
RD d_src D 1k
RA0 as0_src AS0 1k
RA1 as1_src AS1 1k
RPRE pre_src PRE_N 1k
REN en_src WEN 1k
RWL wl_src WL0 1k
RWP wp_src WP 1k

* ASSIST DECODE
XAS AS0 AS1 AR0 AR1 VDD 0 asdec

* OTHER CELLS STORING 0
XWZ D WEN WP AR0 AR1 BLZ WWLAZ WWLBZ VDDZ 0 wdrv
XCZ BLZ WL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WWLAZ WWLBZ PRE_N SOZ VDD 0 column
CSOZ SOZ 0 5f

* OTHER CELLS STORING 1
XWO D WEN WP AR0 AR1 BLO WWLAO WWLBO VDDO 0 wdrv
XCO BLO WL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WWLAO WWLBO PRE_N SOO VDD 0 column
CSOO SOO 0 5f

* STANDBY
* Two more drivers rest with WEN and WP low and D held at either value.
XWS0 0 0 0 AR0 AR1 VDD WWLAS0 WWLBS0 VDDS0 0 wdrv
XWS1 VDD 0 0 AR0 AR1 VDD WWLAS1 WWLBS1 VDDS1 0 wdrv
CWAS0 WWLAS0 0 30f
CWBS0 WWLBS0 0 100f
CWAS1 WWLAS1 0 30f
CWBS1 WWLBS1 0 100f

* WORDLINE
* the other 15 columns of word 0
CWL WL0 0 44f

* STORED DATA
.ic v(xcz.x0.q)=0 v(xcz.x0.qb)={vdd} v(xco.x0.q)=0 v(xco.x0.qb)={vdd}
.ic v(xcz.x1.q)=0 v(xcz.x1.qb)={vdd} v(xco.x1.q)={vdd} v(xco.x1.qb)=0
.ic v(xcz.x2.q)=0 v(xcz.x2.qb)={vdd} v(xco.x2.q)={vdd} v(xco.x2.qb)=0
.ic v(xcz.x3.q)=0 v(xcz.x3.qb)={vdd} v(xco.x3.q)={vdd} v(xco.x3.qb)=0
.ic v(xcz.x4.q)=0 v(xcz.x4.qb)={vdd} v(xco.x4.q)={vdd} v(xco.x4.qb)=0
.ic v(xcz.x5.q)=0 v(xcz.x5.qb)={vdd} v(xco.x5.q)={vdd} v(xco.x5.qb)=0
.ic v(xcz.x6.q)=0 v(xcz.x6.qb)={vdd} v(xco.x6.q)={vdd} v(xco.x6.qb)=0
.ic v(xcz.x7.q)=0 v(xcz.x7.qb)={vdd} v(xco.x7.q)={vdd} v(xco.x7.qb)=0
.ic v(xcz.x8.q)=0 v(xcz.x8.qb)={vdd} v(xco.x8.q)={vdd} v(xco.x8.qb)=0
.ic v(xcz.x9.q)=0 v(xcz.x9.qb)={vdd} v(xco.x9.q)={vdd} v(xco.x9.qb)=0
.ic v(xcz.x10.q)=0 v(xcz.x10.qb)={vdd} v(xco.x10.q)={vdd} v(xco.x10.qb)=0
.ic v(xcz.x11.q)=0 v(xcz.x11.qb)={vdd} v(xco.x11.q)={vdd} v(xco.x11.qb)=0
.ic v(xcz.x12.q)=0 v(xcz.x12.qb)={vdd} v(xco.x12.q)={vdd} v(xco.x12.qb)=0
.ic v(xcz.x13.q)=0 v(xcz.x13.qb)={vdd} v(xco.x13.q)={vdd} v(xco.x13.qb)=0
.ic v(xcz.x14.q)=0 v(xcz.x14.qb)={vdd} v(xco.x14.q)={vdd} v(xco.x14.qb)=0
.ic v(xcz.x15.q)=0 v(xcz.x15.qb)={vdd} v(xco.x15.q)={vdd} v(xco.x15.qb)=0
.ic v(blz)={vdd} v(blo)={vdd}
.control
set num_threads=1
save vdd wp wwlbz wwlbo i(vddz) i(vddo) i(vdds0) i(vdds1) xcz.x0.q xcz.x1.q xcz.x2.q xcz.x3.q xcz.x4.q xcz.x5.q xcz.x6.q xcz.x7.q xcz.x8.q xcz.x9.q xcz.x10.q xcz.x11.q xcz.x12.q xcz.x13.q xcz.x14.q xcz.x15.q xco.x0.q xco.x1.q xco.x2.q xco.x3.q xco.x4.q xco.x5.q xco.x6.q xco.x7.q xco.x8.q xco.x9.q xco.x10.q xco.x11.q xco.x12.q xco.x13.q xco.x14.q xco.x15.q
tran 0.1n 600n

* CELL STATE
* Q is read at the end of the precharge phase that follows each write.
meas tran q_after_w1 find v(xcz.x0.q) at=298n
meas tran q_after_w0 find v(xcz.x0.q) at=498n
meas tran q_ones_w1 find v(xco.x0.q) at=298n
meas tran q_ones_w0 find v(xco.x0.q) at=498n
let supply = vecmax(v(vdd))
let half = 0.5*supply
let flips = 0
foreach node xcz.x1.q xcz.x2.q xcz.x3.q xcz.x4.q xcz.x5.q xcz.x6.q xcz.x7.q xcz.x8.q xcz.x9.q xcz.x10.q xcz.x11.q xcz.x12.q xcz.x13.q xcz.x14.q xcz.x15.q
  if vecmax(v($node)) > half
    let flips = flips + 1
  end
end
foreach node xco.x1.q xco.x2.q xco.x3.q xco.x4.q xco.x5.q xco.x6.q xco.x7.q xco.x8.q xco.x9.q xco.x10.q xco.x11.q xco.x12.q xco.x13.q xco.x14.q xco.x15.q
  if vecmin(v($node)) < half
    let flips = flips + 1
  end
end

* WWLB SEQUENCE
let wwlb_min_mv = 1000*vecmin(v(wwlbz))
let wwlb_ones_min_mv = 1000*vecmin(v(wwlbo))
let deep = 0.8*vecmin(v(wwlbz))
let near = supply - 0.05
meas tran wp_rise when v(wp)=half rise=1
meas tran wp_fall when v(wp)=half fall=1
meas tran grounded when v(wwlbz)=0.05 fall=1
meas tran kicked when v(wwlbz)=deep fall=1
meas tran restored when v(wwlbz)=near rise=1
let ground_ns = 1e9*(grounded - 102.5n)
let kick_ns = 1e9*(kicked - wp_rise)
let return_ns = 1e9*(restored - 197.5n)

* DRIVER SUPPLY
meas tran idle_d0 avg i(vdds0) from=20n to=98n
meas tran idle_d1 avg i(vdds1) from=20n to=98n
meas tran idle_z avg i(vddz) from=20n to=98n
meas tran idle_o avg i(vddo) from=20n to=98n
meas tran charge_w1 integ i(vddz) from=100n to=245n
meas tran charge_w0 integ i(vddz) from=300n to=500n
meas tran charge_ones_w1 integ i(vddo) from=100n to=245n
let ileak_d1_na = -1e9*idle_d1
let ileak_d0_na = -1e9*idle_d0
let q_w1_fc = -1e15*(charge_w1 - 145n*idle_z)
let q_w0_fc = -1e15*(charge_w0 - 200n*idle_z)
let q_w1_ones_fc = -1e15*(charge_ones_w1 - 145n*idle_o)
echo "q_after_w1 = $&q_after_w1"
echo "q_after_w0 = $&q_after_w0"
echo "wwlb_min_mv = $&wwlb_min_mv"
echo "wwlb_ones_min_mv = $&wwlb_ones_min_mv"
echo "ground_ns = $&ground_ns"
echo "kick_ns = $&kick_ns"
echo "return_ns = $&return_ns"
echo "flips = $&flips"
echo "ileak_d1_na = $&ileak_d1_na"
echo "ileak_d0_na = $&ileak_d0_na"
echo "q_w1_fc = $&q_w1_fc"
echo "q_w1_ones_fc = $&q_w1_ones_fc"
echo "q_w0_fc = $&q_w0_fc"
.endc
.end
