whole macro in standby after writes of 0x0000 and 0xFFFF, typed out by tools/gen_macro.py

* SUPPLY
* one source for each block, all at the same voltage
VVDDCOL VDDCOL 0 {vdd}
VVDDROW VDDROW 0 {vdd}
VVDDWD VDDWD 0 {vdd}
VVDDDL VDDDL 0 {vdd}
VVDDCT VDDCT 0 {vdd}

* MACRO
XRAM CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 PW0 PW1 PW2 AS0 AS1 VDDCOL VDDROW VDDWD VDDDL VDDCT 0 ram16x16_core

* CLOCK AND INPUTS
* 1 kOhm sources with 2 ns edges
VCLK CLK_SRC 0 pwl(0.000n {1*vdd} 100.000n {1*vdd} 102.000n {0*vdd} 200.000n {0*vdd} 202.000n {1*vdd} 300.000n {1*vdd} 302.000n {0*vdd} 400.000n {0*vdd} 402.000n {1*vdd} 500.000n {1*vdd} 502.000n {0*vdd} 600.000n {0*vdd} 602.000n {1*vdd} 700.000n {1*vdd} 702.000n {0*vdd} 800.000n {0*vdd} 802.000n {1*vdd} 900.000n {1*vdd} 902.000n {0*vdd} 1000.000n {0*vdd} 1002.000n {1*vdd} 1100.000n {1*vdd} 1102.000n {0*vdd} 1200.000n {0*vdd} 1202.000n {1*vdd} 1300.000n {1*vdd} 1302.000n {0*vdd} 1400.000n {0*vdd} 1402.000n {1*vdd} 1500.000n {1*vdd} 1502.000n {0*vdd} 1600.000n {0*vdd} 1602.000n {1*vdd} 1700.000n {1*vdd} 1702.000n {0*vdd} 1800.000n {0*vdd} 1802.000n {1*vdd} 1900.000n {1*vdd} 1902.000n {0*vdd} 2000.000n {0*vdd} 2002.000n {1*vdd} 2100.000n {1*vdd} 2102.000n {0*vdd} 2200.000n {0*vdd} 2202.000n {1*vdd} 2300.000n {1*vdd} 2302.000n {0*vdd} 2400.000n {0*vdd} 2402.000n {1*vdd} 2500.000n {1*vdd} 2502.000n {0*vdd} 2600.000n {0*vdd} 2602.000n {1*vdd} 2700.000n {1*vdd} 2702.000n {0*vdd} 2800.000n {0*vdd} 2802.000n {1*vdd} 2900.000n {1*vdd} 2902.000n {0*vdd} 3000.000n {0*vdd} 3002.000n {1*vdd} 3100.000n {1*vdd} 3102.000n {0*vdd} 3200.000n {0*vdd} 3202.000n {1*vdd})
RCLK CLK_SRC CLK 1k
VCE CE_SRC 0 pwl(0.000n {0*vdd} 205.000n {0*vdd} 207.000n {1*vdd} 1005.000n {1*vdd} 1007.000n {0*vdd} 2205.000n {0*vdd} 2207.000n {1*vdd})
RCE CE_SRC CE 1k
VWE WE_SRC 0 pwl(0.000n {0*vdd} 500.000n {0*vdd} 502.000n {1*vdd} 700.000n {1*vdd} 702.000n {0*vdd} 900.000n {0*vdd} 902.000n {1*vdd} 1100.000n {1*vdd} 1102.000n {0*vdd})
RWE WE_SRC WE 1k
VA0 A0_SRC 0 pwl(0.000n {0*vdd} 900.000n {0*vdd} 902.000n {1*vdd} 1100.000n {1*vdd} 1102.000n {0*vdd} 2500.000n {0*vdd} 2502.000n {1*vdd} 2700.000n {1*vdd} 2702.000n {0*vdd})
RA0 A0_SRC A0 1k
VA1 A1_SRC 0 pwl(0.000n {0*vdd} 500.000n {0*vdd} 502.000n {1*vdd} 900.000n {1*vdd} 902.000n {0*vdd} 2700.000n {0*vdd} 2702.000n {1*vdd} 2900.000n {1*vdd} 2902.000n {0*vdd})
RA1 A1_SRC A1 1k
VA2 A2_SRC 0 pwl(0.000n {0*vdd} 900.000n {0*vdd} 902.000n {1*vdd} 1100.000n {1*vdd} 1102.000n {0*vdd} 2500.000n {0*vdd} 2502.000n {1*vdd} 2700.000n {1*vdd} 2702.000n {0*vdd})
RA2 A2_SRC A2 1k
VA3 A3_SRC 0 pwl(0.000n {0*vdd} 500.000n {0*vdd} 502.000n {1*vdd} 900.000n {1*vdd} 902.000n {0*vdd} 2700.000n {0*vdd} 2702.000n {1*vdd} 2900.000n {1*vdd} 2902.000n {0*vdd})
RA3 A3_SRC A3 1k
VD0 D0_SRC 0 pwl(0.000n {0*vdd} 500.000n {0*vdd} 502.000n {1*vdd} 700.000n {1*vdd} 702.000n {0*vdd})
RD0 D0_SRC D0 1k
VD1 D1_SRC 0 pwl(0.000n {0*vdd} 500.000n {0*vdd} 502.000n {1*vdd} 700.000n {1*vdd} 702.000n {0*vdd})
RD1 D1_SRC D1 1k
VD2 D2_SRC 0 pwl(0.000n {0*vdd} 500.000n {0*vdd} 502.000n {1*vdd} 700.000n {1*vdd} 702.000n {0*vdd})
RD2 D2_SRC D2 1k
VD3 D3_SRC 0 pwl(0.000n {0*vdd} 500.000n {0*vdd} 502.000n {1*vdd} 700.000n {1*vdd} 702.000n {0*vdd})
RD3 D3_SRC D3 1k
VD4 D4_SRC 0 pwl(0.000n {0*vdd} 500.000n {0*vdd} 502.000n {1*vdd} 700.000n {1*vdd} 702.000n {0*vdd})
RD4 D4_SRC D4 1k
VD5 D5_SRC 0 pwl(0.000n {0*vdd} 500.000n {0*vdd} 502.000n {1*vdd} 700.000n {1*vdd} 702.000n {0*vdd})
RD5 D5_SRC D5 1k
VD6 D6_SRC 0 pwl(0.000n {0*vdd} 500.000n {0*vdd} 502.000n {1*vdd} 700.000n {1*vdd} 702.000n {0*vdd})
RD6 D6_SRC D6 1k
VD7 D7_SRC 0 pwl(0.000n {0*vdd} 500.000n {0*vdd} 502.000n {1*vdd} 700.000n {1*vdd} 702.000n {0*vdd})
RD7 D7_SRC D7 1k
VD8 D8_SRC 0 pwl(0.000n {0*vdd} 500.000n {0*vdd} 502.000n {1*vdd} 700.000n {1*vdd} 702.000n {0*vdd})
RD8 D8_SRC D8 1k
VD9 D9_SRC 0 pwl(0.000n {0*vdd} 500.000n {0*vdd} 502.000n {1*vdd} 700.000n {1*vdd} 702.000n {0*vdd})
RD9 D9_SRC D9 1k
VD10 D10_SRC 0 pwl(0.000n {0*vdd} 500.000n {0*vdd} 502.000n {1*vdd} 700.000n {1*vdd} 702.000n {0*vdd})
RD10 D10_SRC D10 1k
VD11 D11_SRC 0 pwl(0.000n {0*vdd} 500.000n {0*vdd} 502.000n {1*vdd} 700.000n {1*vdd} 702.000n {0*vdd})
RD11 D11_SRC D11 1k
VD12 D12_SRC 0 pwl(0.000n {0*vdd} 500.000n {0*vdd} 502.000n {1*vdd} 700.000n {1*vdd} 702.000n {0*vdd})
RD12 D12_SRC D12 1k
VD13 D13_SRC 0 pwl(0.000n {0*vdd} 500.000n {0*vdd} 502.000n {1*vdd} 700.000n {1*vdd} 702.000n {0*vdd})
RD13 D13_SRC D13 1k
VD14 D14_SRC 0 pwl(0.000n {0*vdd} 500.000n {0*vdd} 502.000n {1*vdd} 700.000n {1*vdd} 702.000n {0*vdd})
RD14 D14_SRC D14 1k
VD15 D15_SRC 0 pwl(0.000n {0*vdd} 500.000n {0*vdd} 502.000n {1*vdd} 700.000n {1*vdd} 702.000n {0*vdd})
RD15 D15_SRC D15 1k

