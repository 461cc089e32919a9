ctrl timing: wake, write, read, zero-hold read, CE dropped after a write rise, standby

* SUPPLY AND CLOCK
VDD VDD 0 {vdd}
VCLK CLKS 0 pulse({vdd} 0 99n 2n 2n 98n 200n)
RCLK CLKS CLK 1k

* PINS
* Rises at 200, 400 ... 1600 ns. CE wakes the macro at 400 ns. The inputs of
* the read at 1000 ns and of the write at 1200 ns change exactly at the CLK
* crossing, and CE falls exactly at the 1200 ns crossing.
VCE CES 0 pwl(0 0 299n 0 301n {vdd} 1199n {vdd} 1201n 0)
VWE WES 0 pwl(0 0 299n 0 301n {vdd} 699n {vdd} 701n 0 999n 0 1001n {vdd} 1199n {vdd} 1201n 0)
VEV EVS 0 pwl(0 0 299n 0 301n {vdd} 499n {vdd} 501n 0 699n 0 701n {vdd} 999n {vdd} 1001n 0 1199n 0 1201n {vdd})
VOD ODS 0 pwl(0 0 499n 0 501n {vdd} 899n {vdd} 901n 0 999n 0 1001n {vdd} 1199n {vdd} 1201n 0)
RCE CES CE 1k
RWE WES WE 1k
RA0 EVS A0 1k
RA1 ODS A1 1k
RA2 EVS A2 1k
RA3 ODS A3 1k
RD0 EVS D0 1k
RD1 ODS D1 1k
RD2 EVS D2 1k
RD3 ODS D3 1k
RD4 EVS D4 1k
RD5 ODS D5 1k
RD6 EVS D6 1k
RD7 ODS D7 1k
RD8 EVS D8 1k
RD9 ODS D9 1k
RD10 EVS D10 1k
RD11 ODS D11 1k
RD12 EVS D12 1k
RD13 ODS D13 1k
RD14 EVS D14 1k
RD15 ODS D15 1k

* SENSE OUTPUTS
* SO rises 30 ns into each low phase and drops 10 ns after the next rise.
.param so_hold=10n
VSE SES 0 pwl(0 0 529n 0 531n {vdd} {600n+so_hold-1n} {vdd} {600n+so_hold+1n} 0
+ 729n 0 731n {vdd} {800n+so_hold-1n} {vdd} {800n+so_hold+1n} 0
+ 929n 0 931n {vdd} {1000n+so_hold-1n} {vdd} {1000n+so_hold+1n} 0
+ 1329n 0 1331n {vdd} {1400n+so_hold-1n} {vdd} {1400n+so_hold+1n} 0
+ 1529n 0 1531n {vdd} {1600n+so_hold-1n} {vdd} {1600n+so_hold+1n} 0)
VSD SDS 0 pwl(0 0 529n 0 531n {vdd} {600n+so_hold-1n} {vdd} {600n+so_hold+1n} 0
+ 1129n 0 1131n {vdd} {1200n+so_hold-1n} {vdd} {1200n+so_hold+1n} 0
+ 1529n 0 1531n {vdd} {1600n+so_hold-1n} {vdd} {1600n+so_hold+1n} 0)
RS0 SES SO0 10k
RS1 SDS SO1 10k
RS2 SES SO2 10k
RS3 SDS SO3 10k
RS4 SES SO4 10k
RS5 SDS SO5 10k
RS6 SES SO6 10k
RS7 SDS SO7 10k
RS8 SES SO8 10k
RS9 SDS SO9 10k
RS10 SES SO10 10k
RS11 SDS SO11 10k
RS12 SES SO12 10k
RS13 SDS SO13 10k
RS14 SES SO14 10k
RS15 SDS SO15 10k

* BLOCK
XDUT CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 SO8 SO9 SO10 SO11 SO12 SO13 SO14 SO15
+ AQ0 AQ1 AQ2 AQ3 WEQ D0Q D1Q D2Q D3Q D4Q D5Q D6Q D7Q D8Q D9Q D10Q D11Q D12Q D13Q D14Q D15Q
+ CEQ PRE_N WLEN WBOOST WSTART Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD 0 ctrl

