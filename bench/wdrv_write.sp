Write driver sequence, kick timing, charge and standby on columns storing 0 and 1

* SUPPLIES
* Each measured write driver has its own supply for its charge, and each write
* rail header has its own.
VDD VDD 0 {vdd}
VDDZ VDDZ 0 {vdd}
VDDO VDDO 0 {vdd}
VDDK VDDK 0 {vdd}
VDDJ VDDJ 0 {vdd}
VDDL VDDL 0 {vdd}
VDDH VDDH 0 {vdd}
VDDS VDDS 0 {vdd}
VDDSH VDDSH 0 {vdd}
VHI HI 0 {vdd}

* PHASES
* Two write cycles of 200 ns, CLK falling at 100 and 300 ns. WLEN rises 19 ns
* after CLK fall and WSTART 14 ns later, as ctrl gives at ss. Cell 0 is written
* with 1 and then 0, and the data change at 295 ns, outside the charge windows.
* WE rises at 2 ns on a discharged write rail, so the first write follows a wake.
VPRE pre_src 0 pwl(0 0 109n 0 111n {vdd} 250n {vdd} 252n 0 309n 0 311n {vdd} 450n {vdd} 452n 0)
VLEN len_src 0 pwl(0 0 119n 0 121n {vdd} 206n {vdd} 208n 0 319n 0 321n {vdd} 406n {vdd} 408n 0)
VSTART start_src 0 pwl(0 0 133n 0 135n {vdd} 238n {vdd} 240n 0 333n 0 335n {vdd} 438n {vdd} 440n 0)
VWL wl_src 0 pwl(0 0 133n 0 135n {vdd} 138n {vdd} 141n {vdd+0.5} 207n {vdd+0.5} 209n 0
+ 333n 0 335n {vdd} 338n {vdd} 341n {vdd+0.5} 407n {vdd+0.5} 409n 0)
VD d_src 0 pwl(0 {vdd} 295n {vdd} 297n 0)
VWE we_src 0 pwl(0 0 2n 0 4n {vdd})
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
* PW 7, PW 1 and PW 0, each loaded by the other write drivers and the wire
XDL7 WSTART WLEN ON ON ON CE WP7 VDD 0 dline
XDL1 WSTART WLEN ON OFF OFF CE WP1 VDD 0 dline
XDL0 WSTART WLEN OFF OFF OFF CE WP0 VDD 0 dline
CWP7 WP7 0 40f
* a pulse of their own for the other twelve drivers, so that WP7 keeps the load of one
XDLL WSTART WLEN ON ON ON CE WPL VDD 0 dline
CWP1 WP1 0 40f
CWP0 WP0 0 40f

* WRITE RAIL
* One header feeds the four measured drivers and twelve more at AS 3 and PW 7,
* as in the macro.
XHW WE VDDW VDDH 0 wdhdr

* AS 3, PW 7, COLUMN STORING 0
XWZ D WE WLEN WP7 ON ON BLZ WWLAZ WWLBZ VDDW VDDZ 0 wdrv
XCZ BLZ WL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WWLAZ WWLBZ PRE_N SOZ VDD 0 column

* AS 3, PW 7, COLUMN STORING 1
XWO D WE WLEN WP7 ON ON BLO WWLAO WWLBO VDDW VDDO 0 wdrv
XCO BLO WL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WWLAO WWLBO PRE_N SOO VDD 0 column

* AS 1, PW 1, COLUMN STORING 0
XWK D WE WLEN WP1 ON OFF BLK WWLAK WWLBK VDDW VDDK 0 wdrv
XCK BLK WL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WWLAK WWLBK PRE_N SOK VDD 0 column

* AS 1, PW 0, COLUMN STORING 0
XWJ D WE WLEN WP0 ON OFF BLJ WWLAJ WWLBJ VDDW VDDJ 0 wdrv
XCJ BLJ WL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WWLAJ WWLBJ PRE_N SOJ VDD 0 column