* TRIM PINS
VPW0 PW0 0 {1*vdd}
VPW1 PW1 0 {1*vdd}
VPW2 PW2 0 {1*vdd}
VAS0 AS0 0 {1*vdd}
VAS1 AS1 0 {1*vdd}

* OUTPUT LOAD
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

.include spice/wires.spice
.include spice/rowdec.spice
.include spice/ram16x16.spice

* POWER-UP CONTENTS
.ic v(xram.xcol0.x0_q)=0 v(xram.xcol1.x0_q)=0 v(xram.xcol2.x0_q)=0 v(xram.xcol3.x0_q)=0 v(xram.xcol4.x0_q)={vdd} v(xram.xcol5.x0_q)={vdd} v(xram.xcol6.x0_q)={vdd} v(xram.xcol7.x0_q)={vdd} v(xram.xcol8.x0_q)=0 v(xram.xcol9.x0_q)=0 v(xram.xcol10.x0_q)=0 v(xram.xcol11.x0_q)=0 v(xram.xcol12.x0_q)={vdd} v(xram.xcol13.x0_q)={vdd} v(xram.xcol14.x0_q)={vdd} v(xram.xcol15.x0_q)={vdd}
.ic v(xram.xcol0.x1_q)={vdd} v(xram.xcol1.x1_q)={vdd} v(xram.xcol2.x1_q)={vdd} v(xram.xcol3.x1_q)={vdd} v(xram.xcol4.x1_q)=0 v(xram.xcol5.x1_q)=0 v(xram.xcol6.x1_q)=0 v(xram.xcol7.x1_q)=0 v(xram.xcol8.x1_q)={vdd} v(xram.xcol9.x1_q)={vdd} v(xram.xcol10.x1_q)={vdd} v(xram.xcol11.x1_q)={vdd} v(xram.xcol12.x1_q)=0 v(xram.xcol13.x1_q)=0 v(xram.xcol14.x1_q)=0 v(xram.xcol15.x1_q)=0
.ic v(xram.xcol0.x2_q)=0 v(xram.xcol1.x2_q)=0 v(xram.xcol2.x2_q)=0 v(xram.xcol3.x2_q)=0 v(xram.xcol4.x2_q)={vdd} v(xram.xcol5.x2_q)={vdd} v(xram.xcol6.x2_q)={vdd} v(xram.xcol7.x2_q)={vdd} v(xram.xcol8.x2_q)=0 v(xram.xcol9.x2_q)=0 v(xram.xcol10.x2_q)=0 v(xram.xcol11.x2_q)=0 v(xram.xcol12.x2_q)={vdd} v(xram.xcol13.x2_q)={vdd} v(xram.xcol14.x2_q)={vdd} v(xram.xcol15.x2_q)={vdd}
.ic v(xram.xcol0.x3_q)={vdd} v(xram.xcol1.x3_q)={vdd} v(xram.xcol2.x3_q)={vdd} v(xram.xcol3.x3_q)={vdd} v(xram.xcol4.x3_q)=0 v(xram.xcol5.x3_q)=0 v(xram.xcol6.x3_q)=0 v(xram.xcol7.x3_q)=0 v(xram.xcol8.x3_q)={vdd} v(xram.xcol9.x3_q)={vdd} v(xram.xcol10.x3_q)={vdd} v(xram.xcol11.x3_q)={vdd} v(xram.xcol12.x3_q)=0 v(xram.xcol13.x3_q)=0 v(xram.xcol14.x3_q)=0 v(xram.xcol15.x3_q)=0
.ic v(xram.xcol0.x4_q)=0 v(xram.xcol1.x4_q)=0 v(xram.xcol2.x4_q)=0 v(xram.xcol3.x4_q)=0 v(xram.xcol4.x4_q)={vdd} v(xram.xcol5.x4_q)={vdd} v(xram.xcol6.x4_q)={vdd} v(xram.xcol7.x4_q)={vdd} v(xram.xcol8.x4_q)=0 v(xram.xcol9.x4_q)=0 v(xram.xcol10.x4_q)=0 v(xram.xcol11.x4_q)=0 v(xram.xcol12.x4_q)={vdd} v(xram.xcol13.x4_q)={vdd} v(xram.xcol14.x4_q)={vdd} v(xram.xcol15.x4_q)={vdd}
.ic v(xram.xcol0.x5_q)={vdd} v(xram.xcol1.x5_q)={vdd} v(xram.xcol2.x5_q)={vdd} v(xram.xcol3.x5_q)={vdd} v(xram.xcol4.x5_q)=0 v(xram.xcol5.x5_q)=0 v(xram.xcol6.x5_q)=0 v(xram.xcol7.x5_q)=0 v(xram.xcol8.x5_q)={vdd} v(xram.xcol9.x5_q)={vdd} v(xram.xcol10.x5_q)={vdd} v(xram.xcol11.x5_q)={vdd} v(xram.xcol12.x5_q)=0 v(xram.xcol13.x5_q)=0 v(xram.xcol14.x5_q)=0 v(xram.xcol15.x5_q)=0
.ic v(xram.xcol0.x6_q)=0 v(xram.xcol1.x6_q)=0 v(xram.xcol2.x6_q)=0 v(xram.xcol3.x6_q)=0 v(xram.xcol4.x6_q)={vdd} v(xram.xcol5.x6_q)={vdd} v(xram.xcol6.x6_q)={vdd} v(xram.xcol7.x6_q)={vdd} v(xram.xcol8.x6_q)=0 v(xram.xcol9.x6_q)=0 v(xram.xcol10.x6_q)=0 v(xram.xcol11.x6_q)=0 v(xram.xcol12.x6_q)={vdd} v(xram.xcol13.x6_q)={vdd} v(xram.xcol14.x6_q)={vdd} v(xram.xcol15.x6_q)={vdd}
.ic v(xram.xcol0.x7_q)={vdd} v(xram.xcol1.x7_q)={vdd} v(xram.xcol2.x7_q)={vdd} v(xram.xcol3.x7_q)={vdd} v(xram.xcol4.x7_q)=0 v(xram.xcol5.x7_q)=0 v(xram.xcol6.x7_q)=0 v(xram.xcol7.x7_q)=0 v(xram.xcol8.x7_q)={vdd} v(xram.xcol9.x7_q)={vdd} v(xram.xcol10.x7_q)={vdd} v(xram.xcol11.x7_q)={vdd} v(xram.xcol12.x7_q)=0 v(xram.xcol13.x7_q)=0 v(xram.xcol14.x7_q)=0 v(xram.xcol15.x7_q)=0
.ic v(xram.xcol0.x8_q)=0 v(xram.xcol1.x8_q)=0 v(xram.xcol2.x8_q)=0 v(xram.xcol3.x8_q)=0 v(xram.xcol4.x8_q)={vdd} v(xram.xcol5.x8_q)={vdd} v(xram.xcol6.x8_q)={vdd} v(xram.xcol7.x8_q)={vdd} v(xram.xcol8.x8_q)=0 v(xram.xcol9.x8_q)=0 v(xram.xcol10.x8_q)=0 v(xram.xcol11.x8_q)=0 v(xram.xcol12.x8_q)={vdd} v(xram.xcol13.x8_q)={vdd} v(xram.xcol14.x8_q)={vdd} v(xram.xcol15.x8_q)={vdd}
.ic v(xram.xcol0.x9_q)={vdd} v(xram.xcol1.x9_q)={vdd} v(xram.xcol2.x9_q)={vdd} v(xram.xcol3.x9_q)={vdd} v(xram.xcol4.x9_q)=0 v(xram.xcol5.x9_q)=0 v(xram.xcol6.x9_q)=0 v(xram.xcol7.x9_q)=0 v(xram.xcol8.x9_q)={vdd} v(xram.xcol9.x9_q)={vdd} v(xram.xcol10.x9_q)={vdd} v(xram.xcol11.x9_q)={vdd} v(xram.xcol12.x9_q)=0 v(xram.xcol13.x9_q)=0 v(xram.xcol14.x9_q)=0 v(xram.xcol15.x9_q)=0
.ic v(xram.xcol0.x10_q)=0 v(xram.xcol1.x10_q)=0 v(xram.xcol2.x10_q)=0 v(xram.xcol3.x10_q)=0 v(xram.xcol4.x10_q)={vdd} v(xram.xcol5.x10_q)={vdd} v(xram.xcol6.x10_q)={vdd} v(xram.xcol7.x10_q)={vdd} v(xram.xcol8.x10_q)=0 v(xram.xcol9.x10_q)=0 v(xram.xcol10.x10_q)=0 v(xram.xcol11.x10_q)=0 v(xram.xcol12.x10_q)={vdd} v(xram.xcol13.x10_q)={vdd} v(xram.xcol14.x10_q)={vdd} v(xram.xcol15.x10_q)={vdd}
.ic v(xram.xcol0.x11_q)={vdd} v(xram.xcol1.x11_q)={vdd} v(xram.xcol2.x11_q)={vdd} v(xram.xcol3.x11_q)={vdd} v(xram.xcol4.x11_q)=0 v(xram.xcol5.x11_q)=0 v(xram.xcol6.x11_q)=0 v(xram.xcol7.x11_q)=0 v(xram.xcol8.x11_q)={vdd} v(xram.xcol9.x11_q)={vdd} v(xram.xcol10.x11_q)={vdd} v(xram.xcol11.x11_q)={vdd} v(xram.xcol12.x11_q)=0 v(xram.xcol13.x11_q)=0 v(xram.xcol14.x11_q)=0 v(xram.xcol15.x11_q)=0
.ic v(xram.xcol0.x12_q)=0 v(xram.xcol1.x12_q)=0 v(xram.xcol2.x12_q)=0 v(xram.xcol3.x12_q)=0 v(xram.xcol4.x12_q)={vdd} v(xram.xcol5.x12_q)={vdd} v(xram.xcol6.x12_q)={vdd} v(xram.xcol7.x12_q)={vdd} v(xram.xcol8.x12_q)=0 v(xram.xcol9.x12_q)=0 v(xram.xcol10.x12_q)=0 v(xram.xcol11.x12_q)=0 v(xram.xcol12.x12_q)={vdd} v(xram.xcol13.x12_q)={vdd} v(xram.xcol14.x12_q)={vdd} v(xram.xcol15.x12_q)={vdd}
.ic v(xram.xcol0.x13_q)={vdd} v(xram.xcol1.x13_q)={vdd} v(xram.xcol2.x13_q)={vdd} v(xram.xcol3.x13_q)={vdd} v(xram.xcol4.x13_q)=0 v(xram.xcol5.x13_q)=0 v(xram.xcol6.x13_q)=0 v(xram.xcol7.x13_q)=0 v(xram.xcol8.x13_q)={vdd} v(xram.xcol9.x13_q)={vdd} v(xram.xcol10.x13_q)={vdd} v(xram.xcol11.x13_q)={vdd} v(xram.xcol12.x13_q)=0 v(xram.xcol13.x13_q)=0 v(xram.xcol14.x13_q)=0 v(xram.xcol15.x13_q)=0
.ic v(xram.xcol0.x14_q)=0 v(xram.xcol1.x14_q)=0 v(xram.xcol2.x14_q)=0 v(xram.xcol3.x14_q)=0 v(xram.xcol4.x14_q)={vdd} v(xram.xcol5.x14_q)={vdd} v(xram.xcol6.x14_q)={vdd} v(xram.xcol7.x14_q)={vdd} v(xram.xcol8.x14_q)=0 v(xram.xcol9.x14_q)=0 v(xram.xcol10.x14_q)=0 v(xram.xcol11.x14_q)=0 v(xram.xcol12.x14_q)={vdd} v(xram.xcol13.x14_q)={vdd} v(xram.xcol14.x14_q)={vdd} v(xram.xcol15.x14_q)={vdd}
.ic v(xram.xcol0.x15_q)={vdd} v(xram.xcol1.x15_q)={vdd} v(xram.xcol2.x15_q)={vdd} v(xram.xcol3.x15_q)={vdd} v(xram.xcol4.x15_q)=0 v(xram.xcol5.x15_q)=0 v(xram.xcol6.x15_q)=0 v(xram.xcol7.x15_q)=0 v(xram.xcol8.x15_q)={vdd} v(xram.xcol9.x15_q)={vdd} v(xram.xcol10.x15_q)={vdd} v(xram.xcol11.x15_q)={vdd} v(xram.xcol12.x15_q)=0 v(xram.xcol13.x15_q)=0 v(xram.xcol14.x15_q)=0 v(xram.xcol15.x15_q)=0
* ctrl in standby: the CE, ACT and WE registers low, each output bit high
.ic v(xram.xctrl.xrac.m)=0 v(xram.xctrl.xrac.s)={vdd} v(xram.xctrl.xrce.m)=0 v(xram.xctrl.xrce.s)={vdd} v(xram.xctrl.xrwe.m)=0 v(xram.xctrl.xrwe.s)={vdd}
.ic v(xram.xctrl.xq0.x)={vdd} v(xram.xctrl.xq0.xb)=0
.ic v(xram.xctrl.xq1.x)={vdd} v(xram.xctrl.xq1.xb)=0
.ic v(xram.xctrl.xq2.x)={vdd} v(xram.xctrl.xq2.xb)=0
.ic v(xram.xctrl.xq3.x)={vdd} v(xram.xctrl.xq3.xb)=0
.ic v(xram.xctrl.xq4.x)={vdd} v(xram.xctrl.xq4.xb)=0
.ic v(xram.xctrl.xq5.x)={vdd} v(xram.xctrl.xq5.xb)=0
.ic v(xram.xctrl.xq6.x)={vdd} v(xram.xctrl.xq6.xb)=0
.ic v(xram.xctrl.xq7.x)={vdd} v(xram.xctrl.xq7.xb)=0
.ic v(xram.xctrl.xq8.x)={vdd} v(xram.xctrl.xq8.xb)=0
.ic v(xram.xctrl.xq9.x)={vdd} v(xram.xctrl.xq9.xb)=0
.ic v(xram.xctrl.xq10.x)={vdd} v(xram.xctrl.xq10.xb)=0
.ic v(xram.xctrl.xq11.x)={vdd} v(xram.xctrl.xq11.xb)=0
.ic v(xram.xctrl.xq12.x)={vdd} v(xram.xctrl.xq12.xb)=0
.ic v(xram.xctrl.xq13.x)={vdd} v(xram.xctrl.xq13.xb)=0
.ic v(xram.xctrl.xq14.x)={vdd} v(xram.xctrl.xq14.xb)=0
.ic v(xram.xctrl.xq15.x)={vdd} v(xram.xctrl.xq15.xb)=0