* LOADS
CWLEN WLEN 0 110f
CPRE PRE_N 0 150f
CWEQ WEQ 0 50f
CCEQ CEQ 0 10f
CWB WBOOST 0 15f
CWS WSTART 0 10f
CA0 AQ0 0 15f
CA1 AQ1 0 15f
CA2 AQ2 0 15f
CA3 AQ3 0 15f
CD0 D0Q 0 10f
CD1 D1Q 0 10f
CD2 D2Q 0 10f
CD3 D3Q 0 10f
CD4 D4Q 0 10f
CD5 D5Q 0 10f
CD6 D6Q 0 10f
CD7 D7Q 0 10f
CD8 D8Q 0 10f
CD9 D9Q 0 10f
CD10 D10Q 0 10f
CD11 D11Q 0 10f
CD12 D12Q 0 10f
CD13 D13Q 0 10f
CD14 D14Q 0 10f
CD15 D15Q 0 10f
CQ0 Q0 0 20f
CQ1 Q1 0 20f
CQ2 Q2 0 20f
CQ3 Q3 0 20f
CQ4 Q4 0 20f
CQ5 Q5 0 20f
CQ6 Q6 0 20f
CQ7 Q7 0 20f
CQ8 Q8 0 20f
CQ9 Q9 0 20f
CQ10 Q10 0 20f
CQ11 Q11 0 20f
CQ12 Q12 0 20f
CQ13 Q13 0 20f
CQ14 Q14 0 20f
CQ15 Q15 0 20f

* POWER-UP STATE
* The DC point is taken with CLK high and the masters closed, so the enable
* flops start cleared and Q starts at all ones.
.ic v(xdut.xrac.m)=0 v(xdut.xrac.s)={vdd} v(xdut.xrce.m)=0 v(xdut.xrce.s)={vdd}
.ic v(xdut.xrwe.m)=0 v(xdut.xrwe.s)={vdd}
.ic v(xdut.xq0.xf.m)={vdd} v(xdut.xq0.xf.s)=0
.ic v(xdut.xq1.xf.m)={vdd} v(xdut.xq1.xf.s)=0
.ic v(xdut.xq2.xf.m)={vdd} v(xdut.xq2.xf.s)=0
.ic v(xdut.xq3.xf.m)={vdd} v(xdut.xq3.xf.s)=0
.ic v(xdut.xq4.xf.m)={vdd} v(xdut.xq4.xf.s)=0
.ic v(xdut.xq5.xf.m)={vdd} v(xdut.xq5.xf.s)=0
.ic v(xdut.xq6.xf.m)={vdd} v(xdut.xq6.xf.s)=0
.ic v(xdut.xq7.xf.m)={vdd} v(xdut.xq7.xf.s)=0
.ic v(xdut.xq8.xf.m)={vdd} v(xdut.xq8.xf.s)=0
.ic v(xdut.xq9.xf.m)={vdd} v(xdut.xq9.xf.s)=0
.ic v(xdut.xq10.xf.m)={vdd} v(xdut.xq10.xf.s)=0
.ic v(xdut.xq11.xf.m)={vdd} v(xdut.xq11.xf.s)=0
.ic v(xdut.xq12.xf.m)={vdd} v(xdut.xq12.xf.s)=0
.ic v(xdut.xq13.xf.m)={vdd} v(xdut.xq13.xf.s)=0
.ic v(xdut.xq14.xf.m)={vdd} v(xdut.xq14.xf.s)=0
.ic v(xdut.xq15.xf.m)={vdd} v(xdut.xq15.xf.s)=0

.option method=gear klu
.save v(clk) v(wlen) v(pre_n) v(wboost) v(wstart) v(weq) v(ceq) v(aq0) v(aq1) v(aq2) v(aq3)
.save v(d0q) v(d1q) v(d2q) v(d3q) v(d4q) v(d5q) v(d6q) v(d7q) v(d8q) v(d9q) v(d10q) v(d11q) v(d12q) v(d13q) v(d14q) v(d15q)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.tran 1n 1660n

* PHASE TIMING, WRITE CYCLE AT 600 NS
.meas tran tcw trig v(clk) val={vdd/2} fall=1 td=650n targ v(wlen) val={vdd/2} rise=1 td=650n
.meas tran tpw trig v(pre_n) val={vdd/2} rise=1 td=650n targ v(wlen) val={vdd/2} rise=1 td=650n
.meas tran tpw_edge trig v(pre_n) val={0.9*vdd} rise=1 td=650n targ v(wlen) val={0.1*vdd} rise=1 td=650n
.meas tran twb trig v(wlen) val={vdd/2} rise=1 td=650n targ v(wboost) val={vdd/2} rise=1 td=650n
.meas tran tbs trig v(wboost) val={vdd/2} rise=1 td=650n targ v(wstart) val={vdd/2} rise=1 td=650n
.meas tran tcq trig v(clk) val={vdd/2} rise=1 td=550n targ v(aq0) val={vdd/2} fall=1 td=550n
.meas tran tce trig v(clk) val={vdd/2} rise=1 td=550n targ v(weq) val={vdd/2} rise=1 td=550n