* OTHER DRIVERS ON THE RAIL
* each column lumped as its bitline, WWLA and WWLB capacitance
XWL1 D WE WLEN WPL ON ON BLL1 WWLAL1 WWLBL1 VDDW VDDL 0 wdrv
XWL2 D WE WLEN WPL ON ON BLL2 WWLAL2 WWLBL2 VDDW VDDL 0 wdrv
XWL3 D WE WLEN WPL ON ON BLL3 WWLAL3 WWLBL3 VDDW VDDL 0 wdrv
XWL4 D WE WLEN WPL ON ON BLL4 WWLAL4 WWLBL4 VDDW VDDL 0 wdrv
XWL5 D WE WLEN WPL ON ON BLL5 WWLAL5 WWLBL5 VDDW VDDL 0 wdrv
XWL6 D WE WLEN WPL ON ON BLL6 WWLAL6 WWLBL6 VDDW VDDL 0 wdrv
XWL7 D WE WLEN WPL ON ON BLL7 WWLAL7 WWLBL7 VDDW VDDL 0 wdrv
XWL8 D WE WLEN WPL ON ON BLL8 WWLAL8 WWLBL8 VDDW VDDL 0 wdrv
XWL9 D WE WLEN WPL ON ON BLL9 WWLAL9 WWLBL9 VDDW VDDL 0 wdrv
XWL10 D WE WLEN WPL ON ON BLL10 WWLAL10 WWLBL10 VDDW VDDL 0 wdrv
XWL11 D WE WLEN WPL ON ON BLL11 WWLAL11 WWLBL11 VDDW VDDL 0 wdrv
XWL12 D WE WLEN WPL ON ON BLL12 WWLAL12 WWLBL12 VDDW VDDL 0 wdrv
CBLL1 BLL1 0 60f
CWAL1 WWLAL1 0 40f
CWBL1 WWLBL1 0 100f
CBLL2 BLL2 0 60f
CWAL2 WWLAL2 0 40f
CWBL2 WWLBL2 0 100f
CBLL3 BLL3 0 60f
CWAL3 WWLAL3 0 40f
CWBL3 WWLBL3 0 100f
CBLL4 BLL4 0 60f
CWAL4 WWLAL4 0 40f
CWBL4 WWLBL4 0 100f
CBLL5 BLL5 0 60f
CWAL5 WWLAL5 0 40f
CWBL5 WWLBL5 0 100f
CBLL6 BLL6 0 60f
CWAL6 WWLAL6 0 40f
CWBL6 WWLBL6 0 100f
CBLL7 BLL7 0 60f
CWAL7 WWLAL7 0 40f
CWBL7 WWLBL7 0 100f
CBLL8 BLL8 0 60f
CWAL8 WWLAL8 0 40f
CWBL8 WWLBL8 0 100f
CBLL9 BLL9 0 60f
CWAL9 WWLAL9 0 40f
CWBL9 WWLBL9 0 100f
CBLL10 BLL10 0 60f
CWAL10 WWLAL10 0 40f
CWBL10 WWLBL10 0 100f
CBLL11 BLL11 0 60f
CWAL11 WWLAL11 0 40f
CWBL11 WWLBL11 0 100f
CBLL12 BLL12 0 60f
CWAL12 WWLAL12 0 40f
CWBL12 WWLBL12 0 100f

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
* WE, WLEN and WP low, D at either value, AS 3 and AS 1, on a header of their own
XHS 0 VDDWS VDDSH 0 wdhdr
XWS0 0 0 0 0 ON ON VDD WWLAS0 WWLBS0 VDDWS VDDS 0 wdrv
XWS1 VDD 0 0 0 ON ON VDD WWLAS1 WWLBS1 VDDWS VDDS 0 wdrv
XWS2 0 0 0 0 ON OFF VDD WWLAS2 WWLBS2 VDDWS VDDS 0 wdrv
XWS3 VDD 0 0 0 ON OFF VDD WWLAS3 WWLBS3 VDDWS VDDS 0 wdrv
CWAS0 WWLAS0 0 30f
CWBS0 WWLBS0 0 100f
CWAS1 WWLAS1 0 30f
CWBS1 WWLBS1 0 100f
CWAS2 WWLAS2 0 30f
CWBS2 WWLBS2 0 100f
CWAS3 WWLAS3 0 30f
CWBS3 WWLBS3 0 100f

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
.ic v(vddw)=0

