Write driver sequence, kick timing, charge and standby on columns storing 0 and 1

* SUPPLIES
* Each write driver has its own supply for its charge and leakage figures.
VDD VDD 0 {vdd}
VDDZ VDDZ 0 {vdd}
VDDO VDDO 0 {vdd}
VDDK VDDK 0 {vdd}
VDDJ VDDJ 0 {vdd}
VDDS0 VDDS0 0 {vdd}
VDDS1 VDDS1 0 {vdd}
VHI HI 0 {vdd}

* PHASES
* Two write cycles of 200 ns, CLK falling at 100 and 300 ns. WLEN rises 19 ns
* after CLK fall and WSTART 14 ns later, as ctrl gives at ss. Cell 0 is written
* with 1 and then 0, and the data change at 295 ns, outside the charge windows.
VPRE pre_src 0 pwl(0 0 109n 0 111n {vdd} 250n {vdd} 252n 0 309n 0 311n {vdd} 450n {vdd} 452n 0)
VLEN len_src 0 pwl(0 0 119n 0 121n {vdd} 206n {vdd} 208n 0 319n 0 321n {vdd} 406n {vdd} 408n 0)
VSTART start_src 0 pwl(0 0 133n 0 135n {vdd} 238n {vdd} 240n 0 333n 0 335n {vdd} 438n {vdd} 440n 0)
VWL wl_src 0 pwl(0 0 133n 0 135n {vdd} 138n {vdd} 141n {vdd+0.5} 207n {vdd+0.5} 209n 0
+ 333n 0 335n {vdd} 338n {vdd} 341n {vdd+0.5} 407n {vdd+0.5} 409n 0)
VD d_src 0 pwl(0 {vdd} 295n {vdd} 297n 0)
VWE we_src 0 {vdd}
VCE CE 0 {vdd}
RPRE pre_src PRE_N 1k
RLEN len_src WLEN 1k
RSTART start_src WSTART 1k
RWL wl_src WL0 1k
RD d_src D 1k
RWE we_src WE 1k
RON HI ON 1k
ROFF 0 OFF 1k

* PULSES
* PW 7, PW 1 and PW 0, each loaded by 16 local WP buffers and the wire, one or
* two buffers more than the top level gives, beside the drivers below
.include bench/wp_load.spice
XDL7 WSTART WLEN ON ON ON CE WP7 VDD 0 dline
XDL1 WSTART WLEN ON OFF OFF CE WP1 VDD 0 dline
XDL0 WSTART WLEN OFF OFF OFF CE WP0 VDD 0 dline
XLWP7 WP7 VDD 0 wp_load
XLWP1 WP1 VDD 0 wp_load
XLWP0 WP0 VDD 0 wp_load

* AS 3, PW 7, COLUMN STORING 0
XWZ D WE WLEN WP7 ON ON BLZ WWLAZ WWLBZ VDDZ 0 wdrv
XCZ BLZ WL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WWLAZ WWLBZ PRE_N SOZ VDD 0 column

* AS 3, PW 7, COLUMN STORING 1
XWO D WE WLEN WP7 ON ON BLO WWLAO WWLBO VDDO 0 wdrv
XCO BLO WL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WWLAO WWLBO PRE_N SOO VDD 0 column

* AS 1, PW 1, COLUMN STORING 0
XWK D WE WLEN WP1 ON OFF BLK WWLAK WWLBK VDDK 0 wdrv
XCK BLK WL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WWLAK WWLBK PRE_N SOK VDD 0 column

* AS 1, PW 0, COLUMN STORING 0
XWJ D WE WLEN WP0 ON OFF BLJ WWLAJ WWLBJ VDDJ 0 wdrv
XCJ BLJ WL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WWLAJ WWLBJ PRE_N SOJ VDD 0 column

* COLUMN WIRES
CSOZ SOZ 0 5f
CBLZ BLZ 0 10f
CWAZ WWLAZ 0 10f
CWBZ WWLBZ 0 10f
CSOO SOO 0 5f
CBLO BLO 0 10f
CWAO WWLAO 0 10f
CWBO WWLBO 0 10f
CSOK SOK 0 5f
CBLK BLK 0 10f
CWAK WWLAK 0 10f
CWBK WWLBK 0 10f
CSOJ SOJ 0 5f
CBLJ BLJ 0 10f
CWAJ WWLAJ 0 10f
CWBJ WWLBJ 0 10f

