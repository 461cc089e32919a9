whole macro, checkerboard into 16 words, inverse into 4, typed out by tools/gen_macro.py

* SUPPLY
VDD VDD 0 {vdd}

* MACRO
XRAM CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 PW0 PW1 PW2 AS0 AS1 VDD 0 ram16x16

* CLOCK AND INPUTS
* 1 kOhm sources with 2 ns edges
VCLK CLK_SRC 0 pwl(0.000n {1*vdd} 100.000n {1*vdd} 102.000n {0*vdd} 200.000n {0*vdd} 202.000n {1*vdd} 300.000n {1*vdd} 302.000n {0*vdd} 400.000n {0*vdd} 402.000n {1*vdd} 500.000n {1*vdd} 502.000n {0*vdd} 600.000n {0*vdd} 602.000n {1*vdd} 700.000n {1*vdd} 702.000n {0*vdd} 800.000n {0*vdd} 802.000n {1*vdd} 900.000n {1*vdd} 902.000n {0*vdd} 1000.000n {0*vdd} 1002.000n {1*vdd} 1100.000n {1*vdd} 1102.000n {0*vdd} 1200.000n {0*vdd} 1202.000n {1*vdd} 1300.000n {1*vdd} 1302.000n {0*vdd} 1400.000n {0*vdd} 1402.000n {1*vdd} 1500.000n {1*vdd} 1502.000n {0*vdd} 1600.000n {0*vdd} 1602.000n {1*vdd} 1700.000n {1*vdd} 1702.000n {0*vdd} 1800.000n {0*vdd} 1802.000n {1*vdd} 1900.000n {1*vdd} 1902.000n {0*vdd} 2000.000n {0*vdd} 2002.000n {1*vdd} 2100.000n {1*vdd} 2102.000n {0*vdd} 2200.000n {0*vdd} 2202.000n {1*vdd} 2300.000n {1*vdd} 2302.000n {0*vdd} 2400.000n {0*vdd} 2402.000n {1*vdd} 2500.000n {1*vdd} 2502.000n {0*vdd} 2600.000n {0*vdd} 2602.000n {1*vdd} 2700.000n {1*vdd} 2702.000n {0*vdd} 2800.000n {0*vdd} 2802.000n {1*vdd} 2900.000n {1*vdd} 2902.000n {0*vdd} 3000.000n {0*vdd} 3002.000n {1*vdd} 3100.000n {1*vdd} 3102.000n {0*vdd} 3200.000n {0*vdd} 3202.000n {1*vdd} 3300.000n {1*vdd} 3302.000n {0*vdd} 3400.000n {0*vdd} 3402.000n {1*vdd} 3500.000n {1*vdd} 3502.000n {0*vdd} 3600.000n {0*vdd} 3602.000n {1*vdd} 3700.000n {1*vdd} 3702.000n {0*vdd} 3800.000n {0*vdd} 3802.000n {1*vdd} 3900.000n {1*vdd} 3902.000n {0*vdd} 4000.000n {0*vdd} 4002.000n {1*vdd} 4100.000n {1*vdd} 4102.000n {0*vdd} 4200.000n {0*vdd} 4202.000n {1*vdd} 4300.000n {1*vdd} 4302.000n {0*vdd} 4400.000n {0*vdd} 4402.000n {1*vdd} 4500.000n {1*vdd} 4502.000n {0*vdd} 4600.000n {0*vdd} 4602.000n {1*vdd} 4700.000n {1*vdd} 4702.000n {0*vdd} 4800.000n {0*vdd} 4802.000n {1*vdd} 4900.000n {1*vdd} 4902.000n {0*vdd} 5000.000n {0*vdd} 5002.000n {1*vdd} 5100.000n {1*vdd} 5102.000n {0*vdd} 5200.000n {0*vdd} 5202.000n {1*vdd} 5300.000n {1*vdd} 5302.000n {0*vdd} 5400.000n {0*vdd} 5402.000n {1*vdd} 5500.000n {1*vdd} 5502.000n {0*vdd} 5600.000n {0*vdd} 5602.000n {1*vdd} 5700.000n {1*vdd} 5702.000n {0*vdd} 5800.000n {0*vdd} 5802.000n {1*vdd} 5900.000n {1*vdd} 5902.000n {0*vdd} 6000.000n {0*vdd} 6002.000n {1*vdd} 6100.000n {1*vdd} 6102.000n {0*vdd} 6200.000n {0*vdd} 6202.000n {1*vdd} 6300.000n {1*vdd} 6302.000n {0*vdd} 6400.000n {0*vdd} 6402.000n {1*vdd} 6500.000n {1*vdd} 6502.000n {0*vdd} 6600.000n {0*vdd} 6602.000n {1*vdd} 6700.000n {1*vdd} 6702.000n {0*vdd} 6800.000n {0*vdd} 6802.000n {1*vdd} 6900.000n {1*vdd} 6902.000n {0*vdd} 7000.000n {0*vdd} 7002.000n {1*vdd} 7100.000n {1*vdd} 7102.000n {0*vdd} 7200.000n {0*vdd} 7202.000n {1*vdd} 7300.000n {1*vdd} 7302.000n {0*vdd} 7400.000n {0*vdd} 7402.000n {1*vdd} 7500.000n {1*vdd} 7502.000n {0*vdd} 7600.000n {0*vdd} 7602.000n {1*vdd} 7700.000n {1*vdd} 7702.000n {0*vdd} 7800.000n {0*vdd} 7802.000n {1*vdd} 7900.000n {1*vdd} 7902.000n {0*vdd} 8000.000n {0*vdd} 8002.000n {1*vdd} 8100.000n {1*vdd} 8102.000n {0*vdd} 8200.000n {0*vdd} 8202.000n {1*vdd} 8300.000n {1*vdd} 8302.000n {0*vdd} 8400.000n {0*vdd} 8402.000n {1*vdd} 8500.000n {1*vdd} 8502.000n {0*vdd} 8600.000n {0*vdd} 8602.000n {1*vdd} 8700.000n {1*vdd} 8702.000n {0*vdd})
RCLK CLK_SRC CLK 1k
VCE CE_SRC 0 pwl(0.000n {0*vdd} 205.000n {0*vdd} 207.000n {1*vdd})
RCE CE_SRC CE 1k
VWE WE_SRC 0 pwl(0.000n {0*vdd} 500.000n {0*vdd} 502.000n {1*vdd} 3700.000n {1*vdd} 3702.000n {0*vdd} 6900.000n {0*vdd} 6902.000n {1*vdd} 7700.000n {1*vdd} 7702.000n {0*vdd})
RWE WE_SRC WE 1k
VA0 A0_SRC 0 pwl(0.000n {0*vdd} 700.000n {0*vdd} 702.000n {1*vdd} 900.000n {1*vdd} 902.000n {0*vdd} 1100.000n {0*vdd} 1102.000n {1*vdd} 1300.000n {1*vdd} 1302.000n {0*vdd} 1500.000n {0*vdd} 1502.000n {1*vdd} 1700.000n {1*vdd} 1702.000n {0*vdd} 1900.000n {0*vdd} 1902.000n {1*vdd} 2100.000n {1*vdd} 2102.000n {0*vdd} 2300.000n {0*vdd} 2302.000n {1*vdd} 2500.000n {1*vdd} 2502.000n {0*vdd} 2700.000n {0*vdd} 2702.000n {1*vdd} 2900.000n {1*vdd} 2902.000n {0*vdd} 3100.000n {0*vdd} 3102.000n {1*vdd} 3300.000n {1*vdd} 3302.000n {0*vdd} 3500.000n {0*vdd} 3502.000n {1*vdd} 3700.000n {1*vdd} 3702.000n {0*vdd} 3900.000n {0*vdd} 3902.000n {1*vdd} 4100.000n {1*vdd} 4102.000n {0*vdd} 4300.000n {0*vdd} 4302.000n {1*vdd} 4500.000n {1*vdd} 4502.000n {0*vdd} 4700.000n {0*vdd} 4702.000n {1*vdd} 4900.000n {1*vdd} 4902.000n {0*vdd} 5100.000n {0*vdd} 5102.000n {1*vdd} 5300.000n {1*vdd} 5302.000n {0*vdd} 5500.000n {0*vdd} 5502.000n {1*vdd} 5700.000n {1*vdd} 5702.000n {0*vdd} 5900.000n {0*vdd} 5902.000n {1*vdd} 6100.000n {1*vdd} 6102.000n {0*vdd} 6300.000n {0*vdd} 6302.000n {1*vdd} 6500.000n {1*vdd} 6502.000n {0*vdd} 6700.000n {0*vdd} 6702.000n {1*vdd} 6900.000n {1*vdd} 6902.000n {0*vdd} 7100.000n {0*vdd} 7102.000n {1*vdd} 7300.000n {1*vdd} 7302.000n {0*vdd} 7500.000n {0*vdd} 7502.000n {1*vdd} 7700.000n {1*vdd} 7702.000n {0*vdd} 7900.000n {0*vdd} 7902.000n {1*vdd} 8100.000n {1*vdd} 8102.000n {0*vdd} 8300.000n {0*vdd} 8302.000n {1*vdd} 8500.000n {1*vdd} 8502.000n {0*vdd})
RA0 A0_SRC A0 1k
VA1 A1_SRC 0 pwl(0.000n {0*vdd} 900.000n {0*vdd} 902.000n {1*vdd} 1300.000n {1*vdd} 1302.000n {0*vdd} 1700.000n {0*vdd} 1702.000n {1*vdd} 2100.000n {1*vdd} 2102.000n {0*vdd} 2500.000n {0*vdd} 2502.000n {1*vdd} 2900.000n {1*vdd} 2902.000n {0*vdd} 3300.000n {0*vdd} 3302.000n {1*vdd} 3700.000n {1*vdd} 3702.000n {0*vdd} 4100.000n {0*vdd} 4102.000n {1*vdd} 4500.000n {1*vdd} 4502.000n {0*vdd} 4900.000n {0*vdd} 4902.000n {1*vdd} 5300.000n {1*vdd} 5302.000n {0*vdd} 5700.000n {0*vdd} 5702.000n {1*vdd} 6100.000n {1*vdd} 6102.000n {0*vdd} 6500.000n {0*vdd} 6502.000n {1*vdd} 6900.000n {1*vdd} 6902.000n {0*vdd} 7300.000n {0*vdd} 7302.000n {1*vdd} 7700.000n {1*vdd} 7702.000n {0*vdd} 8100.000n {0*vdd} 8102.000n {1*vdd} 8500.000n {1*vdd} 8502.000n {0*vdd})
RA1 A1_SRC A1 1k
VA2 A2_SRC 0 pwl(0.000n {0*vdd} 1300.000n {0*vdd} 1302.000n {1*vdd} 2100.000n {1*vdd} 2102.000n {0*vdd} 2900.000n {0*vdd} 2902.000n {1*vdd} 3700.000n {1*vdd} 3702.000n {0*vdd} 4500.000n {0*vdd} 4502.000n {1*vdd} 5300.000n {1*vdd} 5302.000n {0*vdd} 6100.000n {0*vdd} 6102.000n {1*vdd} 6900.000n {1*vdd} 6902.000n {0*vdd} 7100.000n {0*vdd} 7102.000n {1*vdd} 7300.000n {1*vdd} 7302.000n {0*vdd} 7500.000n {0*vdd} 7502.000n {1*vdd} 7700.000n {1*vdd} 7702.000n {0*vdd} 7900.000n {0*vdd} 7902.000n {1*vdd} 8100.000n {1*vdd} 8102.000n {0*vdd} 8300.000n {0*vdd} 8302.000n {1*vdd} 8500.000n {1*vdd} 8502.000n {0*vdd})
RA2 A2_SRC A2 1k
VA3 A3_SRC 0 pwl(0.000n {0*vdd} 2100.000n {0*vdd} 2102.000n {1*vdd} 3700.000n {1*vdd} 3702.000n {0*vdd} 5300.000n {0*vdd} 5302.000n {1*vdd} 6900.000n {1*vdd} 6902.000n {0*vdd} 7300.000n {0*vdd} 7302.000n {1*vdd} 7700.000n {1*vdd} 7702.000n {0*vdd} 8100.000n {0*vdd} 8102.000n {1*vdd} 8500.000n {1*vdd} 8502.000n {0*vdd})
RA3 A3_SRC A3 1k
VD0 D0_SRC 0 pwl(0.000n {0*vdd} 500.000n {0*vdd} 502.000n {1*vdd} 700.000n {1*vdd} 702.000n {0*vdd} 900.000n {0*vdd} 902.000n {1*vdd} 1100.000n {1*vdd} 1102.000n {0*vdd} 1300.000n {0*vdd} 1302.000n {1*vdd} 1500.000n {1*vdd} 1502.000n {0*vdd} 1700.000n {0*vdd} 1702.000n {1*vdd} 1900.000n {1*vdd} 1902.000n {0*vdd} 2100.000n {0*vdd} 2102.000n {1*vdd} 2300.000n {1*vdd} 2302.000n {0*vdd} 2500.000n {0*vdd} 2502.000n {1*vdd} 2700.000n {1*vdd} 2702.000n {0*vdd} 2900.000n {0*vdd} 2902.000n {1*vdd} 3100.000n {1*vdd} 3102.000n {0*vdd} 3300.000n {0*vdd} 3302.000n {1*vdd} 3500.000n {1*vdd} 3502.000n {0*vdd} 7100.000n {0*vdd} 7102.000n {1*vdd} 7300.000n {1*vdd} 7302.000n {0*vdd} 7500.000n {0*vdd} 7502.000n {1*vdd} 7700.000n {1*vdd} 7702.000n {0*vdd})
RD0 D0_SRC D0 1k
VD1 D1_SRC 0 pwl(0.000n {0*vdd} 700.000n {0*vdd} 702.000n {1*vdd} 900.000n {1*vdd} 902.000n {0*vdd} 1100.000n {0*vdd} 1102.000n {1*vdd} 1300.000n {1*vdd} 1302.000n {0*vdd} 1500.000n {0*vdd} 1502.000n {1*vdd} 1700.000n {1*vdd} 1702.000n {0*vdd} 1900.000n {0*vdd} 1902.000n {1*vdd} 2100.000n {1*vdd} 2102.000n {0*vdd} 2300.000n {0*vdd} 2302.000n {1*vdd} 2500.000n {1*vdd} 2502.000n {0*vdd} 2700.000n {0*vdd} 2702.000n {1*vdd} 2900.000n {1*vdd} 2902.000n {0*vdd} 3100.000n {0*vdd} 3102.000n {1*vdd} 3300.000n {1*vdd} 3302.000n {0*vdd} 3500.000n {0*vdd} 3502.000n {1*vdd} 3700.000n {1*vdd} 3702.000n {0*vdd} 6900.000n {0*vdd} 6902.000n {1*vdd} 7100.000n {1*vdd} 7102.000n {0*vdd} 7300.000n {0*vdd} 7302.000n {1*vdd} 7500.000n {1*vdd} 7502.000n {0*vdd})
RD1 D1_SRC D1 1k
VD2 D2_SRC 0 pwl(0.000n {0*vdd} 500.000n {0*vdd} 502.000n {1*vdd} 700.000n {1*vdd} 702.000n {0*vdd} 900.000n {0*vdd} 902.000n {1*vdd} 1100.000n {1*vdd} 1102.000n {0*vdd} 1300.000n {0*vdd} 1302.000n {1*vdd} 1500.000n {1*vdd} 1502.000n {0*vdd} 1700.000n {0*vdd} 1702.000n {1*vdd} 1900.000n {1*vdd} 1902.000n {0*vdd} 2100.000n {0*vdd} 2102.000n {1*vdd} 2300.000n {1*vdd} 2302.000n {0*vdd} 2500.000n {0*vdd} 2502.000n {1*vdd} 2700.000n {1*vdd} 2702.000n {0*vdd} 2900.000n {0*vdd} 2902.000n {1*vdd} 3100.000n {1*vdd} 3102.000n {0*vdd} 3300.000n {0*vdd} 3302.000n {1*vdd} 3500.000n {1*vdd} 3502.000n {0*vdd} 7100.000n {0*vdd} 7102.000n {1*vdd} 7300.000n {1*vdd} 7302.000n {0*vdd} 7500.000n {0*vdd} 7502.000n {1*vdd} 7700.000n {1*vdd} 7702.000n {0*vdd})
RD2 D2_SRC D2 1k
VD3 D3_SRC 0 pwl(0.000n {0*vdd} 700.000n {0*vdd} 702.000n {1*vdd} 900.000n {1*vdd} 902.000n {0*vdd} 1100.000n {0*vdd} 1102.000n {1*vdd} 1300.000n {1*vdd} 1302.000n {0*vdd} 1500.000n {0*vdd} 1502.000n {1*vdd} 1700.000n {1*vdd} 1702.000n {0*vdd} 1900.000n {0*vdd} 1902.000n {1*vdd} 2100.000n {1*vdd} 2102.000n {0*vdd} 2300.000n {0*vdd} 2302.000n {1*vdd} 2500.000n {1*vdd} 2502.000n {0*vdd} 2700.000n {0*vdd} 2702.000n {1*vdd} 2900.000n {1*vdd} 2902.000n {0*vdd} 3100.000n {0*vdd} 3102.000n {1*vdd} 3300.000n {1*vdd} 3302.000n {0*vdd} 3500.000n {0*vdd} 3502.000n {1*vdd} 3700.000n {1*vdd} 3702.000n {0*vdd} 6900.000n {0*vdd} 6902.000n {1*vdd} 7100.000n {1*vdd} 7102.000n {0*vdd} 7300.000n {0*vdd} 7302.000n {1*vdd} 7500.000n {1*vdd} 7502.000n {0*vdd})
RD3 D3_SRC D3 1k
VD4 D4_SRC 0 pwl(0.000n {0*vdd} 500.000n {0*vdd} 502.000n {1*vdd} 700.000n {1*vdd} 702.000n {0*vdd} 900.000n {0*vdd} 902.000n {1*vdd} 1100.000n {1*vdd} 1102.000n {0*vdd} 1300.000n {0*vdd} 1302.000n {1*vdd} 1500.000n {1*vdd} 1502.000n {0*vdd} 1700.000n {0*vdd} 1702.000n {1*vdd} 1900.000n {1*vdd} 1902.000n {0*vdd} 2100.000n {0*vdd} 2102.000n {1*vdd} 2300.000n {1*vdd} 2302.000n {0*vdd} 2500.000n {0*vdd} 2502.000n {1*vdd} 2700.000n {1*vdd} 2702.000n {0*vdd} 2900.000n {0*vdd} 2902.000n {1*vdd} 3100.000n {1*vdd} 3102.000n {0*vdd} 3300.000n {0*vdd} 3302.000n {1*vdd} 3500.000n {1*vdd} 3502.000n {0*vdd} 7100.000n {0*vdd} 7102.000n {1*vdd} 7300.000n {1*vdd} 7302.000n {0*vdd} 7500.000n {0*vdd} 7502.000n {1*vdd} 7700.000n {1*vdd} 7702.000n {0*vdd})
RD4 D4_SRC D4 1k
VD5 D5_SRC 0 pwl(0.000n {0*vdd} 700.000n {0*vdd} 702.000n {1*vdd} 900.000n {1*vdd} 902.000n {0*vdd} 1100.000n {0*vdd} 1102.000n {1*vdd} 1300.000n {1*vdd} 1302.000n {0*vdd} 1500.000n {0*vdd} 1502.000n {1*vdd} 1700.000n {1*vdd} 1702.000n {0*vdd} 1900.000n {0*vdd} 1902.000n {1*vdd} 2100.000n {1*vdd} 2102.000n {0*vdd} 2300.000n {0*vdd} 2302.000n {1*vdd} 2500.000n {1*vdd} 2502.000n {0*vdd} 2700.000n {0*vdd} 2702.000n {1*vdd} 2900.000n {1*vdd} 2902.000n {0*vdd} 3100.000n {0*vdd} 3102.000n {1*vdd} 3300.000n {1*vdd} 3302.000n {0*vdd} 3500.000n {0*vdd} 3502.000n {1*vdd} 3700.000n {1*vdd} 3702.000n {0*vdd} 6900.000n {0*vdd} 6902.000n {1*vdd} 7100.000n {1*vdd} 7102.000n {0*vdd} 7300.000n {0*vdd} 7302.000n {1*vdd} 7500.000n {1*vdd} 7502.000n {0*vdd})
RD5 D5_SRC D5 1k
VD6 D6_SRC 0 pwl(0.000n {0*vdd} 500.000n {0*vdd} 502.000n {1*vdd} 700.000n {1*vdd} 702.000n {0*vdd} 900.000n {0*vdd} 902.000n {1*vdd} 1100.000n {1*vdd} 1102.000n {0*vdd} 1300.000n {0*vdd} 1302.000n {1*vdd} 1500.000n {1*vdd} 1502.000n {0*vdd} 1700.000n {0*vdd} 1702.000n {1*vdd} 1900.000n {1*vdd} 1902.000n {0*vdd} 2100.000n {0*vdd} 2102.000n {1*vdd} 2300.000n {1*vdd} 2302.000n {0*vdd} 2500.000n {0*vdd} 2502.000n {1*vdd} 2700.000n {1*vdd} 2702.000n {0*vdd} 2900.000n {0*vdd} 2902.000n {1*vdd} 3100.000n {1*vdd} 3102.000n {0*vdd} 3300.000n {0*vdd} 3302.000n {1*vdd} 3500.000n {1*vdd} 3502.000n {0*vdd} 7100.000n {0*vdd} 7102.000n {1*vdd} 7300.000n {1*vdd} 7302.000n {0*vdd} 7500.000n {0*vdd} 7502.000n {1*vdd} 7700.000n {1*vdd} 7702.000n {0*vdd})
RD6 D6_SRC D6 1k
VD7 D7_SRC 0 pwl(0.000n {0*vdd} 700.000n {0*vdd} 702.000n {1*vdd} 900.000n {1*vdd} 902.000n {0*vdd} 1100.000n {0*vdd} 1102.000n {1*vdd} 1300.000n {1*vdd} 1302.000n {0*vdd} 1500.000n {0*vdd} 1502.000n {1*vdd} 1700.000n {1*vdd} 1702.000n {0*vdd} 1900.000n {0*vdd} 1902.000n {1*vdd} 2100.000n {1*vdd} 2102.000n {0*vdd} 2300.000n {0*vdd} 2302.000n {1*vdd} 2500.000n {1*vdd} 2502.000n {0*vdd} 2700.000n {0*vdd} 2702.000n {1*vdd} 2900.000n {1*vdd} 2902.000n {0*vdd} 3100.000n {0*vdd} 3102.000n {1*vdd} 3300.000n {1*vdd} 3302.000n {0*vdd} 3500.000n {0*vdd} 3502.000n {1*vdd} 3700.000n {1*vdd} 3702.000n {0*vdd} 6900.000n {0*vdd} 6902.000n {1*vdd} 7100.000n {1*vdd} 7102.000n {0*vdd} 7300.000n {0*vdd} 7302.000n {1*vdd} 7500.000n {1*vdd} 7502.000n {0*vdd})
RD7 D7_SRC D7 1k
VD8 D8_SRC 0 pwl(0.000n {0*vdd} 500.000n {0*vdd} 502.000n {1*vdd} 700.000n {1*vdd} 702.000n {0*vdd} 900.000n {0*vdd} 902.000n {1*vdd} 1100.000n {1*vdd} 1102.000n {0*vdd} 1300.000n {0*vdd} 1302.000n {1*vdd} 1500.000n {1*vdd} 1502.000n {0*vdd} 1700.000n {0*vdd} 1702.000n {1*vdd} 1900.000n {1*vdd} 1902.000n {0*vdd} 2100.000n {0*vdd} 2102.000n {1*vdd} 2300.000n {1*vdd} 2302.000n {0*vdd} 2500.000n {0*vdd} 2502.000n {1*vdd} 2700.000n {1*vdd} 2702.000n {0*vdd} 2900.000n {0*vdd} 2902.000n {1*vdd} 3100.000n {1*vdd} 3102.000n {0*vdd} 3300.000n {0*vdd} 3302.000n {1*vdd} 3500.000n {1*vdd} 3502.000n {0*vdd} 7100.000n {0*vdd} 7102.000n {1*vdd} 7300.000n {1*vdd} 7302.000n {0*vdd} 7500.000n {0*vdd} 7502.000n {1*vdd} 7700.000n {1*vdd} 7702.000n {0*vdd})
RD8 D8_SRC D8 1k
VD9 D9_SRC 0 pwl(0.000n {0*vdd} 700.000n {0*vdd} 702.000n {1*vdd} 900.000n {1*vdd} 902.000n {0*vdd} 1100.000n {0*vdd} 1102.000n {1*vdd} 1300.000n {1*vdd} 1302.000n {0*vdd} 1500.000n {0*vdd} 1502.000n {1*vdd} 1700.000n {1*vdd} 1702.000n {0*vdd} 1900.000n {0*vdd} 1902.000n {1*vdd} 2100.000n {1*vdd} 2102.000n {0*vdd} 2300.000n {0*vdd} 2302.000n {1*vdd} 2500.000n {1*vdd} 2502.000n {0*vdd} 2700.000n {0*vdd} 2702.000n {1*vdd} 2900.000n {1*vdd} 2902.000n {0*vdd} 3100.000n {0*vdd} 3102.000n {1*vdd} 3300.000n {1*vdd} 3302.000n {0*vdd} 3500.000n {0*vdd} 3502.000n {1*vdd} 3700.000n {1*vdd} 3702.000n {0*vdd} 6900.000n {0*vdd} 6902.000n {1*vdd} 7100.000n {1*vdd} 7102.000n {0*vdd} 7300.000n {0*vdd} 7302.000n {1*vdd} 7500.000n {1*vdd} 7502.000n {0*vdd})
RD9 D9_SRC D9 1k
VD10 D10_SRC 0 pwl(0.000n {0*vdd} 500.000n {0*vdd} 502.000n {1*vdd} 700.000n {1*vdd} 702.000n {0*vdd} 900.000n {0*vdd} 902.000n {1*vdd} 1100.000n {1*vdd} 1102.000n {0*vdd} 1300.000n {0*vdd} 1302.000n {1*vdd} 1500.000n {1*vdd} 1502.000n {0*vdd} 1700.000n {0*vdd} 1702.000n {1*vdd} 1900.000n {1*vdd} 1902.000n {0*vdd} 2100.000n {0*vdd} 2102.000n {1*vdd} 2300.000n {1*vdd} 2302.000n {0*vdd} 2500.000n {0*vdd} 2502.000n {1*vdd} 2700.000n {1*vdd} 2702.000n {0*vdd} 2900.000n {0*vdd} 2902.000n {1*vdd} 3100.000n {1*vdd} 3102.000n {0*vdd} 3300.000n {0*vdd} 3302.000n {1*vdd} 3500.000n {1*vdd} 3502.000n {0*vdd} 7100.000n {0*vdd} 7102.000n {1*vdd} 7300.000n {1*vdd} 7302.000n {0*vdd} 7500.000n {0*vdd} 7502.000n {1*vdd} 7700.000n {1*vdd} 7702.000n {0*vdd})
RD10 D10_SRC D10 1k
VD11 D11_SRC 0 pwl(0.000n {0*vdd} 700.000n {0*vdd} 702.000n {1*vdd} 900.000n {1*vdd} 902.000n {0*vdd} 1100.000n {0*vdd} 1102.000n {1*vdd} 1300.000n {1*vdd} 1302.000n {0*vdd} 1500.000n {0*vdd} 1502.000n {1*vdd} 1700.000n {1*vdd} 1702.000n {0*vdd} 1900.000n {0*vdd} 1902.000n {1*vdd} 2100.000n {1*vdd} 2102.000n {0*vdd} 2300.000n {0*vdd} 2302.000n {1*vdd} 2500.000n {1*vdd} 2502.000n {0*vdd} 2700.000n {0*vdd} 2702.000n {1*vdd} 2900.000n {1*vdd} 2902.000n {0*vdd} 3100.000n {0*vdd} 3102.000n {1*vdd} 3300.000n {1*vdd} 3302.000n {0*vdd} 3500.000n {0*vdd} 3502.000n {1*vdd} 3700.000n {1*vdd} 3702.000n {0*vdd} 6900.000n {0*vdd} 6902.000n {1*vdd} 7100.000n {1*vdd} 7102.000n {0*vdd} 7300.000n {0*vdd} 7302.000n {1*vdd} 7500.000n {1*vdd} 7502.000n {0*vdd})
RD11 D11_SRC D11 1k
VD12 D12_SRC 0 pwl(0.000n {0*vdd} 500.000n {0*vdd} 502.000n {1*vdd} 700.000n {1*vdd} 702.000n {0*vdd} 900.000n {0*vdd} 902.000n {1*vdd} 1100.000n {1*vdd} 1102.000n {0*vdd} 1300.000n {0*vdd} 1302.000n {1*vdd} 1500.000n {1*vdd} 1502.000n {0*vdd} 1700.000n {0*vdd} 1702.000n {1*vdd} 1900.000n {1*vdd} 1902.000n {0*vdd} 2100.000n {0*vdd} 2102.000n {1*vdd} 2300.000n {1*vdd} 2302.000n {0*vdd} 2500.000n {0*vdd} 2502.000n {1*vdd} 2700.000n {1*vdd} 2702.000n {0*vdd} 2900.000n {0*vdd} 2902.000n {1*vdd} 3100.000n {1*vdd} 3102.000n {0*vdd} 3300.000n {0*vdd} 3302.000n {1*vdd} 3500.000n {1*vdd} 3502.000n {0*vdd} 7100.000n {0*vdd} 7102.000n {1*vdd} 7300.000n {1*vdd} 7302.000n {0*vdd} 7500.000n {0*vdd} 7502.000n {1*vdd} 7700.000n {1*vdd} 7702.000n {0*vdd})
RD12 D12_SRC D12 1k
VD13 D13_SRC 0 pwl(0.000n {0*vdd} 700.000n {0*vdd} 702.000n {1*vdd} 900.000n {1*vdd} 902.000n {0*vdd} 1100.000n {0*vdd} 1102.000n {1*vdd} 1300.000n {1*vdd} 1302.000n {0*vdd} 1500.000n {0*vdd} 1502.000n {1*vdd} 1700.000n {1*vdd} 1702.000n {0*vdd} 1900.000n {0*vdd} 1902.000n {1*vdd} 2100.000n {1*vdd} 2102.000n {0*vdd} 2300.000n {0*vdd} 2302.000n {1*vdd} 2500.000n {1*vdd} 2502.000n {0*vdd} 2700.000n {0*vdd} 2702.000n {1*vdd} 2900.000n {1*vdd} 2902.000n {0*vdd} 3100.000n {0*vdd} 3102.000n {1*vdd} 3300.000n {1*vdd} 3302.000n {0*vdd} 3500.000n {0*vdd} 3502.000n {1*vdd} 3700.000n {1*vdd} 3702.000n {0*vdd} 6900.000n {0*vdd} 6902.000n {1*vdd} 7100.000n {1*vdd} 7102.000n {0*vdd} 7300.000n {0*vdd} 7302.000n {1*vdd} 7500.000n {1*vdd} 7502.000n {0*vdd})
RD13 D13_SRC D13 1k
VD14 D14_SRC 0 pwl(0.000n {0*vdd} 500.000n {0*vdd} 502.000n {1*vdd} 700.000n {1*vdd} 702.000n {0*vdd} 900.000n {0*vdd} 902.000n {1*vdd} 1100.000n {1*vdd} 1102.000n {0*vdd} 1300.000n {0*vdd} 1302.000n {1*vdd} 1500.000n {1*vdd} 1502.000n {0*vdd} 1700.000n {0*vdd} 1702.000n {1*vdd} 1900.000n {1*vdd} 1902.000n {0*vdd} 2100.000n {0*vdd} 2102.000n {1*vdd} 2300.000n {1*vdd} 2302.000n {0*vdd} 2500.000n {0*vdd} 2502.000n {1*vdd} 2700.000n {1*vdd} 2702.000n {0*vdd} 2900.000n {0*vdd} 2902.000n {1*vdd} 3100.000n {1*vdd} 3102.000n {0*vdd} 3300.000n {0*vdd} 3302.000n {1*vdd} 3500.000n {1*vdd} 3502.000n {0*vdd} 7100.000n {0*vdd} 7102.000n {1*vdd} 7300.000n {1*vdd} 7302.000n {0*vdd} 7500.000n {0*vdd} 7502.000n {1*vdd} 7700.000n {1*vdd} 7702.000n {0*vdd})
RD14 D14_SRC D14 1k
VD15 D15_SRC 0 pwl(0.000n {0*vdd} 700.000n {0*vdd} 702.000n {1*vdd} 900.000n {1*vdd} 902.000n {0*vdd} 1100.000n {0*vdd} 1102.000n {1*vdd} 1300.000n {1*vdd} 1302.000n {0*vdd} 1500.000n {0*vdd} 1502.000n {1*vdd} 1700.000n {1*vdd} 1702.000n {0*vdd} 1900.000n {0*vdd} 1902.000n {1*vdd} 2100.000n {1*vdd} 2102.000n {0*vdd} 2300.000n {0*vdd} 2302.000n {1*vdd} 2500.000n {1*vdd} 2502.000n {0*vdd} 2700.000n {0*vdd} 2702.000n {1*vdd} 2900.000n {1*vdd} 2902.000n {0*vdd} 3100.000n {0*vdd} 3102.000n {1*vdd} 3300.000n {1*vdd} 3302.000n {0*vdd} 3500.000n {0*vdd} 3502.000n {1*vdd} 3700.000n {1*vdd} 3702.000n {0*vdd} 6900.000n {0*vdd} 6902.000n {1*vdd} 7100.000n {1*vdd} 7102.000n {0*vdd} 7300.000n {0*vdd} 7302.000n {1*vdd} 7500.000n {1*vdd} 7502.000n {0*vdd})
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