.control
set num_threads=1
save vdd wp7 wp1 wp0 wwlbz wwlbo wwlbk wwlbj vddw vddws i(vddz) i(vddo) i(vddh) i(vdds) i(vddsh) xwz.plate1 xwz.plate0 xcz.x0.q xcz.x1.q xcz.x2.q xcz.x3.q xcz.x4.q xcz.x5.q xcz.x6.q xcz.x7.q xcz.x8.q xcz.x9.q xcz.x10.q xcz.x11.q xcz.x12.q xcz.x13.q xcz.x14.q xcz.x15.q xco.x0.q xco.x1.q xco.x2.q xco.x3.q xco.x4.q xco.x5.q xco.x6.q xco.x7.q xco.x8.q xco.x9.q xco.x10.q xco.x11.q xco.x12.q xco.x13.q xco.x14.q xco.x15.q xck.x0.q xck.x1.q xck.x2.q xck.x3.q xck.x4.q xck.x5.q xck.x6.q xck.x7.q xck.x8.q xck.x9.q xck.x10.q xck.x11.q xck.x12.q xck.x13.q xck.x14.q xck.x15.q xcj.x0.q xcj.x1.q xcj.x2.q xcj.x3.q xcj.x4.q xcj.x5.q xcj.x6.q xcj.x7.q xcj.x8.q xcj.x9.q xcj.x10.q xcj.x11.q xcj.x12.q xcj.x13.q xcj.x14.q xcj.x15.q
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
* Standby is the mean of the four standby drivers plus a sixteenth of their
* header. Charge is the driver's own supply plus a sixteenth of the write rail.
meas tran idle_s avg i(vdds) from=300n to=490n
meas tran idle_h avg i(vddsh) from=300n to=490n
meas tran rail_start find v(vddws) at=300n
meas tran rail_end find v(vddws) at=490n
meas tran charge_wake integ i(vddh) from=0 to=100n
meas tran charge_w1 integ i(vddz) from=105n to=290n
meas tran charge_w0 integ i(vddz) from=305n to=490n
meas tran charge_ones_w1 integ i(vddo) from=105n to=290n
meas tran rail_w1 integ i(vddh) from=105n to=290n
meas tran rail_w0 integ i(vddh) from=305n to=490n
meas tran rail_low min v(vddw) from=105n to=490n
meas tran plate_wake find v(xwz.plate1) at=135n
let ileak_na = -1e9*(idle_s/4 + idle_h/16)
let ileak_header_na = -1e9*idle_h
let rail_drift_mv = 1000*(rail_start - rail_end)
let q_wake_pc = -1e12*charge_wake
let q_w1_fc = -1e15*(charge_w1 + rail_w1/16)
let q_w0_fc = -1e15*(charge_w0 + rail_w0/16)
let q_w1_ones_fc = -1e15*(charge_ones_w1 + rail_w1/16)
let rail_droop_mv = 1000*(supply - rail_low)
let plate_wake_mv = 1000*(supply - plate_wake)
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
echo "ileak_na = $&ileak_na"
echo "ileak_header_na = $&ileak_header_na"
echo "rail_drift_mv = $&rail_drift_mv"
echo "q_wake_pc = $&q_wake_pc"
echo "rail_droop_mv = $&rail_droop_mv"
echo "plate_wake_mv = $&plate_wake_mv"
echo "q_w1_fc = $&q_w1_fc"
echo "q_w1_ones_fc = $&q_w1_ones_fc"
echo "q_w0_fc = $&q_w0_fc"
.endc
.end