* STANDBY
* WE, WLEN and WP low, D at either value
XWS0 0 0 0 0 ON ON VDD WWLAS0 WWLBS0 VDDS0 0 wdrv
XWS1 VDD 0 0 0 ON ON VDD WWLAS1 WWLBS1 VDDS1 0 wdrv
CWAS0 WWLAS0 0 30f
CWBS0 WWLBS0 0 100f
CWAS1 WWLAS1 0 30f
CWBS1 WWLBS1 0 100f

* WORDLINE
* the other 12 columns of word 0
CWL WL0 0 33f

* STORED DATA
.ic v(xcz.x0.q)=0 v(xcz.x0.qb)={vdd} v(xco.x0.q)=0 v(xco.x0.qb)={vdd} v(xck.x0.q)=0 v(xck.x0.qb)={vdd} v(xcj.x0.q)=0 v(xcj.x0.qb)={vdd}
.ic v(xcz.x1.q)=0 v(xcz.x1.qb)={vdd} v(xco.x1.q)={vdd} v(xco.x1.qb)=0 v(xck.x1.q)=0 v(xck.x1.qb)={vdd} v(xcj.x1.q)=0 v(xcj.x1.qb)={vdd}
.ic v(xcz.x2.q)=0 v(xcz.x2.qb)={vdd} v(xco.x2.q)={vdd} v(xco.x2.qb)=0 v(xck.x2.q)=0 v(xck.x2.qb)={vdd} v(xcj.x2.q)=0 v(xcj.x2.qb)={vdd}
.ic v(xcz.x3.q)=0 v(xcz.x3.qb)={vdd} v(xco.x3.q)={vdd} v(xco.x3.qb)=0 v(xck.x3.q)=0 v(xck.x3.qb)={vdd} v(xcj.x3.q)=0 v(xcj.x3.qb)={vdd}
.ic v(xcz.x4.q)=0 v(xcz.x4.qb)={vdd} v(xco.x4.q)={vdd} v(xco.x4.qb)=0 v(xck.x4.q)=0 v(xck.x4.qb)={vdd} v(xcj.x4.q)=0 v(xcj.x4.qb)={vdd}
.ic v(xcz.x5.q)=0 v(xcz.x5.qb)={vdd} v(xco.x5.q)={vdd} v(xco.x5.qb)=0 v(xck.x5.q)=0 v(xck.x5.qb)={vdd} v(xcj.x5.q)=0 v(xcj.x5.qb)={vdd}
.ic v(xcz.x6.q)=0 v(xcz.x6.qb)={vdd} v(xco.x6.q)={vdd} v(xco.x6.qb)=0 v(xck.x6.q)=0 v(xck.x6.qb)={vdd} v(xcj.x6.q)=0 v(xcj.x6.qb)={vdd}
.ic v(xcz.x7.q)=0 v(xcz.x7.qb)={vdd} v(xco.x7.q)={vdd} v(xco.x7.qb)=0 v(xck.x7.q)=0 v(xck.x7.qb)={vdd} v(xcj.x7.q)=0 v(xcj.x7.qb)={vdd}
.ic v(xcz.x8.q)=0 v(xcz.x8.qb)={vdd} v(xco.x8.q)={vdd} v(xco.x8.qb)=0 v(xck.x8.q)=0 v(xck.x8.qb)={vdd} v(xcj.x8.q)=0 v(xcj.x8.qb)={vdd}
.ic v(xcz.x9.q)=0 v(xcz.x9.qb)={vdd} v(xco.x9.q)={vdd} v(xco.x9.qb)=0 v(xck.x9.q)=0 v(xck.x9.qb)={vdd} v(xcj.x9.q)=0 v(xcj.x9.qb)={vdd}
.ic v(xcz.x10.q)=0 v(xcz.x10.qb)={vdd} v(xco.x10.q)={vdd} v(xco.x10.qb)=0 v(xck.x10.q)=0 v(xck.x10.qb)={vdd} v(xcj.x10.q)=0 v(xcj.x10.qb)={vdd}
.ic v(xcz.x11.q)=0 v(xcz.x11.qb)={vdd} v(xco.x11.q)={vdd} v(xco.x11.qb)=0 v(xck.x11.q)=0 v(xck.x11.qb)={vdd} v(xcj.x11.q)=0 v(xcj.x11.qb)={vdd}
.ic v(xcz.x12.q)=0 v(xcz.x12.qb)={vdd} v(xco.x12.q)={vdd} v(xco.x12.qb)=0 v(xck.x12.q)=0 v(xck.x12.qb)={vdd} v(xcj.x12.q)=0 v(xcj.x12.qb)={vdd}
.ic v(xcz.x13.q)=0 v(xcz.x13.qb)={vdd} v(xco.x13.q)={vdd} v(xco.x13.qb)=0 v(xck.x13.q)=0 v(xck.x13.qb)={vdd} v(xcj.x13.q)=0 v(xcj.x13.qb)={vdd}
.ic v(xcz.x14.q)=0 v(xcz.x14.qb)={vdd} v(xco.x14.q)={vdd} v(xco.x14.qb)=0 v(xck.x14.q)=0 v(xck.x14.qb)={vdd} v(xcj.x14.q)=0 v(xcj.x14.qb)={vdd}
.ic v(xcz.x15.q)=0 v(xcz.x15.qb)={vdd} v(xco.x15.q)={vdd} v(xco.x15.qb)=0 v(xck.x15.q)=0 v(xck.x15.qb)={vdd} v(xcj.x15.q)=0 v(xcj.x15.qb)={vdd}
.ic v(blz)={vdd} v(blo)={vdd} v(blk)={vdd} v(blj)={vdd}