.option method=gear
.csparam half={vdd/2}

.save v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) i(VDD)
.tran 0.5n 8800.0n 0 4n

.control
run
let errors = 0
meas tran c0_0 find v(Q0) at=4120.0n
let errors = errors + abs((c0_0 gt $&half) - 1)
meas tran c0_1 find v(Q1) at=4120.0n
let errors = errors + abs((c0_1 gt $&half) - 0)
meas tran c0_2 find v(Q2) at=4120.0n
let errors = errors + abs((c0_2 gt $&half) - 1)
meas tran c0_3 find v(Q3) at=4120.0n
let errors = errors + abs((c0_3 gt $&half) - 0)
meas tran c0_4 find v(Q4) at=4120.0n
let errors = errors + abs((c0_4 gt $&half) - 1)
meas tran c0_5 find v(Q5) at=4120.0n
let errors = errors + abs((c0_5 gt $&half) - 0)
meas tran c0_6 find v(Q6) at=4120.0n
let errors = errors + abs((c0_6 gt $&half) - 1)
meas tran c0_7 find v(Q7) at=4120.0n
let errors = errors + abs((c0_7 gt $&half) - 0)
meas tran c0_8 find v(Q8) at=4120.0n
let errors = errors + abs((c0_8 gt $&half) - 1)
meas tran c0_9 find v(Q9) at=4120.0n
let errors = errors + abs((c0_9 gt $&half) - 0)
meas tran c0_10 find v(Q10) at=4120.0n
let errors = errors + abs((c0_10 gt $&half) - 1)
meas tran c0_11 find v(Q11) at=4120.0n
let errors = errors + abs((c0_11 gt $&half) - 0)
meas tran c0_12 find v(Q12) at=4120.0n
let errors = errors + abs((c0_12 gt $&half) - 1)
meas tran c0_13 find v(Q13) at=4120.0n
let errors = errors + abs((c0_13 gt $&half) - 0)
meas tran c0_14 find v(Q14) at=4120.0n
let errors = errors + abs((c0_14 gt $&half) - 1)
meas tran c0_15 find v(Q15) at=4120.0n
let errors = errors + abs((c0_15 gt $&half) - 0)
meas tran c1_0 find v(Q0) at=4320.0n
let errors = errors + abs((c1_0 gt $&half) - 0)
meas tran c1_1 find v(Q1) at=4320.0n
let errors = errors + abs((c1_1 gt $&half) - 1)
meas tran c1_2 find v(Q2) at=4320.0n
let errors = errors + abs((c1_2 gt $&half) - 0)
meas tran c1_3 find v(Q3) at=4320.0n
let errors = errors + abs((c1_3 gt $&half) - 1)
meas tran c1_4 find v(Q4) at=4320.0n
let errors = errors + abs((c1_4 gt $&half) - 0)
meas tran c1_5 find v(Q5) at=4320.0n
let errors = errors + abs((c1_5 gt $&half) - 1)
meas tran c1_6 find v(Q6) at=4320.0n
let errors = errors + abs((c1_6 gt $&half) - 0)
meas tran c1_7 find v(Q7) at=4320.0n
let errors = errors + abs((c1_7 gt $&half) - 1)
meas tran c1_8 find v(Q8) at=4320.0n
let errors = errors + abs((c1_8 gt $&half) - 0)
meas tran c1_9 find v(Q9) at=4320.0n
let errors = errors + abs((c1_9 gt $&half) - 1)
meas tran c1_10 find v(Q10) at=4320.0n
let errors = errors + abs((c1_10 gt $&half) - 0)
meas tran c1_11 find v(Q11) at=4320.0n
let errors = errors + abs((c1_11 gt $&half) - 1)
meas tran c1_12 find v(Q12) at=4320.0n
let errors = errors + abs((c1_12 gt $&half) - 0)
meas tran c1_13 find v(Q13) at=4320.0n
let errors = errors + abs((c1_13 gt $&half) - 1)
meas tran c1_14 find v(Q14) at=4320.0n
let errors = errors + abs((c1_14 gt $&half) - 0)
meas tran c1_15 find v(Q15) at=4320.0n
let errors = errors + abs((c1_15 gt $&half) - 1)
meas tran c2_0 find v(Q0) at=4520.0n
let errors = errors + abs((c2_0 gt $&half) - 1)
meas tran c2_1 find v(Q1) at=4520.0n
let errors = errors + abs((c2_1 gt $&half) - 0)
meas tran c2_2 find v(Q2) at=4520.0n
let errors = errors + abs((c2_2 gt $&half) - 1)
meas tran c2_3 find v(Q3) at=4520.0n
let errors = errors + abs((c2_3 gt $&half) - 0)
meas tran c2_4 find v(Q4) at=4520.0n
let errors = errors + abs((c2_4 gt $&half) - 1)
meas tran c2_5 find v(Q5) at=4520.0n
let errors = errors + abs((c2_5 gt $&half) - 0)
meas tran c2_6 find v(Q6) at=4520.0n
let errors = errors + abs((c2_6 gt $&half) - 1)
meas tran c2_7 find v(Q7) at=4520.0n
let errors = errors + abs((c2_7 gt $&half) - 0)
meas tran c2_8 find v(Q8) at=4520.0n
let errors = errors + abs((c2_8 gt $&half) - 1)
meas tran c2_9 find v(Q9) at=4520.0n
let errors = errors + abs((c2_9 gt $&half) - 0)
meas tran c2_10 find v(Q10) at=4520.0n
let errors = errors + abs((c2_10 gt $&half) - 1)
meas tran c2_11 find v(Q11) at=4520.0n
let errors = errors + abs((c2_11 gt $&half) - 0)
meas tran c2_12 find v(Q12) at=4520.0n
let errors = errors + abs((c2_12 gt $&half) - 1)
meas tran c2_13 find v(Q13) at=4520.0n
let errors = errors + abs((c2_13 gt $&half) - 0)
meas tran c2_14 find v(Q14) at=4520.0n
let errors = errors + abs((c2_14 gt $&half) - 1)
meas tran c2_15 find v(Q15) at=4520.0n
let errors = errors + abs((c2_15 gt $&half) - 0)
meas tran c3_0 find v(Q0) at=4720.0n
let errors = errors + abs((c3_0 gt $&half) - 0)
meas tran c3_1 find v(Q1) at=4720.0n
let errors = errors + abs((c3_1 gt $&half) - 1)
meas tran c3_2 find v(Q2) at=4720.0n
let errors = errors + abs((c3_2 gt $&half) - 0)
meas tran c3_3 find v(Q3) at=4720.0n
let errors = errors + abs((c3_3 gt $&half) - 1)
meas tran c3_4 find v(Q4) at=4720.0n
let errors = errors + abs((c3_4 gt $&half) - 0)
meas tran c3_5 find v(Q5) at=4720.0n
let errors = errors + abs((c3_5 gt $&half) - 1)
meas tran c3_6 find v(Q6) at=4720.0n
let errors = errors + abs((c3_6 gt $&half) - 0)
meas tran c3_7 find v(Q7) at=4720.0n
let errors = errors + abs((c3_7 gt $&half) - 1)
meas tran c3_8 find v(Q8) at=4720.0n
let errors = errors + abs((c3_8 gt $&half) - 0)
meas tran c3_9 find v(Q9) at=4720.0n
let errors = errors + abs((c3_9 gt $&half) - 1)
meas tran c3_10 find v(Q10) at=4720.0n
let errors = errors + abs((c3_10 gt $&half) - 0)
meas tran c3_11 find v(Q11) at=4720.0n
let errors = errors + abs((c3_11 gt $&half) - 1)
meas tran c3_12 find v(Q12) at=4720.0n
let errors = errors + abs((c3_12 gt $&half) - 0)
meas tran c3_13 find v(Q13) at=4720.0n
let errors = errors + abs((c3_13 gt $&half) - 1)
meas tran c3_14 find v(Q14) at=4720.0n
let errors = errors + abs((c3_14 gt $&half) - 0)
meas tran c3_15 find v(Q15) at=4720.0n
let errors = errors + abs((c3_15 gt $&half) - 1)
meas tran c4_0 find v(Q0) at=4920.0n
let errors = errors + abs((c4_0 gt $&half) - 1)
meas tran c4_1 find v(Q1) at=4920.0n
let errors = errors + abs((c4_1 gt $&half) - 0)
meas tran c4_2 find v(Q2) at=4920.0n
let errors = errors + abs((c4_2 gt $&half) - 1)
meas tran c4_3 find v(Q3) at=4920.0n
let errors = errors + abs((c4_3 gt $&half) - 0)
meas tran c4_4 find v(Q4) at=4920.0n
let errors = errors + abs((c4_4 gt $&half) - 1)
meas tran c4_5 find v(Q5) at=4920.0n
let errors = errors + abs((c4_5 gt $&half) - 0)
meas tran c4_6 find v(Q6) at=4920.0n
let errors = errors + abs((c4_6 gt $&half) - 1)
meas tran c4_7 find v(Q7) at=4920.0n
let errors = errors + abs((c4_7 gt $&half) - 0)
meas tran c4_8 find v(Q8) at=4920.0n
let errors = errors + abs((c4_8 gt $&half) - 1)
meas tran c4_9 find v(Q9) at=4920.0n
let errors = errors + abs((c4_9 gt $&half) - 0)
meas tran c4_10 find v(Q10) at=4920.0n
let errors = errors + abs((c4_10 gt $&half) - 1)
meas tran c4_11 find v(Q11) at=4920.0n
let errors = errors + abs((c4_11 gt $&half) - 0)
meas tran c4_12 find v(Q12) at=4920.0n
let errors = errors + abs((c4_12 gt $&half) - 1)
meas tran c4_13 find v(Q13) at=4920.0n
let errors = errors + abs((c4_13 gt $&half) - 0)
meas tran c4_14 find v(Q14) at=4920.0n
let errors = errors + abs((c4_14 gt $&half) - 1)
meas tran c4_15 find v(Q15) at=4920.0n
let errors = errors + abs((c4_15 gt $&half) - 0)
meas tran c5_0 find v(Q0) at=5120.0n
let errors = errors + abs((c5_0 gt $&half) - 0)
meas tran c5_1 find v(Q1) at=5120.0n
let errors = errors + abs((c5_1 gt $&half) - 1)
meas tran c5_2 find v(Q2) at=5120.0n
let errors = errors + abs((c5_2 gt $&half) - 0)
meas tran c5_3 find v(Q3) at=5120.0n
let errors = errors + abs((c5_3 gt $&half) - 1)
meas tran c5_4 find v(Q4) at=5120.0n
let errors = errors + abs((c5_4 gt $&half) - 0)
meas tran c5_5 find v(Q5) at=5120.0n
let errors = errors + abs((c5_5 gt $&half) - 1)
meas tran c5_6 find v(Q6) at=5120.0n
let errors = errors + abs((c5_6 gt $&half) - 0)
meas tran c5_7 find v(Q7) at=5120.0n
let errors = errors + abs((c5_7 gt $&half) - 1)
meas tran c5_8 find v(Q8) at=5120.0n
let errors = errors + abs((c5_8 gt $&half) - 0)
meas tran c5_9 find v(Q9) at=5120.0n
let errors = errors + abs((c5_9 gt $&half) - 1)
meas tran c5_10 find v(Q10) at=5120.0n
let errors = errors + abs((c5_10 gt $&half) - 0)
meas tran c5_11 find v(Q11) at=5120.0n
let errors = errors + abs((c5_11 gt $&half) - 1)
meas tran c5_12 find v(Q12) at=5120.0n
let errors = errors + abs((c5_12 gt $&half) - 0)
meas tran c5_13 find v(Q13) at=5120.0n
let errors = errors + abs((c5_13 gt $&half) - 1)
meas tran c5_14 find v(Q14) at=5120.0n
let errors = errors + abs((c5_14 gt $&half) - 0)
meas tran c5_15 find v(Q15) at=5120.0n
let errors = errors + abs((c5_15 gt $&half) - 1)
meas tran c6_0 find v(Q0) at=5320.0n
let errors = errors + abs((c6_0 gt $&half) - 1)
meas tran c6_1 find v(Q1) at=5320.0n
let errors = errors + abs((c6_1 gt $&half) - 0)
meas tran c6_2 find v(Q2) at=5320.0n
let errors = errors + abs((c6_2 gt $&half) - 1)
meas tran c6_3 find v(Q3) at=5320.0n
let errors = errors + abs((c6_3 gt $&half) - 0)
meas tran c6_4 find v(Q4) at=5320.0n
let errors = errors + abs((c6_4 gt $&half) - 1)
meas tran c6_5 find v(Q5) at=5320.0n
let errors = errors + abs((c6_5 gt $&half) - 0)
meas tran c6_6 find v(Q6) at=5320.0n
let errors = errors + abs((c6_6 gt $&half) - 1)
meas tran c6_7 find v(Q7) at=5320.0n
let errors = errors + abs((c6_7 gt $&half) - 0)
meas tran c6_8 find v(Q8) at=5320.0n
let errors = errors + abs((c6_8 gt $&half) - 1)
meas tran c6_9 find v(Q9) at=5320.0n
let errors = errors + abs((c6_9 gt $&half) - 0)
meas tran c6_10 find v(Q10) at=5320.0n
let errors = errors + abs((c6_10 gt $&half) - 1)
meas tran c6_11 find v(Q11) at=5320.0n
let errors = errors + abs((c6_11 gt $&half) - 0)
meas tran c6_12 find v(Q12) at=5320.0n
let errors = errors + abs((c6_12 gt $&half) - 1)
meas tran c6_13 find v(Q13) at=5320.0n
let errors = errors + abs((c6_13 gt $&half) - 0)
meas tran c6_14 find v(Q14) at=5320.0n
let errors = errors + abs((c6_14 gt $&half) - 1)
meas tran c6_15 find v(Q15) at=5320.0n
let errors = errors + abs((c6_15 gt $&half) - 0)
meas tran c7_0 find v(Q0) at=5520.0n
let errors = errors + abs((c7_0 gt $&half) - 0)
meas tran c7_1 find v(Q1) at=5520.0n
let errors = errors + abs((c7_1 gt $&half) - 1)
meas tran c7_2 find v(Q2) at=5520.0n
let errors = errors + abs((c7_2 gt $&half) - 0)
meas tran c7_3 find v(Q3) at=5520.0n
let errors = errors + abs((c7_3 gt $&half) - 1)
meas tran c7_4 find v(Q4) at=5520.0n
let errors = errors + abs((c7_4 gt $&half) - 0)
meas tran c7_5 find v(Q5) at=5520.0n
let errors = errors + abs((c7_5 gt $&half) - 1)
meas tran c7_6 find v(Q6) at=5520.0n
let errors = errors + abs((c7_6 gt $&half) - 0)
meas tran c7_7 find v(Q7) at=5520.0n
let errors = errors + abs((c7_7 gt $&half) - 1)
meas tran c7_8 find v(Q8) at=5520.0n
let errors = errors + abs((c7_8 gt $&half) - 0)
meas tran c7_9 find v(Q9) at=5520.0n
let errors = errors + abs((c7_9 gt $&half) - 1)
meas tran c7_10 find v(Q10) at=5520.0n
let errors = errors + abs((c7_10 gt $&half) - 0)
meas tran c7_11 find v(Q11) at=5520.0n
let errors = errors + abs((c7_11 gt $&half) - 1)
meas tran c7_12 find v(Q12) at=5520.0n
let errors = errors + abs((c7_12 gt $&half) - 0)
meas tran c7_13 find v(Q13) at=5520.0n
let errors = errors + abs((c7_13 gt $&half) - 1)
meas tran c7_14 find v(Q14) at=5520.0n
let errors = errors + abs((c7_14 gt $&half) - 0)
meas tran c7_15 find v(Q15) at=5520.0n
let errors = errors + abs((c7_15 gt $&half) - 1)
meas tran c8_0 find v(Q0) at=5720.0n
let errors = errors + abs((c8_0 gt $&half) - 1)
meas tran c8_1 find v(Q1) at=5720.0n
let errors = errors + abs((c8_1 gt $&half) - 0)
meas tran c8_2 find v(Q2) at=5720.0n
let errors = errors + abs((c8_2 gt $&half) - 1)
meas tran c8_3 find v(Q3) at=5720.0n
let errors = errors + abs((c8_3 gt $&half) - 0)
meas tran c8_4 find v(Q4) at=5720.0n
let errors = errors + abs((c8_4 gt $&half) - 1)
meas tran c8_5 find v(Q5) at=5720.0n
let errors = errors + abs((c8_5 gt $&half) - 0)
meas tran c8_6 find v(Q6) at=5720.0n
let errors = errors + abs((c8_6 gt $&half) - 1)
meas tran c8_7 find v(Q7) at=5720.0n
let errors = errors + abs((c8_7 gt $&half) - 0)
meas tran c8_8 find v(Q8) at=5720.0n
let errors = errors + abs((c8_8 gt $&half) - 1)
meas tran c8_9 find v(Q9) at=5720.0n
let errors = errors + abs((c8_9 gt $&half) - 0)
meas tran c8_10 find v(Q10) at=5720.0n
let errors = errors + abs((c8_10 gt $&half) - 1)
meas tran c8_11 find v(Q11) at=5720.0n
let errors = errors + abs((c8_11 gt $&half) - 0)
meas tran c8_12 find v(Q12) at=5720.0n
let errors = errors + abs((c8_12 gt $&half) - 1)
meas tran c8_13 find v(Q13) at=5720.0n
let errors = errors + abs((c8_13 gt $&half) - 0)
meas tran c8_14 find v(Q14) at=5720.0n
let errors = errors + abs((c8_14 gt $&half) - 1)
meas tran c8_15 find v(Q15) at=5720.0n
let errors = errors + abs((c8_15 gt $&half) - 0)
meas tran c9_0 find v(Q0) at=5920.0n
let errors = errors + abs((c9_0 gt $&half) - 0)
meas tran c9_1 find v(Q1) at=5920.0n
let errors = errors + abs((c9_1 gt $&half) - 1)
meas tran c9_2 find v(Q2) at=5920.0n
let errors = errors + abs((c9_2 gt $&half) - 0)
meas tran c9_3 find v(Q3) at=5920.0n
let errors = errors + abs((c9_3 gt $&half) - 1)
meas tran c9_4 find v(Q4) at=5920.0n
let errors = errors + abs((c9_4 gt $&half) - 0)
meas tran c9_5 find v(Q5) at=5920.0n
let errors = errors + abs((c9_5 gt $&half) - 1)
meas tran c9_6 find v(Q6) at=5920.0n
let errors = errors + abs((c9_6 gt $&half) - 0)
meas tran c9_7 find v(Q7) at=5920.0n
let errors = errors + abs((c9_7 gt $&half) - 1)
meas tran c9_8 find v(Q8) at=5920.0n
let errors = errors + abs((c9_8 gt $&half) - 0)
meas tran c9_9 find v(Q9) at=5920.0n
let errors = errors + abs((c9_9 gt $&half) - 1)
meas tran c9_10 find v(Q10) at=5920.0n
let errors = errors + abs((c9_10 gt $&half) - 0)
meas tran c9_11 find v(Q11) at=5920.0n
let errors = errors + abs((c9_11 gt $&half) - 1)
meas tran c9_12 find v(Q12) at=5920.0n
let errors = errors + abs((c9_12 gt $&half) - 0)
meas tran c9_13 find v(Q13) at=5920.0n
let errors = errors + abs((c9_13 gt $&half) - 1)
meas tran c9_14 find v(Q14) at=5920.0n
let errors = errors + abs((c9_14 gt $&half) - 0)
meas tran c9_15 find v(Q15) at=5920.0n
let errors = errors + abs((c9_15 gt $&half) - 1)
meas tran c10_0 find v(Q0) at=6120.0n
let errors = errors + abs((c10_0 gt $&half) - 1)
meas tran c10_1 find v(Q1) at=6120.0n
let errors = errors + abs((c10_1 gt $&half) - 0)
meas tran c10_2 find v(Q2) at=6120.0n
let errors = errors + abs((c10_2 gt $&half) - 1)
meas tran c10_3 find v(Q3) at=6120.0n
let errors = errors + abs((c10_3 gt $&half) - 0)
meas tran c10_4 find v(Q4) at=6120.0n
let errors = errors + abs((c10_4 gt $&half) - 1)
meas tran c10_5 find v(Q5) at=6120.0n
let errors = errors + abs((c10_5 gt $&half) - 0)
meas tran c10_6 find v(Q6) at=6120.0n
let errors = errors + abs((c10_6 gt $&half) - 1)
meas tran c10_7 find v(Q7) at=6120.0n
let errors = errors + abs((c10_7 gt $&half) - 0)
meas tran c10_8 find v(Q8) at=6120.0n
let errors = errors + abs((c10_8 gt $&half) - 1)
meas tran c10_9 find v(Q9) at=6120.0n
let errors = errors + abs((c10_9 gt $&half) - 0)
meas tran c10_10 find v(Q10) at=6120.0n
let errors = errors + abs((c10_10 gt $&half) - 1)
meas tran c10_11 find v(Q11) at=6120.0n
let errors = errors + abs((c10_11 gt $&half) - 0)
meas tran c10_12 find v(Q12) at=6120.0n
let errors = errors + abs((c10_12 gt $&half) - 1)
meas tran c10_13 find v(Q13) at=6120.0n
let errors = errors + abs((c10_13 gt $&half) - 0)
meas tran c10_14 find v(Q14) at=6120.0n
let errors = errors + abs((c10_14 gt $&half) - 1)
meas tran c10_15 find v(Q15) at=6120.0n
let errors = errors + abs((c10_15 gt $&half) - 0)
meas tran c11_0 find v(Q0) at=6320.0n
let errors = errors + abs((c11_0 gt $&half) - 0)
meas tran c11_1 find v(Q1) at=6320.0n
let errors = errors + abs((c11_1 gt $&half) - 1)
meas tran c11_2 find v(Q2) at=6320.0n
let errors = errors + abs((c11_2 gt $&half) - 0)
meas tran c11_3 find v(Q3) at=6320.0n
let errors = errors + abs((c11_3 gt $&half) - 1)
meas tran c11_4 find v(Q4) at=6320.0n
let errors = errors + abs((c11_4 gt $&half) - 0)
meas tran c11_5 find v(Q5) at=6320.0n
let errors = errors + abs((c11_5 gt $&half) - 1)
meas tran c11_6 find v(Q6) at=6320.0n
let errors = errors + abs((c11_6 gt $&half) - 0)
meas tran c11_7 find v(Q7) at=6320.0n
let errors = errors + abs((c11_7 gt $&half) - 1)
meas tran c11_8 find v(Q8) at=6320.0n
let errors = errors + abs((c11_8 gt $&half) - 0)
meas tran c11_9 find v(Q9) at=6320.0n
let errors = errors + abs((c11_9 gt $&half) - 1)
meas tran c11_10 find v(Q10) at=6320.0n
let errors = errors + abs((c11_10 gt $&half) - 0)
meas tran c11_11 find v(Q11) at=6320.0n
let errors = errors + abs((c11_11 gt $&half) - 1)
meas tran c11_12 find v(Q12) at=6320.0n
let errors = errors + abs((c11_12 gt $&half) - 0)
meas tran c11_13 find v(Q13) at=6320.0n
let errors = errors + abs((c11_13 gt $&half) - 1)
meas tran c11_14 find v(Q14) at=6320.0n
let errors = errors + abs((c11_14 gt $&half) - 0)
meas tran c11_15 find v(Q15) at=6320.0n
let errors = errors + abs((c11_15 gt $&half) - 1)
meas tran c12_0 find v(Q0) at=6520.0n
let errors = errors + abs((c12_0 gt $&half) - 1)
meas tran c12_1 find v(Q1) at=6520.0n
let errors = errors + abs((c12_1 gt $&half) - 0)
meas tran c12_2 find v(Q2) at=6520.0n
let errors = errors + abs((c12_2 gt $&half) - 1)
meas tran c12_3 find v(Q3) at=6520.0n
let errors = errors + abs((c12_3 gt $&half) - 0)
meas tran c12_4 find v(Q4) at=6520.0n
let errors = errors + abs((c12_4 gt $&half) - 1)
meas tran c12_5 find v(Q5) at=6520.0n
let errors = errors + abs((c12_5 gt $&half) - 0)
meas tran c12_6 find v(Q6) at=6520.0n
let errors = errors + abs((c12_6 gt $&half) - 1)
meas tran c12_7 find v(Q7) at=6520.0n
let errors = errors + abs((c12_7 gt $&half) - 0)
meas tran c12_8 find v(Q8) at=6520.0n
let errors = errors + abs((c12_8 gt $&half) - 1)
meas tran c12_9 find v(Q9) at=6520.0n
let errors = errors + abs((c12_9 gt $&half) - 0)
meas tran c12_10 find v(Q10) at=6520.0n
let errors = errors + abs((c12_10 gt $&half) - 1)
meas tran c12_11 find v(Q11) at=6520.0n
let errors = errors + abs((c12_11 gt $&half) - 0)
meas tran c12_12 find v(Q12) at=6520.0n
let errors = errors + abs((c12_12 gt $&half) - 1)
meas tran c12_13 find v(Q13) at=6520.0n
let errors = errors + abs((c12_13 gt $&half) - 0)
meas tran c12_14 find v(Q14) at=6520.0n
let errors = errors + abs((c12_14 gt $&half) - 1)
meas tran c12_15 find v(Q15) at=6520.0n
let errors = errors + abs((c12_15 gt $&half) - 0)
meas tran c13_0 find v(Q0) at=6720.0n
let errors = errors + abs((c13_0 gt $&half) - 0)
meas tran c13_1 find v(Q1) at=6720.0n
let errors = errors + abs((c13_1 gt $&half) - 1)
meas tran c13_2 find v(Q2) at=6720.0n
let errors = errors + abs((c13_2 gt $&half) - 0)
meas tran c13_3 find v(Q3) at=6720.0n
let errors = errors + abs((c13_3 gt $&half) - 1)
meas tran c13_4 find v(Q4) at=6720.0n
let errors = errors + abs((c13_4 gt $&half) - 0)
meas tran c13_5 find v(Q5) at=6720.0n
let errors = errors + abs((c13_5 gt $&half) - 1)
meas tran c13_6 find v(Q6) at=6720.0n
let errors = errors + abs((c13_6 gt $&half) - 0)
meas tran c13_7 find v(Q7) at=6720.0n
let errors = errors + abs((c13_7 gt $&half) - 1)
meas tran c13_8 find v(Q8) at=6720.0n
let errors = errors + abs((c13_8 gt $&half) - 0)
meas tran c13_9 find v(Q9) at=6720.0n
let errors = errors + abs((c13_9 gt $&half) - 1)
meas tran c13_10 find v(Q10) at=6720.0n
let errors = errors + abs((c13_10 gt $&half) - 0)
meas tran c13_11 find v(Q11) at=6720.0n
let errors = errors + abs((c13_11 gt $&half) - 1)
meas tran c13_12 find v(Q12) at=6720.0n
let errors = errors + abs((c13_12 gt $&half) - 0)
meas tran c13_13 find v(Q13) at=6720.0n
let errors = errors + abs((c13_13 gt $&half) - 1)
meas tran c13_14 find v(Q14) at=6720.0n
let errors = errors + abs((c13_14 gt $&half) - 0)
meas tran c13_15 find v(Q15) at=6720.0n
let errors = errors + abs((c13_15 gt $&half) - 1)
meas tran c14_0 find v(Q0) at=6920.0n
let errors = errors + abs((c14_0 gt $&half) - 1)
meas tran c14_1 find v(Q1) at=6920.0n
let errors = errors + abs((c14_1 gt $&half) - 0)
meas tran c14_2 find v(Q2) at=6920.0n
let errors = errors + abs((c14_2 gt $&half) - 1)
meas tran c14_3 find v(Q3) at=6920.0n
let errors = errors + abs((c14_3 gt $&half) - 0)
meas tran c14_4 find v(Q4) at=6920.0n
let errors = errors + abs((c14_4 gt $&half) - 1)
meas tran c14_5 find v(Q5) at=6920.0n
let errors = errors + abs((c14_5 gt $&half) - 0)
meas tran c14_6 find v(Q6) at=6920.0n
let errors = errors + abs((c14_6 gt $&half) - 1)
meas tran c14_7 find v(Q7) at=6920.0n
let errors = errors + abs((c14_7 gt $&half) - 0)
meas tran c14_8 find v(Q8) at=6920.0n
let errors = errors + abs((c14_8 gt $&half) - 1)
meas tran c14_9 find v(Q9) at=6920.0n
let errors = errors + abs((c14_9 gt $&half) - 0)
meas tran c14_10 find v(Q10) at=6920.0n
let errors = errors + abs((c14_10 gt $&half) - 1)
meas tran c14_11 find v(Q11) at=6920.0n
let errors = errors + abs((c14_11 gt $&half) - 0)
meas tran c14_12 find v(Q12) at=6920.0n
let errors = errors + abs((c14_12 gt $&half) - 1)
meas tran c14_13 find v(Q13) at=6920.0n
let errors = errors + abs((c14_13 gt $&half) - 0)
meas tran c14_14 find v(Q14) at=6920.0n
let errors = errors + abs((c14_14 gt $&half) - 1)
meas tran c14_15 find v(Q15) at=6920.0n
let errors = errors + abs((c14_15 gt $&half) - 0)
meas tran c15_0 find v(Q0) at=7120.0n
let errors = errors + abs((c15_0 gt $&half) - 0)
meas tran c15_1 find v(Q1) at=7120.0n
let errors = errors + abs((c15_1 gt $&half) - 1)
meas tran c15_2 find v(Q2) at=7120.0n
let errors = errors + abs((c15_2 gt $&half) - 0)
meas tran c15_3 find v(Q3) at=7120.0n
let errors = errors + abs((c15_3 gt $&half) - 1)
meas tran c15_4 find v(Q4) at=7120.0n
let errors = errors + abs((c15_4 gt $&half) - 0)
meas tran c15_5 find v(Q5) at=7120.0n
let errors = errors + abs((c15_5 gt $&half) - 1)
meas tran c15_6 find v(Q6) at=7120.0n
let errors = errors + abs((c15_6 gt $&half) - 0)
meas tran c15_7 find v(Q7) at=7120.0n
let errors = errors + abs((c15_7 gt $&half) - 1)
meas tran c15_8 find v(Q8) at=7120.0n
let errors = errors + abs((c15_8 gt $&half) - 0)
meas tran c15_9 find v(Q9) at=7120.0n
let errors = errors + abs((c15_9 gt $&half) - 1)
meas tran c15_10 find v(Q10) at=7120.0n
let errors = errors + abs((c15_10 gt $&half) - 0)
meas tran c15_11 find v(Q11) at=7120.0n
let errors = errors + abs((c15_11 gt $&half) - 1)
meas tran c15_12 find v(Q12) at=7120.0n
let errors = errors + abs((c15_12 gt $&half) - 0)
meas tran c15_13 find v(Q13) at=7120.0n
let errors = errors + abs((c15_13 gt $&half) - 1)
meas tran c15_14 find v(Q14) at=7120.0n
let errors = errors + abs((c15_14 gt $&half) - 0)
meas tran c15_15 find v(Q15) at=7120.0n
let errors = errors + abs((c15_15 gt $&half) - 1)
meas tran c16_0 find v(Q0) at=8120.0n
let errors = errors + abs((c16_0 gt $&half) - 0)
meas tran c16_1 find v(Q1) at=8120.0n
let errors = errors + abs((c16_1 gt $&half) - 1)
meas tran c16_2 find v(Q2) at=8120.0n
let errors = errors + abs((c16_2 gt $&half) - 0)
meas tran c16_3 find v(Q3) at=8120.0n
let errors = errors + abs((c16_3 gt $&half) - 1)
meas tran c16_4 find v(Q4) at=8120.0n
let errors = errors + abs((c16_4 gt $&half) - 0)
meas tran c16_5 find v(Q5) at=8120.0n
let errors = errors + abs((c16_5 gt $&half) - 1)
meas tran c16_6 find v(Q6) at=8120.0n
let errors = errors + abs((c16_6 gt $&half) - 0)
meas tran c16_7 find v(Q7) at=8120.0n
let errors = errors + abs((c16_7 gt $&half) - 1)
meas tran c16_8 find v(Q8) at=8120.0n
let errors = errors + abs((c16_8 gt $&half) - 0)
meas tran c16_9 find v(Q9) at=8120.0n
let errors = errors + abs((c16_9 gt $&half) - 1)
meas tran c16_10 find v(Q10) at=8120.0n
let errors = errors + abs((c16_10 gt $&half) - 0)
meas tran c16_11 find v(Q11) at=8120.0n
let errors = errors + abs((c16_11 gt $&half) - 1)
meas tran c16_12 find v(Q12) at=8120.0n
let errors = errors + abs((c16_12 gt $&half) - 0)
meas tran c16_13 find v(Q13) at=8120.0n
let errors = errors + abs((c16_13 gt $&half) - 1)
meas tran c16_14 find v(Q14) at=8120.0n
let errors = errors + abs((c16_14 gt $&half) - 0)
meas tran c16_15 find v(Q15) at=8120.0n
let errors = errors + abs((c16_15 gt $&half) - 1)
meas tran c17_0 find v(Q0) at=8320.0n
let errors = errors + abs((c17_0 gt $&half) - 1)
meas tran c17_1 find v(Q1) at=8320.0n
let errors = errors + abs((c17_1 gt $&half) - 0)
meas tran c17_2 find v(Q2) at=8320.0n
let errors = errors + abs((c17_2 gt $&half) - 1)
meas tran c17_3 find v(Q3) at=8320.0n
let errors = errors + abs((c17_3 gt $&half) - 0)
meas tran c17_4 find v(Q4) at=8320.0n
let errors = errors + abs((c17_4 gt $&half) - 1)
meas tran c17_5 find v(Q5) at=8320.0n
let errors = errors + abs((c17_5 gt $&half) - 0)
meas tran c17_6 find v(Q6) at=8320.0n
let errors = errors + abs((c17_6 gt $&half) - 1)
meas tran c17_7 find v(Q7) at=8320.0n
let errors = errors + abs((c17_7 gt $&half) - 0)
meas tran c17_8 find v(Q8) at=8320.0n
let errors = errors + abs((c17_8 gt $&half) - 1)
meas tran c17_9 find v(Q9) at=8320.0n
let errors = errors + abs((c17_9 gt $&half) - 0)
meas tran c17_10 find v(Q10) at=8320.0n
let errors = errors + abs((c17_10 gt $&half) - 1)
meas tran c17_11 find v(Q11) at=8320.0n
let errors = errors + abs((c17_11 gt $&half) - 0)
meas tran c17_12 find v(Q12) at=8320.0n
let errors = errors + abs((c17_12 gt $&half) - 1)
meas tran c17_13 find v(Q13) at=8320.0n
let errors = errors + abs((c17_13 gt $&half) - 0)
meas tran c17_14 find v(Q14) at=8320.0n
let errors = errors + abs((c17_14 gt $&half) - 1)
meas tran c17_15 find v(Q15) at=8320.0n
let errors = errors + abs((c17_15 gt $&half) - 0)
meas tran c18_0 find v(Q0) at=8520.0n
let errors = errors + abs((c18_0 gt $&half) - 0)
meas tran c18_1 find v(Q1) at=8520.0n
let errors = errors + abs((c18_1 gt $&half) - 1)
meas tran c18_2 find v(Q2) at=8520.0n
let errors = errors + abs((c18_2 gt $&half) - 0)
meas tran c18_3 find v(Q3) at=8520.0n
let errors = errors + abs((c18_3 gt $&half) - 1)
meas tran c18_4 find v(Q4) at=8520.0n
let errors = errors + abs((c18_4 gt $&half) - 0)
meas tran c18_5 find v(Q5) at=8520.0n
let errors = errors + abs((c18_5 gt $&half) - 1)
meas tran c18_6 find v(Q6) at=8520.0n
let errors = errors + abs((c18_6 gt $&half) - 0)
meas tran c18_7 find v(Q7) at=8520.0n
let errors = errors + abs((c18_7 gt $&half) - 1)
meas tran c18_8 find v(Q8) at=8520.0n
let errors = errors + abs((c18_8 gt $&half) - 0)
meas tran c18_9 find v(Q9) at=8520.0n
let errors = errors + abs((c18_9 gt $&half) - 1)
meas tran c18_10 find v(Q10) at=8520.0n
let errors = errors + abs((c18_10 gt $&half) - 0)
meas tran c18_11 find v(Q11) at=8520.0n
let errors = errors + abs((c18_11 gt $&half) - 1)
meas tran c18_12 find v(Q12) at=8520.0n
let errors = errors + abs((c18_12 gt $&half) - 0)
meas tran c18_13 find v(Q13) at=8520.0n
let errors = errors + abs((c18_13 gt $&half) - 1)
meas tran c18_14 find v(Q14) at=8520.0n
let errors = errors + abs((c18_14 gt $&half) - 0)
meas tran c18_15 find v(Q15) at=8520.0n
let errors = errors + abs((c18_15 gt $&half) - 1)
meas tran c19_0 find v(Q0) at=8720.0n
let errors = errors + abs((c19_0 gt $&half) - 1)
meas tran c19_1 find v(Q1) at=8720.0n
let errors = errors + abs((c19_1 gt $&half) - 0)
meas tran c19_2 find v(Q2) at=8720.0n
let errors = errors + abs((c19_2 gt $&half) - 1)
meas tran c19_3 find v(Q3) at=8720.0n
let errors = errors + abs((c19_3 gt $&half) - 0)
meas tran c19_4 find v(Q4) at=8720.0n
let errors = errors + abs((c19_4 gt $&half) - 1)
meas tran c19_5 find v(Q5) at=8720.0n
let errors = errors + abs((c19_5 gt $&half) - 0)
meas tran c19_6 find v(Q6) at=8720.0n
let errors = errors + abs((c19_6 gt $&half) - 1)
meas tran c19_7 find v(Q7) at=8720.0n
let errors = errors + abs((c19_7 gt $&half) - 0)
meas tran c19_8 find v(Q8) at=8720.0n
let errors = errors + abs((c19_8 gt $&half) - 1)
meas tran c19_9 find v(Q9) at=8720.0n
let errors = errors + abs((c19_9 gt $&half) - 0)
meas tran c19_10 find v(Q10) at=8720.0n
let errors = errors + abs((c19_10 gt $&half) - 1)
meas tran c19_11 find v(Q11) at=8720.0n
let errors = errors + abs((c19_11 gt $&half) - 0)
meas tran c19_12 find v(Q12) at=8720.0n
let errors = errors + abs((c19_12 gt $&half) - 1)
meas tran c19_13 find v(Q13) at=8720.0n
let errors = errors + abs((c19_13 gt $&half) - 0)
meas tran c19_14 find v(Q14) at=8720.0n
let errors = errors + abs((c19_14 gt $&half) - 1)
meas tran c19_15 find v(Q15) at=8720.0n
let errors = errors + abs((c19_15 gt $&half) - 0)
echo "bit_errors = $&errors"
echo "bits_read = 320"
.endc
.end
