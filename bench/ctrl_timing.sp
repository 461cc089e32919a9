ctrl timing: wake, write, read, setup and zero-hold cases, SO lead sweep, CE dropped after a write rise, pair charge, standby

* SUPPLY AND CLOCK
VDD VDD 0 {vdd}
VCLK CLKS 0 pulse({vdd} 0 99n 2n 2n 98n 200n)
RCLK CLKS CLK 1k

* PINS
* Rises at 200, 400 ... 1600 ns. CE wakes the macro at 400 ns with WE high.
* The inputs of the read at 800 ns change 40 ns before that rise, those of
* the reads and writes at 1000 and 1200 ns exactly at the CLK crossing, and
* CE falls exactly at the 1200 ns crossing.
VCE CES 0 pwl(0 0 299n 0 301n {vdd} 1199n {vdd} 1201n 0)
VWE WES 0 pwl(0 0 299n 0 301n {vdd} 759n {vdd} 761n 0 999n 0 1001n {vdd} 1199n {vdd} 1201n 0)
VEV EVS 0 pwl(0 0 299n 0 301n {vdd} 759n {vdd} 761n 0 899n 0 901n {vdd} 999n {vdd} 1001n 0 1199n 0 1201n {vdd})
VOD ODS 0 pwl(0 0 759n 0 761n {vdd} 899n {vdd} 901n 0 999n 0 1001n {vdd} 1199n {vdd} 1201n 0)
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
* SO is forced low as soon as PRE_N falls, which is the shortest hold a
* column can give. For the read that ends at 1200 ns, bit k changes
* 16 - 3k ns before the rise (16 to -29 ns): even bits fall and odd bits rise.
VS0 SOS0 0 pwl(0 0 529n 0 531n {vdd} 1183n {vdd} 1185n 0 1329n 0 1331n {vdd})
VS1 SOS1 0 pwl(0 0 529n 0 531n {vdd} 729n {vdd} 731n 0 1186n 0 1188n {vdd})
VS2 SOS2 0 pwl(0 0 529n 0 531n {vdd} 1189n {vdd} 1191n 0 1329n 0 1331n {vdd})
VS3 SOS3 0 pwl(0 0 529n 0 531n {vdd} 729n {vdd} 731n 0 1192n 0 1194n {vdd})
VS4 SOS4 0 pwl(0 0 529n 0 531n {vdd} 1195n {vdd} 1197n 0 1329n 0 1331n {vdd})
VS5 SOS5 0 pwl(0 0 529n 0 531n {vdd} 729n {vdd} 731n 0 1198n 0 1200n {vdd})
VS6 SOS6 0 pwl(0 0 529n 0 531n {vdd} 1201n {vdd} 1203n 0 1329n 0 1331n {vdd})
VS7 SOS7 0 pwl(0 0 529n 0 531n {vdd} 729n {vdd} 731n 0 1204n 0 1206n {vdd})
VS8 SOS8 0 pwl(0 0 529n 0 531n {vdd} 1207n {vdd} 1209n 0 1329n 0 1331n {vdd})
VS9 SOS9 0 pwl(0 0 529n 0 531n {vdd} 729n {vdd} 731n 0 1210n 0 1212n {vdd})
VS10 SOS10 0 pwl(0 0 529n 0 531n {vdd} 1213n {vdd} 1215n 0 1329n 0 1331n {vdd})
VS11 SOS11 0 pwl(0 0 529n 0 531n {vdd} 729n {vdd} 731n 0 1216n 0 1218n {vdd})
VS12 SOS12 0 pwl(0 0 529n 0 531n {vdd} 1219n {vdd} 1221n 0 1329n 0 1331n {vdd})
VS13 SOS13 0 pwl(0 0 529n 0 531n {vdd} 729n {vdd} 731n 0 1222n 0 1224n {vdd})
VS14 SOS14 0 pwl(0 0 529n 0 531n {vdd} 1225n {vdd} 1227n 0 1329n 0 1331n {vdd})
VS15 SOS15 0 pwl(0 0 529n 0 531n {vdd} 729n {vdd} 731n 0 1228n 0 1230n {vdd})
BS0 SOG0 0 v=v(sos0)*0.5*(1+tanh((v(pre_n)-{vdd/2})/0.02))
BS1 SOG1 0 v=v(sos1)*0.5*(1+tanh((v(pre_n)-{vdd/2})/0.02))
BS2 SOG2 0 v=v(sos2)*0.5*(1+tanh((v(pre_n)-{vdd/2})/0.02))
BS3 SOG3 0 v=v(sos3)*0.5*(1+tanh((v(pre_n)-{vdd/2})/0.02))
BS4 SOG4 0 v=v(sos4)*0.5*(1+tanh((v(pre_n)-{vdd/2})/0.02))
BS5 SOG5 0 v=v(sos5)*0.5*(1+tanh((v(pre_n)-{vdd/2})/0.02))
BS6 SOG6 0 v=v(sos6)*0.5*(1+tanh((v(pre_n)-{vdd/2})/0.02))
BS7 SOG7 0 v=v(sos7)*0.5*(1+tanh((v(pre_n)-{vdd/2})/0.02))
BS8 SOG8 0 v=v(sos8)*0.5*(1+tanh((v(pre_n)-{vdd/2})/0.02))
BS9 SOG9 0 v=v(sos9)*0.5*(1+tanh((v(pre_n)-{vdd/2})/0.02))
BS10 SOG10 0 v=v(sos10)*0.5*(1+tanh((v(pre_n)-{vdd/2})/0.02))
BS11 SOG11 0 v=v(sos11)*0.5*(1+tanh((v(pre_n)-{vdd/2})/0.02))
BS12 SOG12 0 v=v(sos12)*0.5*(1+tanh((v(pre_n)-{vdd/2})/0.02))
BS13 SOG13 0 v=v(sos13)*0.5*(1+tanh((v(pre_n)-{vdd/2})/0.02))
BS14 SOG14 0 v=v(sos14)*0.5*(1+tanh((v(pre_n)-{vdd/2})/0.02))
BS15 SOG15 0 v=v(sos15)*0.5*(1+tanh((v(pre_n)-{vdd/2})/0.02))
RS0 SOG0 SO0 10k
RS1 SOG1 SO1 10k
RS2 SOG2 SO2 10k
RS3 SOG3 SO3 10k
RS4 SOG4 SO4 10k
RS5 SOG5 SO5 10k
RS6 SOG6 SO6 10k
RS7 SOG7 SO7 10k
RS8 SOG8 SO8 10k
RS9 SOG9 SO9 10k
RS10 SOG10 SO10 10k
RS11 SOG11 SO11 10k
RS12 SOG12 SO12 10k
RS13 SOG13 SO13 10k
RS14 SOG14 SO14 10k
RS15 SOG15 SO15 10k