.control
set num_threads=1
save vdd wp1 wp0 wwlbz wwlbo wwlbk wwlbj i(vddz) i(vddo) i(vdds0) i(vdds1) xcz.x0.q xcz.x1.q xcz.x2.q xcz.x3.q xcz.x4.q xcz.x5.q xcz.x6.q xcz.x7.q xcz.x8.q xcz.x9.q xcz.x10.q xcz.x11.q xcz.x12.q xcz.x13.q xcz.x14.q xcz.x15.q xco.x0.q xco.x1.q xco.x2.q xco.x3.q xco.x4.q xco.x5.q xco.x6.q xco.x7.q xco.x8.q xco.x9.q xco.x10.q xco.x11.q xco.x12.q xco.x13.q xco.x14.q xco.x15.q xck.x0.q xck.x1.q xck.x2.q xck.x3.q xck.x4.q xck.x5.q xck.x6.q xck.x7.q xck.x8.q xck.x9.q xck.x10.q xck.x11.q xck.x12.q xck.x13.q xck.x14.q xck.x15.q xcj.x0.q xcj.x1.q xcj.x2.q xcj.x3.q xcj.x4.q xcj.x5.q xcj.x6.q xcj.x7.q xcj.x8.q xcj.x9.q xcj.x10.q xcj.x11.q xcj.x12.q xcj.x13.q xcj.x14.q xcj.x15.q
tran 0.1n 500n

* CELL STATE
* Q of cell 0 is read near the end of each cycle and must follow the data.
let supply = vecmax(v(vdd))
let half = 0.5*supply
let fails = 0
foreach node xcz.x0.q xco.x0.q xck.x0.q xcj.x0.q
  meas tran q1 find v($node) at=290n
  meas tran q2 find v($node) at=490n
  let fails = fails + (q1 lt half) + (q2 gt half)