* PHASE TIMING, END OF THE READ AT 1000 NS
.meas tran tcl trig v(clk) val={vdd/2} rise=1 td=950n targ v(wlen) val={vdd/2} fall=1 td=950n
.meas tran twp trig v(wlen) val={vdd/2} fall=1 td=950n targ v(pre_n) val={vdd/2} fall=1 td=950n
.meas tran tcp trig v(clk) val={vdd/2} rise=1 td=950n targ v(pre_n) val={vdd/2} fall=1 td=950n
.meas tran tcr trig v(clk) val={vdd/2} fall=1 td=850n targ v(wlen) val={vdd/2} rise=1 td=850n

.meas tran t_clkfall_wlen_ns param='tcw*1e9'
.meas tran t_clkfall_wlen_read_ns param='tcr*1e9'
.meas tran t_pre_wlen_ns param='tpw*1e9'
.meas tran t_pre90_wlen10_ns param='tpw_edge*1e9'
.meas tran t_wlen_wboost_ns param='twb*1e9'
.meas tran t_wboost_wstart_ns param='tbs*1e9'
.meas tran t_clkrise_aq_ns param='tcq*1e9'
.meas tran t_clkrise_weq_ns param='tce*1e9'
.meas tran t_clkrise_wlen_ns param='tcl*1e9'
.meas tran t_wlen_pre_ns param='twp*1e9'
.meas tran t_clkrise_pre_ns param='tcp*1e9'

.csparam vh={vdd/2}
.control
set num_threads=1
run
linearize
let hold_errors = 0
let wake_errors = 0
let q_errors = 0
let ce_errors = 0

* wake cycle and the standby before it
foreach n wlen pre_n wboost wstart weq
  let m = vecmax(v($n)[100,600])
  let wake_errors = wake_errors + (m gt vh)
end

* registers through the zero-hold read and the write that follows
foreach n aq0 aq2 d0q d2q d4q d6q d8q d10q d12q d14q
  let hold_errors = hold_errors + (v($n)[1095] lt vh) + (v($n)[1190] lt vh)
  let hold_errors = hold_errors + (v($n)[1295] gt vh) + (v($n)[1390] gt vh)
end
foreach n aq1 aq3 d1q d3q d5q d7q d9q d11q d13q d15q
  let hold_errors = hold_errors + (v($n)[1095] gt vh) + (v($n)[1190] gt vh)
  let hold_errors = hold_errors + (v($n)[1295] lt vh) + (v($n)[1390] lt vh)
end
let hold_errors = hold_errors + (v(weq)[1095] gt vh) + (v(weq)[1190] gt vh)
let hold_errors = hold_errors + (v(weq)[1295] lt vh) + (v(weq)[1390] lt vh)

* CE dropped at the 1200 ns rise: the write still runs, then standby
let ce_errors = (v(ceq)[1390] lt vh) + (vecmax(v(wboost)[1300,1400]) lt vh)
foreach n wlen pre_n wboost wstart weq ceq
  let ce_errors = ce_errors + (vecmax(v($n)[1480,1650]) gt vh)
end

* Q after each rise: wake, write, read, read, write, standby
foreach n q0 q2 q4 q6 q8 q10 q12 q14
  let q_errors = q_errors + (v($n)[650] lt vh) + (v($n)[850] lt vh) + (v($n)[1050] gt vh)
  let q_errors = q_errors + (v($n)[1250] lt vh) + (v($n)[1450] lt vh) + (v($n)[1650] lt vh)
end
foreach n q1 q3 q5 q7 q9 q11 q13 q15
  let q_errors = q_errors + (v($n)[650] lt vh) + (v($n)[850] lt vh) + (v($n)[1050] lt vh)
  let q_errors = q_errors + (v($n)[1250] gt vh) + (v($n)[1450] gt vh) + (v($n)[1650] gt vh)
end

print hold_errors wake_errors ce_errors q_errors
quit
.endc
.end