.option method=gear
.csparam half={vdd/2}
* The cells' values at the operating point are counted among the bit errors below.

.save v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) i(VVDDCOL) i(VVDDROW) i(VVDDWD) i(VVDDDL) i(VVDDCT) v(xram.xcol0.x0_q) v(xram.xcol1.x0_q) v(xram.xcol2.x0_q) v(xram.xcol3.x0_q) v(xram.xcol4.x0_q) v(xram.xcol5.x0_q) v(xram.xcol6.x0_q) v(xram.xcol7.x0_q) v(xram.xcol8.x0_q) v(xram.xcol9.x0_q) v(xram.xcol10.x0_q) v(xram.xcol11.x0_q) v(xram.xcol12.x0_q) v(xram.xcol13.x0_q) v(xram.xcol14.x0_q) v(xram.xcol15.x0_q) v(xram.xcol0.x1_q) v(xram.xcol1.x1_q) v(xram.xcol2.x1_q) v(xram.xcol3.x1_q) v(xram.xcol4.x1_q) v(xram.xcol5.x1_q) v(xram.xcol6.x1_q) v(xram.xcol7.x1_q) v(xram.xcol8.x1_q) v(xram.xcol9.x1_q) v(xram.xcol10.x1_q) v(xram.xcol11.x1_q) v(xram.xcol12.x1_q) v(xram.xcol13.x1_q) v(xram.xcol14.x1_q) v(xram.xcol15.x1_q) v(xram.xcol0.x2_q) v(xram.xcol1.x2_q) v(xram.xcol2.x2_q) v(xram.xcol3.x2_q) v(xram.xcol4.x2_q) v(xram.xcol5.x2_q) v(xram.xcol6.x2_q) v(xram.xcol7.x2_q) v(xram.xcol8.x2_q) v(xram.xcol9.x2_q) v(xram.xcol10.x2_q) v(xram.xcol11.x2_q) v(xram.xcol12.x2_q) v(xram.xcol13.x2_q) v(xram.xcol14.x2_q) v(xram.xcol15.x2_q) v(xram.xcol0.x3_q) v(xram.xcol1.x3_q) v(xram.xcol2.x3_q) v(xram.xcol3.x3_q) v(xram.xcol4.x3_q) v(xram.xcol5.x3_q) v(xram.xcol6.x3_q) v(xram.xcol7.x3_q) v(xram.xcol8.x3_q) v(xram.xcol9.x3_q) v(xram.xcol10.x3_q) v(xram.xcol11.x3_q) v(xram.xcol12.x3_q) v(xram.xcol13.x3_q) v(xram.xcol14.x3_q) v(xram.xcol15.x3_q) v(xram.xcol0.x4_q) v(xram.xcol1.x4_q) v(xram.xcol2.x4_q) v(xram.xcol3.x4_q) v(xram.xcol4.x4_q) v(xram.xcol5.x4_q) v(xram.xcol6.x4_q) v(xram.xcol7.x4_q) v(xram.xcol8.x4_q) v(xram.xcol9.x4_q) v(xram.xcol10.x4_q) v(xram.xcol11.x4_q) v(xram.xcol12.x4_q) v(xram.xcol13.x4_q) v(xram.xcol14.x4_q) v(xram.xcol15.x4_q) v(xram.xcol0.x5_q) v(xram.xcol1.x5_q) v(xram.xcol2.x5_q) v(xram.xcol3.x5_q) v(xram.xcol4.x5_q) v(xram.xcol5.x5_q) v(xram.xcol6.x5_q) v(xram.xcol7.x5_q) v(xram.xcol8.x5_q) v(xram.xcol9.x5_q) v(xram.xcol10.x5_q) v(xram.xcol11.x5_q) v(xram.xcol12.x5_q) v(xram.xcol13.x5_q) v(xram.xcol14.x5_q) v(xram.xcol15.x5_q) v(xram.xcol0.x6_q) v(xram.xcol1.x6_q) v(xram.xcol2.x6_q) v(xram.xcol3.x6_q) v(xram.xcol4.x6_q) v(xram.xcol5.x6_q) v(xram.xcol6.x6_q) v(xram.xcol7.x6_q) v(xram.xcol8.x6_q) v(xram.xcol9.x6_q) v(xram.xcol10.x6_q) v(xram.xcol11.x6_q) v(xram.xcol12.x6_q) v(xram.xcol13.x6_q) v(xram.xcol14.x6_q) v(xram.xcol15.x6_q) v(xram.xcol0.x7_q) v(xram.xcol1.x7_q) v(xram.xcol2.x7_q) v(xram.xcol3.x7_q) v(xram.xcol4.x7_q) v(xram.xcol5.x7_q) v(xram.xcol6.x7_q) v(xram.xcol7.x7_q) v(xram.xcol8.x7_q) v(xram.xcol9.x7_q) v(xram.xcol10.x7_q) v(xram.xcol11.x7_q) v(xram.xcol12.x7_q) v(xram.xcol13.x7_q) v(xram.xcol14.x7_q) v(xram.xcol15.x7_q) v(xram.xcol0.x8_q) v(xram.xcol1.x8_q) v(xram.xcol2.x8_q) v(xram.xcol3.x8_q) v(xram.xcol4.x8_q) v(xram.xcol5.x8_q) v(xram.xcol6.x8_q) v(xram.xcol7.x8_q) v(xram.xcol8.x8_q) v(xram.xcol9.x8_q) v(xram.xcol10.x8_q) v(xram.xcol11.x8_q) v(xram.xcol12.x8_q) v(xram.xcol13.x8_q) v(xram.xcol14.x8_q) v(xram.xcol15.x8_q) v(xram.xcol0.x9_q) v(xram.xcol1.x9_q) v(xram.xcol2.x9_q) v(xram.xcol3.x9_q) v(xram.xcol4.x9_q) v(xram.xcol5.x9_q) v(xram.xcol6.x9_q) v(xram.xcol7.x9_q) v(xram.xcol8.x9_q) v(xram.xcol9.x9_q) v(xram.xcol10.x9_q) v(xram.xcol11.x9_q) v(xram.xcol12.x9_q) v(xram.xcol13.x9_q) v(xram.xcol14.x9_q) v(xram.xcol15.x9_q) v(xram.xcol0.x10_q) v(xram.xcol1.x10_q) v(xram.xcol2.x10_q) v(xram.xcol3.x10_q) v(xram.xcol4.x10_q) v(xram.xcol5.x10_q) v(xram.xcol6.x10_q) v(xram.xcol7.x10_q) v(xram.xcol8.x10_q) v(xram.xcol9.x10_q) v(xram.xcol10.x10_q) v(xram.xcol11.x10_q) v(xram.xcol12.x10_q) v(xram.xcol13.x10_q) v(xram.xcol14.x10_q) v(xram.xcol15.x10_q) v(xram.xcol0.x11_q) v(xram.xcol1.x11_q) v(xram.xcol2.x11_q) v(xram.xcol3.x11_q) v(xram.xcol4.x11_q) v(xram.xcol5.x11_q) v(xram.xcol6.x11_q) v(xram.xcol7.x11_q) v(xram.xcol8.x11_q) v(xram.xcol9.x11_q) v(xram.xcol10.x11_q) v(xram.xcol11.x11_q) v(xram.xcol12.x11_q) v(xram.xcol13.x11_q) v(xram.xcol14.x11_q) v(xram.xcol15.x11_q) v(xram.xcol0.x12_q) v(xram.xcol1.x12_q) v(xram.xcol2.x12_q) v(xram.xcol3.x12_q) v(xram.xcol4.x12_q) v(xram.xcol5.x12_q) v(xram.xcol6.x12_q) v(xram.xcol7.x12_q) v(xram.xcol8.x12_q) v(xram.xcol9.x12_q) v(xram.xcol10.x12_q) v(xram.xcol11.x12_q) v(xram.xcol12.x12_q) v(xram.xcol13.x12_q) v(xram.xcol14.x12_q) v(xram.xcol15.x12_q) v(xram.xcol0.x13_q) v(xram.xcol1.x13_q) v(xram.xcol2.x13_q) v(xram.xcol3.x13_q) v(xram.xcol4.x13_q) v(xram.xcol5.x13_q) v(xram.xcol6.x13_q) v(xram.xcol7.x13_q) v(xram.xcol8.x13_q) v(xram.xcol9.x13_q) v(xram.xcol10.x13_q) v(xram.xcol11.x13_q) v(xram.xcol12.x13_q) v(xram.xcol13.x13_q) v(xram.xcol14.x13_q) v(xram.xcol15.x13_q) v(xram.xcol0.x14_q) v(xram.xcol1.x14_q) v(xram.xcol2.x14_q) v(xram.xcol3.x14_q) v(xram.xcol4.x14_q) v(xram.xcol5.x14_q) v(xram.xcol6.x14_q) v(xram.xcol7.x14_q) v(xram.xcol8.x14_q) v(xram.xcol9.x14_q) v(xram.xcol10.x14_q) v(xram.xcol11.x14_q) v(xram.xcol12.x14_q) v(xram.xcol13.x14_q) v(xram.xcol14.x14_q) v(xram.xcol15.x14_q) v(xram.xcol0.x15_q) v(xram.xcol1.x15_q) v(xram.xcol2.x15_q) v(xram.xcol3.x15_q) v(xram.xcol4.x15_q) v(xram.xcol5.x15_q) v(xram.xcol6.x15_q) v(xram.xcol7.x15_q) v(xram.xcol8.x15_q) v(xram.xcol9.x15_q) v(xram.xcol10.x15_q) v(xram.xcol11.x15_q) v(xram.xcol12.x15_q) v(xram.xcol13.x15_q) v(xram.xcol14.x15_q) v(xram.xcol15.x15_q)
.tran 0.5n 3200.0n 0 4n