* BLOCK
XDUT CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 SO8 SO9 SO10 SO11 SO12 SO13 SO14 SO15
+ AQ0 AQ1 AQ2 AQ3 WEQ D0Q D1Q D2Q D3Q D4Q D5Q D6Q D7Q D8Q D9Q D10Q D11Q D12Q D13Q D14Q D15Q
+ CEQ PRE_N WLEN WBOOST WSTART Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD 0 ctrl

* LOADS
* WLEN reaches 16 decoder select gates, two gates in each of 16 write drivers and the delay line
CWLEN WLEN 0 300f
* PRE_N reaches 16 columns, 8.5 fF each in the extraction (precharge gates and
* the SO reset's inverter), and 14 fF of wire
CPRE PRE_N 0 150f
CWEQ WEQ 0 210f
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
.ic v(xdut.xq0.x)={vdd} v(xdut.xq0.xb)=0
.ic v(xdut.xq1.x)={vdd} v(xdut.xq1.xb)=0
.ic v(xdut.xq2.x)={vdd} v(xdut.xq2.xb)=0
.ic v(xdut.xq3.x)={vdd} v(xdut.xq3.xb)=0
.ic v(xdut.xq4.x)={vdd} v(xdut.xq4.xb)=0
.ic v(xdut.xq5.x)={vdd} v(xdut.xq5.xb)=0
.ic v(xdut.xq6.x)={vdd} v(xdut.xq6.xb)=0
.ic v(xdut.xq7.x)={vdd} v(xdut.xq7.xb)=0
.ic v(xdut.xq8.x)={vdd} v(xdut.xq8.xb)=0
.ic v(xdut.xq9.x)={vdd} v(xdut.xq9.xb)=0
.ic v(xdut.xq10.x)={vdd} v(xdut.xq10.xb)=0
.ic v(xdut.xq11.x)={vdd} v(xdut.xq11.xb)=0
.ic v(xdut.xq12.x)={vdd} v(xdut.xq12.xb)=0
.ic v(xdut.xq13.x)={vdd} v(xdut.xq13.xb)=0
.ic v(xdut.xq14.x)={vdd} v(xdut.xq14.xb)=0
.ic v(xdut.xq15.x)={vdd} v(xdut.xq15.xb)=0

.option method=gear klu
.save i(VDD) i(VCLK) v(clk) v(wlen) v(pre_n) v(wboost) v(wstart) v(weq) v(ceq) v(aq0) v(aq1) v(aq2) v(aq3)
.save v(d0q) v(d1q) v(d2q) v(d3q) v(d4q) v(d5q) v(d6q) v(d7q) v(d8q) v(d9q) v(d10q) v(d11q) v(d12q) v(d13q) v(d14q) v(d15q)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.tran 1n 1820n

* WRITE CYCLE FROM 600 NS
.meas tran tcw trig v(clk) val={vdd/2} fall=1 td=650n targ v(wlen) val={vdd/2} rise=1 td=650n
.meas tran tpw trig v(pre_n) val={vdd/2} rise=1 td=650n targ v(wlen) val={vdd/2} rise=1 td=650n
.meas tran tpw_edge trig v(pre_n) val={0.9*vdd} rise=1 td=650n targ v(wlen) val={0.1*vdd} rise=1 td=650n
.meas tran twb trig v(wlen) val={vdd/2} rise=1 td=650n targ v(wboost) val={vdd/2} rise=1 td=650n
.meas tran tws trig v(wlen) val={vdd/2} rise=1 td=650n targ v(wstart) val={vdd/2} rise=1 td=650n
.meas tran tce trig v(clk) val={vdd/2} rise=1 td=550n targ v(weq) val={vdd/2} rise=1 td=550n
.meas tran tclw trig v(clk) val={vdd/2} rise=1 td=750n targ v(wlen) val={vdd/2} fall=1 td=750n
.meas tran twpw trig v(wlen) val={vdd/2} fall=1 td=750n targ v(pre_n) val={vdd/2} fall=1 td=750n
.meas tran twsf trig v(wlen) val={vdd/2} fall=1 td=750n targ v(wstart) val={vdd/2} fall=1 td=750n

* READ CYCLE FROM 800 NS
.meas tran tcq trig v(clk) val={vdd/2} rise=1 td=750n targ v(aq0) val={vdd/2} fall=1 td=750n
.meas tran tcr trig v(clk) val={vdd/2} fall=1 td=850n targ v(wlen) val={vdd/2} rise=1 td=850n
.meas tran tpr_edge trig v(pre_n) val={0.9*vdd} rise=1 td=850n targ v(wlen) val={0.1*vdd} rise=1 td=850n
.meas tran tcl trig v(clk) val={vdd/2} rise=1 td=950n targ v(wlen) val={vdd/2} fall=1 td=950n
.meas tran twp trig v(wlen) val={vdd/2} fall=1 td=950n targ v(pre_n) val={vdd/2} fall=1 td=950n
.meas tran tcp trig v(clk) val={vdd/2} rise=1 td=950n targ v(pre_n) val={vdd/2} fall=1 td=950n

* CHARGE AND STANDBY
* The pair runs from the write rise at 600 ns to the rise that ends the read.
* The CLK pin charge is what the clock source delivers at one rise.
.meas tran qpair integ i(VDD) from=600n to=1000n
.meas tran qclk integ i(VCLK) from=795n to=830n
.meas tran istb avg i(VDD) from=1610n to=1810n

.meas tran t_clkfall_wlen_ns param='tcw*1e9'
.meas tran t_clkfall_wlen_read_ns param='tcr*1e9'
.meas tran clk_to_wlen_ns param='max(tcw,tcr)*1e9'
.meas tran t_pre_wlen_ns param='tpw*1e9'
.meas tran t_pre90_wlen10_ns param='min(tpw_edge,tpr_edge)*1e9'
.meas tran t_wlen_wboost_ns param='twb*1e9'
.meas tran t_wlen_wstart_ns param='tws*1e9'
.meas tran t_wlen_wstart_fall_ns param='twsf*1e9'
.meas tran t_clkrise_aq_ns param='tcq*1e9'
.meas tran t_clkrise_weq_ns param='tce*1e9'
.meas tran t_clkrise_wlen_ns param='max(tcl,tclw)*1e9'
.meas tran t_wlen_pre_ns param='min(twp,twpw)*1e9'
.meas tran t_clkrise_pre_ns param='tcp*1e9'
.meas tran standby_ua param='-istb*1e6'
.meas tran q_pair_pc param='-qpair*1e12'
.meas tran clk_pin_fc param='-qclk*1e15'

.csparam vh={vdd/2}
.control
set num_threads=1
run
linearize
let setup_errors = 0
let hold_errors = 0
let wake_errors = 0
let read_errors = 0
let ce_errors = 0
let q_errors = 0

* power-up and wake cycle
foreach n wlen wboost wstart weq
  let wake_errors = wake_errors + (vecmax(v($n)[10,600]) gt vh)
end
let wake_errors = wake_errors + (vecmin(v(pre_n)[110,600]) lt vh)

* registers after the write rise at 600 ns and the setup case at 800 ns
foreach n aq0 aq2 d0q d2q d4q d6q d8q d10q d12q d14q
  let setup_errors = setup_errors + (v($n)[695] lt vh) + (v($n)[790] lt vh)
  let setup_errors = setup_errors + (v($n)[895] gt vh) + (v($n)[990] gt vh)
end
foreach n aq1 aq3 d1q d3q d5q d7q d9q d11q d13q d15q
  let setup_errors = setup_errors + (v($n)[695] gt vh) + (v($n)[790] gt vh)
  let setup_errors = setup_errors + (v($n)[895] lt vh) + (v($n)[990] lt vh)
end
let setup_errors = setup_errors + (v(weq)[695] lt vh) + (v(weq)[790] lt vh)
let setup_errors = setup_errors + (v(weq)[895] gt vh) + (v(weq)[990] gt vh)

* registers after the zero-hold rises at 1000 and 1200 ns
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

* no write state in the access phases of the reads
foreach n wboost wstart
  let read_errors = read_errors + (vecmax(v($n)[900,1200]) gt vh)
end
let read_errors = read_errors + (vecmax(v(weq)[900,1190]) gt vh)

* CE dropped at the 1200 ns rise: the write still runs, then standby
let ce_errors = (v(ceq)[1390] lt vh) + (vecmax(v(wboost)[1300,1400]) lt vh) + (vecmax(v(wstart)[1300,1400]) lt vh)
foreach n wlen wboost wstart weq ceq
  let ce_errors = ce_errors + (vecmax(v($n)[1480,1650]) gt vh)
end
let ce_errors = ce_errors + (vecmin(v(pre_n)[1510,1650]) lt vh)

* Q after each rise: wake, write, read, read, write, standby. After the
* swept read only the bits with 10 ns of lead or more are checked here.
foreach n q0 q2 q4 q6 q8 q10 q12 q14
  let q_errors = q_errors + (v($n)[550] lt vh) + (v($n)[750] lt vh) + (v($n)[950] lt vh) + (v($n)[1150] gt vh)
end
foreach n q1 q3 q5 q7 q9 q11 q13 q15
  let q_errors = q_errors + (v($n)[550] lt vh) + (v($n)[750] lt vh) + (v($n)[950] lt vh) + (v($n)[1150] lt vh)
end
foreach n q0 q2
  let q_errors = q_errors + (v($n)[1350] lt vh) + (v($n)[1550] lt vh) + (v($n)[1650] lt vh)
end
foreach n q1
  let q_errors = q_errors + (v($n)[1350] gt vh) + (v($n)[1550] gt vh) + (v($n)[1650] gt vh)
end

* Q holds the last read while SO moves, up to the rise that ends the next read
let q_hold_errors = 0
foreach n q0 q2 q4 q6 q8 q10 q12 q14
  let q_hold_errors = q_hold_errors + (vecmax(v($n)[1080,1200]) gt vh)
end
foreach n q1 q3 q5 q7 q9 q11 q13 q15
  let q_hold_errors = q_hold_errors + (vecmin(v($n)[1080,1200]) lt vh)
end

* SO setup: the smallest lead down to which every bit was taken
let taken = 1
let passed = 0
let odd = 0
foreach n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
  if odd
    let taken = taken * (v($n)[1350] lt vh)
  else
    let taken = taken * (v($n)[1350] gt vh)
  end
  let passed = passed + taken
  let odd = 1 - odd
end
let so_setup_ns = 19 - 3 * passed

print setup_errors hold_errors wake_errors read_errors ce_errors q_errors q_hold_errors so_setup_ns
quit
.endc
.end
