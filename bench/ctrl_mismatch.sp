ctrl under mismatch: wake, read, read, write, read, with every Q, register and access signal judged in each cycle

* SUPPLY AND CLOCK
* CLK is high for the DC point, falls at 1 ns and rises at 100, 300 ... 1100 ns.
VDD VDD 0 {vdd}
VCLK CLKS 0 pwl(0 {vdd} 0.5n {vdd} 1.5n 0 99.5n 0 100.5n {vdd} 199.5n {vdd} 200.5n 0 299.5n 0 300.5n {vdd} 399.5n {vdd} 400.5n 0 499.5n 0 500.5n {vdd} 599.5n {vdd} 600.5n 0 699.5n 0 700.5n {vdd} 799.5n {vdd} 800.5n 0 899.5n 0 900.5n {vdd} 999.5n {vdd} 1000.5n 0 1099.5n 0 1100.5n {vdd} 1199.5n {vdd} 1200.5n 0)
RCLK CLKS CLK 100

* PINS
* CE is high from the start, so the rise at 100 ns is the wake cycle. The other
* pins move 5 ns after each rise. WE is taken high at the rise at 700 ns only,
* and the address and data bits flip at every rise.
VCE CES 0 {vdd}
VWE WES 0 pwl(0 0 505n 0 506n {vdd} 705n {vdd} 706n 0)
VEV EVS 0 pwl(0 0 105n 0 106n {vdd} 305n {vdd} 306n 0 505n 0 506n {vdd} 705n {vdd} 706n 0 905n 0 906n {vdd} 1105n {vdd} 1106n 0)
VOD ODS 0 pwl(0 {vdd} 105n {vdd} 106n 0 305n 0 306n {vdd} 505n {vdd} 506n 0 705n 0 706n {vdd} 905n {vdd} 906n 0 1105n 0 1106n {vdd})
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
* The reads that end at 500 and 1100 ns return SO high on every bit, 12 ns
* before the rise (the register setup of the read budget), and the read that
* ends at 700 ns returns SO low. As in the column, SO is held until PRE_N falls
* and is low while it is low.
VSO SOS 0 pwl(0 0 486n 0 488n {vdd} 600n {vdd} 602n 0 1086n 0 1088n {vdd})
BSO SOG 0 v=v(sos)*0.5*(1+tanh((v(pre_n)-{vdd/2})/0.02))
RS0 SOG SO0 10k
RS1 SOG SO1 10k
RS2 SOG SO2 10k
RS3 SOG SO3 10k
RS4 SOG SO4 10k
RS5 SOG SO5 10k
RS6 SOG SO6 10k
RS7 SOG SO7 10k
RS8 SOG SO8 10k
RS9 SOG SO9 10k
RS10 SOG SO10 10k
RS11 SOG SO11 10k
RS12 SOG SO12 10k
RS13 SOG SO13 10k
RS14 SOG SO14 10k
RS15 SOG SO15 10k

* BLOCK
XDUT CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 SO8 SO9 SO10 SO11 SO12 SO13 SO14 SO15
+ AQ0 AQ1 AQ2 AQ3 WEQ D0Q D1Q D2Q D3Q D4Q D5Q D6Q D7Q D8Q D9Q D10Q D11Q D12Q D13Q D14Q D15Q
+ CEQ PRE_N WLEN WBOOST WSTART Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD 0 ctrl

* LOADS
* As in ctrl_timing, from the top level's wiring
CWLEN WLEN 0 300f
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
* The enable flops start cleared, as after a rise that took CE low, and Q
* starts at all ones. Every other stored node and the driver supply VDDW,
* which floats while ACT is low, is set too: without them the operating point
* of a mismatch sample at fs needs source stepping and takes four times the
* transient.
.ic v(xdut.xrac.m)=0 v(xdut.xrac.s)={vdd} v(xdut.xrce.m)=0 v(xdut.xrce.s)={vdd}
.ic v(xdut.xrwe.m)=0 v(xdut.xrwe.s)={vdd} v(xdut.enr)=0 v(xdut.rdr)=0 v(xdut.vddw)={vdd}
.ic v(xdut.xra0.m)=0 v(xdut.xra1.m)=0 v(xdut.xra2.m)=0 v(xdut.xra3.m)=0
.ic v(xdut.xrd0.m)=0 v(xdut.xrd1.m)=0 v(xdut.xrd2.m)=0 v(xdut.xrd3.m)=0
.ic v(xdut.xrd4.m)=0 v(xdut.xrd5.m)=0 v(xdut.xrd6.m)=0 v(xdut.xrd7.m)=0
.ic v(xdut.xrd8.m)=0 v(xdut.xrd9.m)=0 v(xdut.xrd10.m)=0 v(xdut.xrd11.m)=0
.ic v(xdut.xrd12.m)=0 v(xdut.xrd13.m)=0 v(xdut.xrd14.m)=0 v(xdut.xrd15.m)=0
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
.save v(clk) v(wlen) v(pre_n) v(wboost) v(wstart) v(weq) v(ceq) v(xdut.act) v(aq0) v(aq1) v(aq2) v(aq3)
.save v(d0q) v(d1q) v(d2q) v(d3q) v(d4q) v(d5q) v(d6q) v(d7q) v(d8q) v(d9q) v(d10q) v(d11q) v(d12q) v(d13q) v(d14q) v(d15q)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.tran 0.1n 1202n 0 2n