.control
set num_threads=1
run
meas tran standby_column_a avg i(VVDDCOL) from=1400.0n to=2200.0n
let i_standby_column_ua = -standby_column_a*1e6
echo "i_standby_column_ua = $&i_standby_column_ua"
meas tran standby_rowdec_a avg i(VVDDROW) from=1400.0n to=2200.0n
let i_standby_rowdec_ua = -standby_rowdec_a*1e6
echo "i_standby_rowdec_ua = $&i_standby_rowdec_ua"
meas tran standby_wdrv_a avg i(VVDDWD) from=1400.0n to=2200.0n
let i_standby_wdrv_ua = -standby_wdrv_a*1e6
echo "i_standby_wdrv_ua = $&i_standby_wdrv_ua"
meas tran standby_dline_a avg i(VVDDDL) from=1400.0n to=2200.0n
let i_standby_dline_ua = -standby_dline_a*1e6
echo "i_standby_dline_ua = $&i_standby_dline_ua"
meas tran standby_ctrl_a avg i(VVDDCT) from=1400.0n to=2200.0n
let i_standby_ctrl_ua = -standby_ctrl_a*1e6
echo "i_standby_ctrl_ua = $&i_standby_ctrl_ua"
let i_standby_ua = i_standby_column_ua + i_standby_rowdec_ua + i_standby_wdrv_ua + i_standby_dline_ua + i_standby_ctrl_ua
echo "i_standby_ua = $&i_standby_ua"
let errors = 0
* each cell that does not start at its power-up contents
let errors = errors + abs((v(xram.xcol0.x0_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol1.x0_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol2.x0_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol3.x0_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol4.x0_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol5.x0_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol6.x0_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol7.x0_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol8.x0_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol9.x0_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol10.x0_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol11.x0_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol12.x0_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol13.x0_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol14.x0_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol15.x0_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol0.x1_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol1.x1_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol2.x1_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol3.x1_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol4.x1_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol5.x1_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol6.x1_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol7.x1_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol8.x1_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol9.x1_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol10.x1_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol11.x1_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol12.x1_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol13.x1_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol14.x1_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol15.x1_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol0.x2_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol1.x2_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol2.x2_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol3.x2_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol4.x2_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol5.x2_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol6.x2_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol7.x2_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol8.x2_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol9.x2_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol10.x2_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol11.x2_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol12.x2_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol13.x2_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol14.x2_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol15.x2_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol0.x3_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol1.x3_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol2.x3_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol3.x3_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol4.x3_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol5.x3_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol6.x3_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol7.x3_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol8.x3_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol9.x3_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol10.x3_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol11.x3_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol12.x3_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol13.x3_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol14.x3_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol15.x3_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol0.x4_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol1.x4_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol2.x4_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol3.x4_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol4.x4_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol5.x4_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol6.x4_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol7.x4_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol8.x4_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol9.x4_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol10.x4_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol11.x4_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol12.x4_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol13.x4_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol14.x4_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol15.x4_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol0.x5_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol1.x5_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol2.x5_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol3.x5_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol4.x5_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol5.x5_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol6.x5_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol7.x5_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol8.x5_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol9.x5_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol10.x5_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol11.x5_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol12.x5_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol13.x5_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol14.x5_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol15.x5_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol0.x6_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol1.x6_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol2.x6_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol3.x6_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol4.x6_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol5.x6_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol6.x6_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol7.x6_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol8.x6_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol9.x6_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol10.x6_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol11.x6_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol12.x6_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol13.x6_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol14.x6_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol15.x6_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol0.x7_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol1.x7_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol2.x7_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol3.x7_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol4.x7_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol5.x7_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol6.x7_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol7.x7_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol8.x7_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol9.x7_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol10.x7_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol11.x7_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol12.x7_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol13.x7_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol14.x7_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol15.x7_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol0.x8_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol1.x8_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol2.x8_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol3.x8_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol4.x8_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol5.x8_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol6.x8_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol7.x8_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol8.x8_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol9.x8_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol10.x8_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol11.x8_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol12.x8_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol13.x8_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol14.x8_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol15.x8_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol0.x9_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol1.x9_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol2.x9_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol3.x9_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol4.x9_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol5.x9_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol6.x9_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol7.x9_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol8.x9_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol9.x9_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol10.x9_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol11.x9_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol12.x9_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol13.x9_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol14.x9_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol15.x9_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol0.x10_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol1.x10_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol2.x10_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol3.x10_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol4.x10_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol5.x10_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol6.x10_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol7.x10_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol8.x10_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol9.x10_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol10.x10_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol11.x10_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol12.x10_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol13.x10_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol14.x10_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol15.x10_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol0.x11_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol1.x11_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol2.x11_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol3.x11_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol4.x11_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol5.x11_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol6.x11_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol7.x11_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol8.x11_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol9.x11_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol10.x11_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol11.x11_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol12.x11_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol13.x11_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol14.x11_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol15.x11_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol0.x12_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol1.x12_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol2.x12_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol3.x12_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol4.x12_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol5.x12_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol6.x12_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol7.x12_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol8.x12_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol9.x12_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol10.x12_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol11.x12_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol12.x12_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol13.x12_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol14.x12_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol15.x12_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol0.x13_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol1.x13_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol2.x13_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol3.x13_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol4.x13_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol5.x13_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol6.x13_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol7.x13_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol8.x13_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol9.x13_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol10.x13_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol11.x13_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol12.x13_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol13.x13_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol14.x13_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol15.x13_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol0.x14_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol1.x14_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol2.x14_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol3.x14_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol4.x14_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol5.x14_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol6.x14_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol7.x14_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol8.x14_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol9.x14_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol10.x14_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol11.x14_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol12.x14_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol13.x14_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol14.x14_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol15.x14_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol0.x15_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol1.x15_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol2.x15_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol3.x15_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol4.x15_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol5.x15_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol6.x15_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol7.x15_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol8.x15_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol9.x15_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol10.x15_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol11.x15_q)[0] gt $&half) - 1)
let errors = errors + abs((v(xram.xcol12.x15_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol13.x15_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol14.x15_q)[0] gt $&half) - 0)
let errors = errors + abs((v(xram.xcol15.x15_q)[0] gt $&half) - 0)
* each bit read wrong
meas tran c0_0 find v(Q0) at=1120.0n
let errors = errors + abs((c0_0 gt $&half) - 1)
meas tran c0_1 find v(Q1) at=1120.0n
let errors = errors + abs((c0_1 gt $&half) - 1)
meas tran c0_2 find v(Q2) at=1120.0n
let errors = errors + abs((c0_2 gt $&half) - 1)
meas tran c0_3 find v(Q3) at=1120.0n
let errors = errors + abs((c0_3 gt $&half) - 1)
meas tran c0_4 find v(Q4) at=1120.0n
let errors = errors + abs((c0_4 gt $&half) - 1)
meas tran c0_5 find v(Q5) at=1120.0n
let errors = errors + abs((c0_5 gt $&half) - 1)
meas tran c0_6 find v(Q6) at=1120.0n
let errors = errors + abs((c0_6 gt $&half) - 1)
meas tran c0_7 find v(Q7) at=1120.0n
let errors = errors + abs((c0_7 gt $&half) - 1)
meas tran c0_8 find v(Q8) at=1120.0n
let errors = errors + abs((c0_8 gt $&half) - 1)
meas tran c0_9 find v(Q9) at=1120.0n
let errors = errors + abs((c0_9 gt $&half) - 1)
meas tran c0_10 find v(Q10) at=1120.0n
let errors = errors + abs((c0_10 gt $&half) - 1)
meas tran c0_11 find v(Q11) at=1120.0n
let errors = errors + abs((c0_11 gt $&half) - 1)
meas tran c0_12 find v(Q12) at=1120.0n
let errors = errors + abs((c0_12 gt $&half) - 1)
meas tran c0_13 find v(Q13) at=1120.0n
let errors = errors + abs((c0_13 gt $&half) - 1)
meas tran c0_14 find v(Q14) at=1120.0n
let errors = errors + abs((c0_14 gt $&half) - 1)
meas tran c0_15 find v(Q15) at=1120.0n
let errors = errors + abs((c0_15 gt $&half) - 1)
meas tran c1_0 find v(Q0) at=2920.0n
let errors = errors + abs((c1_0 gt $&half) - 0)
meas tran c1_1 find v(Q1) at=2920.0n
let errors = errors + abs((c1_1 gt $&half) - 0)
meas tran c1_2 find v(Q2) at=2920.0n
let errors = errors + abs((c1_2 gt $&half) - 0)
meas tran c1_3 find v(Q3) at=2920.0n
let errors = errors + abs((c1_3 gt $&half) - 0)
meas tran c1_4 find v(Q4) at=2920.0n
let errors = errors + abs((c1_4 gt $&half) - 0)
meas tran c1_5 find v(Q5) at=2920.0n
let errors = errors + abs((c1_5 gt $&half) - 0)
meas tran c1_6 find v(Q6) at=2920.0n
let errors = errors + abs((c1_6 gt $&half) - 0)
meas tran c1_7 find v(Q7) at=2920.0n
let errors = errors + abs((c1_7 gt $&half) - 0)
meas tran c1_8 find v(Q8) at=2920.0n
let errors = errors + abs((c1_8 gt $&half) - 0)
meas tran c1_9 find v(Q9) at=2920.0n
let errors = errors + abs((c1_9 gt $&half) - 0)
meas tran c1_10 find v(Q10) at=2920.0n
let errors = errors + abs((c1_10 gt $&half) - 0)
meas tran c1_11 find v(Q11) at=2920.0n
let errors = errors + abs((c1_11 gt $&half) - 0)
meas tran c1_12 find v(Q12) at=2920.0n
let errors = errors + abs((c1_12 gt $&half) - 0)
meas tran c1_13 find v(Q13) at=2920.0n
let errors = errors + abs((c1_13 gt $&half) - 0)
meas tran c1_14 find v(Q14) at=2920.0n
let errors = errors + abs((c1_14 gt $&half) - 0)
meas tran c1_15 find v(Q15) at=2920.0n
let errors = errors + abs((c1_15 gt $&half) - 0)
meas tran c2_0 find v(Q0) at=3120.0n
let errors = errors + abs((c2_0 gt $&half) - 1)
meas tran c2_1 find v(Q1) at=3120.0n
let errors = errors + abs((c2_1 gt $&half) - 1)
meas tran c2_2 find v(Q2) at=3120.0n
let errors = errors + abs((c2_2 gt $&half) - 1)
meas tran c2_3 find v(Q3) at=3120.0n
let errors = errors + abs((c2_3 gt $&half) - 1)
meas tran c2_4 find v(Q4) at=3120.0n
let errors = errors + abs((c2_4 gt $&half) - 1)
meas tran c2_5 find v(Q5) at=3120.0n
let errors = errors + abs((c2_5 gt $&half) - 1)
meas tran c2_6 find v(Q6) at=3120.0n
let errors = errors + abs((c2_6 gt $&half) - 1)
meas tran c2_7 find v(Q7) at=3120.0n
let errors = errors + abs((c2_7 gt $&half) - 1)
meas tran c2_8 find v(Q8) at=3120.0n
let errors = errors + abs((c2_8 gt $&half) - 1)
meas tran c2_9 find v(Q9) at=3120.0n
let errors = errors + abs((c2_9 gt $&half) - 1)
meas tran c2_10 find v(Q10) at=3120.0n
let errors = errors + abs((c2_10 gt $&half) - 1)
meas tran c2_11 find v(Q11) at=3120.0n
let errors = errors + abs((c2_11 gt $&half) - 1)
meas tran c2_12 find v(Q12) at=3120.0n
let errors = errors + abs((c2_12 gt $&half) - 1)
meas tran c2_13 find v(Q13) at=3120.0n
let errors = errors + abs((c2_13 gt $&half) - 1)
meas tran c2_14 find v(Q14) at=3120.0n
let errors = errors + abs((c2_14 gt $&half) - 1)
meas tran c2_15 find v(Q15) at=3120.0n
let errors = errors + abs((c2_15 gt $&half) - 1)
echo "bit_errors = $&errors"
echo "bits_read = 48"
.endc
.end