end
let flips = 0
foreach node xcz.x1.q xcz.x2.q xcz.x3.q xcz.x4.q xcz.x5.q xcz.x6.q xcz.x7.q xcz.x8.q xcz.x9.q xcz.x10.q xcz.x11.q xcz.x12.q xcz.x13.q xcz.x14.q xcz.x15.q xck.x1.q xck.x2.q xck.x3.q xck.x4.q xck.x5.q xck.x6.q xck.x7.q xck.x8.q xck.x9.q xck.x10.q xck.x11.q xck.x12.q xck.x13.q xck.x14.q xck.x15.q xcj.x1.q xcj.x2.q xcj.x3.q xcj.x4.q xcj.x5.q xcj.x6.q xcj.x7.q xcj.x8.q xcj.x9.q xcj.x10.q xcj.x11.q xcj.x12.q xcj.x13.q xcj.x14.q xcj.x15.q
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
* The kick time runs from WP rise until WWLB is within 10 % of its minimum,
* because the level drifts by a few millivolts after the kick.
meas tran depth_as3 min v(wwlbz) from=100n to=300n
meas tran depth_ones_as3 min v(wwlbo) from=100n to=300n
meas tran depth_pw1 min v(wwlbk) from=100n to=300n
meas tran depth_pw0 min v(wwlbj) from=100n to=300n
meas tran wp_rise1 when v(wp1)=half rise=1
meas tran wp_fall1 when v(wp1)=half fall=1
meas tran wp_rise0 when v(wp0)=half rise=1
meas tran wp_fall0 when v(wp0)=half fall=1
let deep_pw1 = 0.9*depth_pw1
let deep_pw0 = 0.9*depth_pw0
meas tran lowest_pw1 when v(wwlbk)=deep_pw1 fall=1 from=100n to=300n
meas tran lowest_pw0 when v(wwlbj)=deep_pw0 fall=1 from=100n to=300n
let near = supply - 0.05
meas tran restored when v(wwlbz)=near rise=1
let wwlb_as3_mv = 1000*depth_as3
let wwlb_ones_as3_mv = 1000*depth_ones_as3
let wwlb_pw1_mv = 1000*depth_pw1
let wwlb_pw0_mv = 1000*depth_pw0
let kick_pw1_ns = 1e9*(lowest_pw1 - wp_rise1)
let half_wp1_ns = 0.5e9*(wp_fall1 - wp_rise1)
let kick_pw0_ns = 1e9*(lowest_pw0 - wp_rise0)
let half_wp0_ns = 0.5e9*(wp_fall0 - wp_rise0)
let kick_late = (kick_pw1_ns gt half_wp1_ns) + (kick_pw0_ns gt half_wp0_ns)
let return_ns = 1e9*(restored - 207n)

* DRIVER SUPPLY
meas tran idle_d0 avg i(vdds0) from=20n to=95n
meas tran idle_d1 avg i(vdds1) from=20n to=95n
meas tran idle_z avg i(vddz) from=20n to=95n
meas tran idle_o avg i(vddo) from=20n to=95n
meas tran charge_w1 integ i(vddz) from=105n to=290n
meas tran charge_w0 integ i(vddz) from=305n to=490n
meas tran charge_ones_w1 integ i(vddo) from=105n to=290n
let ileak_d0_na = -1e9*idle_d0
let ileak_d1_na = -1e9*idle_d1
let q_w1_fc = -1e15*(charge_w1 - 185n*idle_z)
let q_w0_fc = -1e15*(charge_w0 - 185n*idle_z)
let q_w1_ones_fc = -1e15*(charge_ones_w1 - 185n*idle_o)
echo "fails = $&fails"
echo "flips = $&flips"
echo "wwlb_as3_mv = $&wwlb_as3_mv"
echo "wwlb_ones_as3_mv = $&wwlb_ones_as3_mv"
echo "wwlb_pw1_mv = $&wwlb_pw1_mv"
echo "wwlb_pw0_mv = $&wwlb_pw0_mv"
echo "kick_pw1_ns = $&kick_pw1_ns"
echo "half_wp1_ns = $&half_wp1_ns"
echo "kick_pw0_ns = $&kick_pw0_ns"
echo "half_wp0_ns = $&half_wp0_ns"
echo "kick_late = $&kick_late"
echo "return_ns = $&return_ns"
echo "ileak_d0_na = $&ileak_d0_na"
echo "ileak_d1_na = $&ileak_d1_na"
echo "q_w1_fc = $&q_w1_fc"
echo "q_w1_ones_fc = $&q_w1_ones_fc"
echo "q_w0_fc = $&q_w0_fc"
.endc
.end