.csparam vh={vdd/2}
.control
set num_threads=1
run
linearize

* Each vector index is 0.1 ns. Rises at 100 + 200 k ns, falls 100 ns later.
let wake_errors = 0
let access_errors = 0
let register_errors = 0
let q_errors = 0

* WAKE CYCLE
foreach n wlen wboost wstart weq
  let wake_errors = wake_errors + (vecmax(v($n)[1020,2980]) gt vh)
end
let wake_errors = wake_errors + (vecmin(v(pre_n)[1020,2980]) lt vh) + (v(xdut.act)[2980] gt vh)

* ACCESSES
* In the low phases after the rises at 300, 500, 700 and 900 ns: ACT and PRE_N
* high, WLEN up from 20 ns after the fall to the rise, and the write state only
* after 700 ns. Then WLEN back down and PRE_N low in the next high phase, of
* which the latest fall is printed.
let pre_late_ns = 0
foreach rise 3000 5000 7000 9000
  let fall = $rise + 1000
  let next = $rise + 2000
  let late = 100 * mean(v(pre_n)[next,next + 999] gt vh)
  let pre_late_ns = pre_late_ns + (late - pre_late_ns) * (late gt pre_late_ns)
  let access_errors = access_errors + (v(xdut.act)[fall] lt vh) + (v(pre_n)[next - 10] lt vh)
  let access_errors = access_errors + (v(wlen)[fall + 200] lt vh) + (v(wlen)[next - 10] lt vh)
  let access_errors = access_errors + (v(wlen)[next + 300] gt vh) + (vecmin(v(pre_n)[next,next + 980]) gt vh)
  let write = ($rise eq 7000)
  let access_errors = access_errors + ((v(weq)[next - 10] gt vh) ne write)
  let access_errors = access_errors + ((vecmax(v(wboost)[fall,next]) gt vh) ne write)
  let access_errors = access_errors + ((vecmax(v(wstart)[fall,next]) gt vh) ne write)
end

* REGISTERS
* At the fall after each enabled rise, the even address and data bits hold
* the level that EV had at that rise and the odd bits its inverse.
let level = 1
foreach fall 3990 5990 7990 9990 11990
  foreach n aq0 aq2 d0q d2q d4q d6q d8q d10q d12q d14q
    let register_errors = register_errors + ((v($n)[$fall] gt vh) ne level)
  end
  foreach n aq1 aq3 d1q d3q d5q d7q d9q d11q d13q d15q
    let register_errors = register_errors + ((v($n)[$fall] gt vh) eq level)
  end
  let level = 1 - level
end

* OUTPUT REGISTER
* Q at the fall after the rises that end the reads, and after the write,
* which holds it: 0, 1, 1, 0. The late figure is the longest time from a
* rise to a Q that flips, 100 ns where it never does.
let q_late_ns = 0
foreach n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
  let q_errors = q_errors + (v($n)[5990] gt vh) + (v($n)[7990] lt vh) + (v($n)[9990] lt vh) + (v($n)[11990] gt vh)
  let late = 100 * mean(v($n)[5000,5999] gt vh)
  let q_late_ns = q_late_ns + (late - q_late_ns) * (late gt q_late_ns)
  let late = 100 * mean(v($n)[7000,7999] lt vh)
  let q_late_ns = q_late_ns + (late - q_late_ns) * (late gt q_late_ns)
  let late = 100 * mean(v($n)[11000,11999] gt vh)
  let q_late_ns = q_late_ns + (late - q_late_ns) * (late gt q_late_ns)
end

let ctrl_errors = wake_errors + access_errors + register_errors + q_errors
print wake_errors access_errors register_errors q_errors ctrl_errors q_late_ns pre_late_ns
quit
.endc
.end
