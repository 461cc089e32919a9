* GATES
* Junction areas follow the finger count, so that one line serves any width.
.subckt ctrl_inv A Y VDD VSS wn=1 nn=1 wp=2 np=2
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf={np} ad={0.135*wp*(np+1)/np} as={0.135*wp*(np+1)/np} pd={(np+1)*(wp/np+0.27)} ps={(np+1)*(wp/np+0.27)}
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf={nn} ad={0.135*wn*(nn+1)/nn} as={0.135*wn*(nn+1)/nn} pd={(nn+1)*(wn/nn+0.27)} ps={(nn+1)*(wn/nn+0.27)}
.ends ctrl_inv

.subckt ctrl_nand2 A B Y VDD VSS wn=1 nn=1 wp=2 np=2
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf={np} ad={0.135*wp*(np+1)/np} as={0.135*wp*(np+1)/np} pd={(np+1)*(wp/np+0.27)} ps={(np+1)*(wp/np+0.27)}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf={np} ad={0.135*wp*(np+1)/np} as={0.135*wp*(np+1)/np} pd={(np+1)*(wp/np+0.27)} ps={(np+1)*(wp/np+0.27)}
XNA Y A n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf={nn} ad={0.135*wn*(nn+1)/nn} as={0.135*wn*(nn+1)/nn} pd={(nn+1)*(wn/nn+0.27)} ps={(nn+1)*(wn/nn+0.27)}
XNB n1 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf={nn} ad={0.135*wn*(nn+1)/nn} as={0.135*wn*(nn+1)/nn} pd={(nn+1)*(wn/nn+0.27)} ps={(nn+1)*(wn/nn+0.27)}
.ends ctrl_nand2

.subckt ctrl_nand3 A B C Y VDD VSS wn=1 nn=1 wp=2 np=2
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf={np} ad={0.135*wp*(np+1)/np} as={0.135*wp*(np+1)/np} pd={(np+1)*(wp/np+0.27)} ps={(np+1)*(wp/np+0.27)}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf={np} ad={0.135*wp*(np+1)/np} as={0.135*wp*(np+1)/np} pd={(np+1)*(wp/np+0.27)} ps={(np+1)*(wp/np+0.27)}
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf={np} ad={0.135*wp*(np+1)/np} as={0.135*wp*(np+1)/np} pd={(np+1)*(wp/np+0.27)} ps={(np+1)*(wp/np+0.27)}
XNA Y A n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf={nn} ad={0.135*wn*(nn+1)/nn} as={0.135*wn*(nn+1)/nn} pd={(nn+1)*(wn/nn+0.27)} ps={(nn+1)*(wn/nn+0.27)}
XNB n1 B n2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf={nn} ad={0.135*wn*(nn+1)/nn} as={0.135*wn*(nn+1)/nn} pd={(nn+1)*(wn/nn+0.27)} ps={(nn+1)*(wn/nn+0.27)}
XNC n2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf={nn} ad={0.135*wn*(nn+1)/nn} as={0.135*wn*(nn+1)/nn} pd={(nn+1)*(wn/nn+0.27)} ps={(nn+1)*(wn/nn+0.27)}
.ends ctrl_nand3

* REGISTER
* Positive-edge master-slave flop. The slave NMOS is on the pin clock CP and
* the master PMOS on CKD (CP through two inverters), so that at CLK fall the
* slave is shut before the master opens. Keepers run on CPB and CKD to keep
* the pin load down.
.subckt ctrl_dff D Q CP CPB CKD VDD VSS
XMN D CPB M VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XMP D CKD M VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=4 ad=0.5063 as=0.5063 pd=5.1 ps=5.1
XMI M MB VDD VSS ctrl_inv wn=1 nn=1 wp=4 np=4
XMK MB MK VDD VSS ctrl_inv wn=0.42 nn=1 wp=0.42 np=1
XMKN MK CKD M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XMKP MK CPB M VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* The slave PMOS is doubled because at sf the NMOS alone leaves S near the
* trip point of XSI, and CLK to Q stretches to tens of ns.
XSN MB CP S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XSP MB CPB S VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.405 as=0.405 pd=3.81 ps=3.81
XSI S Q VDD VSS ctrl_inv wn=1 nn=1 wp=4 np=4
XSK Q SK VDD VSS ctrl_inv wn=0.42 nn=1 wp=0.42 np=1
XSKN SK CPB S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XSKP SK CKD S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
.ends ctrl_dff

* Input delay of four small inverters. It outlasts CP to CKD at every corner,
* which gives the pins zero hold time.
.subckt ctrl_dly A Y VDD VSS
X1 A n1 VDD VSS ctrl_inv wn=1 nn=1 wp=3 np=4
X2 n1 n2 VDD VSS ctrl_inv wn=1 nn=1 wp=3 np=4
X3 n2 n3 VDD VSS ctrl_inv wn=1 nn=1 wp=3 np=4
X4 n3 Y VDD VSS ctrl_inv wn=1 nn=1 wp=3 np=4
.ends ctrl_dly

* Output bit. The flop reloads its own Q unless RD is high.
.subckt ctrl_obit SO Q RD RDB CP CPB CKD VDD VSS
* The pass gates are wide, because at ss SO arrives only about 15 ns before CLK rise
XI SO SOB VDD VSS ctrl_inv wn=2 nn=1 wp=4 np=6
XSN SOB RD X VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.81 as=0.81 pd=6.81 ps=6.81
XSP SOB RDB X VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.675 as=0.675 pd=6.35 ps=6.35
XHN Q RDB X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XHP Q RD X VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XF X Q CP CPB CKD VDD VSS ctrl_dff
.ends ctrl_obit

.subckt ctrl CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 SO8 SO9 SO10 SO11 SO12 SO13 SO14 SO15 AQ0 AQ1 AQ2 AQ3 WEQ D0Q D1Q D2Q D3Q D4Q D5Q D6Q D7Q D8Q D9Q D10Q D11Q D12Q D13Q D14Q D15Q CEQ PRE_N WLEN WBOOST WSTART Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS

* CLOCK BUFFERS
XCB1 CLK CPB1 VDD VSS ctrl_inv wn=8 nn=4 wp=16 np=20
XCD1 CPB1 CKD1 VDD VSS ctrl_inv wn=2 nn=1 wp=16 np=20
XCB2 CLK CPB2 VDD VSS ctrl_inv wn=8 nn=4 wp=16 np=20
XCD2 CPB2 CKD2 VDD VSS ctrl_inv wn=2 nn=1 wp=16 np=20

* OUTPUT CLOCK
* The output register samples SO about 10 ns after CLK rise at ss, because
* there the read ends only about 15 ns before the rise. SO holds until PRE_N
* falls, and PRE_N waits for CKD3.
XOD1 CLK OD1 VDD VSS ctrl_inv wn=1 nn=1 wp=2 np=2
XOD2 OD1 OD2 VDD VSS ctrl_inv wn=1 nn=1 wp=2 np=2
XOD3 OD2 OD3 VDD VSS ctrl_inv wn=1 nn=1 wp=2 np=2
XOD4 OD3 CLKD VDD VSS ctrl_inv wn=4 nn=2 wp=8 np=8
XCB3 CLKD CPB3 VDD VSS ctrl_inv wn=8 nn=4 wp=16 np=20
XCD3 CPB3 CKD3 VDD VSS ctrl_inv wn=2 nn=1 wp=16 np=20

* ADDRESS REGISTER
XDA0 A0 A0D VDD VSS ctrl_dly
XDA1 A1 A1D VDD VSS ctrl_dly
XDA2 A2 A2D VDD VSS ctrl_dly
XDA3 A3 A3D VDD VSS ctrl_dly
XRA0 A0D AQ0 CLK CPB1 CKD1 VDD VSS ctrl_dff
XRA1 A1D AQ1 CLK CPB1 CKD1 VDD VSS ctrl_dff
XRA2 A2D AQ2 CLK CPB1 CKD1 VDD VSS ctrl_dff
XRA3 A3D AQ3 CLK CPB1 CKD1 VDD VSS ctrl_dff

* DATA REGISTER
XDD0 D0 D0D VDD VSS ctrl_dly
XDD1 D1 D1D VDD VSS ctrl_dly
XDD2 D2 D2D VDD VSS ctrl_dly
XDD3 D3 D3D VDD VSS ctrl_dly
XDD4 D4 D4D VDD VSS ctrl_dly
XDD5 D5 D5D VDD VSS ctrl_dly
XDD6 D6 D6D VDD VSS ctrl_dly
XDD7 D7 D7D VDD VSS ctrl_dly
XDD8 D8 D8D VDD VSS ctrl_dly
XDD9 D9 D9D VDD VSS ctrl_dly
XDD10 D10 D10D VDD VSS ctrl_dly
XDD11 D11 D11D VDD VSS ctrl_dly
XDD12 D12 D12D VDD VSS ctrl_dly
XDD13 D13 D13D VDD VSS ctrl_dly
XDD14 D14 D14D VDD VSS ctrl_dly
XDD15 D15 D15D VDD VSS ctrl_dly
XRD0 D0D D0Q CLK CPB1 CKD1 VDD VSS ctrl_dff
XRD1 D1D D1Q CLK CPB1 CKD1 VDD VSS ctrl_dff
XRD2 D2D D2Q CLK CPB1 CKD1 VDD VSS ctrl_dff
XRD3 D3D D3Q CLK CPB1 CKD1 VDD VSS ctrl_dff
XRD4 D4D D4Q CLK CPB1 CKD1 VDD VSS ctrl_dff
XRD5 D5D D5Q CLK CPB1 CKD1 VDD VSS ctrl_dff
XRD6 D6D D6Q CLK CPB1 CKD1 VDD VSS ctrl_dff
XRD7 D7D D7Q CLK CPB1 CKD1 VDD VSS ctrl_dff
XRD8 D8D D8Q CLK CPB1 CKD1 VDD VSS ctrl_dff
XRD9 D9D D9Q CLK CPB1 CKD1 VDD VSS ctrl_dff
XRD10 D10D D10Q CLK CPB1 CKD1 VDD VSS ctrl_dff
XRD11 D11D D11Q CLK CPB1 CKD1 VDD VSS ctrl_dff
XRD12 D12D D12Q CLK CPB1 CKD1 VDD VSS ctrl_dff
XRD13 D13D D13Q CLK CPB1 CKD1 VDD VSS ctrl_dff
XRD14 D14D D14Q CLK CPB1 CKD1 VDD VSS ctrl_dff
XRD15 D15D D15Q CLK CPB1 CKD1 VDD VSS ctrl_dff

* ENABLE REGISTERS
XCE1 CE CE1 VDD VSS ctrl_inv wn=1 nn=1 wp=1.5 np=2
XCE2 CE1 CE2 VDD VSS ctrl_inv wn=1 nn=1 wp=1.5 np=2
XCE3 CE2 CE3 VDD VSS ctrl_inv wn=1 nn=1 wp=1.5 np=2
XCE4 CE3 CE4 VDD VSS ctrl_inv wn=1 nn=1 wp=1.5 np=2
XRCE CE4 CEQ CLK CPB1 CKD1 VDD VSS ctrl_dff
XDWE WE WED VDD VSS ctrl_dly
XRWE WED WER CLK CPB1 CKD1 VDD VSS ctrl_dff

* ACTIVE STATE
* ACT is CE at this rise and the last one. CEQ is still the old sample when
* the ACT master closes, because it changes only after the slave opens.
XACN CE2 CEQ ACTDB VDD VSS ctrl_nand2 wn=0.42 nn=1 wp=1 np=1
XACI ACTDB ACTD VDD VSS ctrl_inv wn=0.42 nn=1 wp=1 np=1
XRAC ACTD ACT CLK CPB2 CKD2 VDD VSS ctrl_dff
XACB ACT ACTB VDD VSS ctrl_inv wn=2 nn=1 wp=3 np=4

* WRITE STATE
XWQN WER ACT WEQB VDD VSS ctrl_nand2 wn=2 nn=1 wp=4 np=4
* WEQ carries two select gates in each of the 16 write drivers, about 200 fF,
* and must settle within the high phase at sf
XWQI WEQB WEQ VDD VSS ctrl_inv wn=4 nn=2 wp=24 np=24

* READ SELECT
* RD is late on purpose: it must not move before the output masters close.
XWEB WER WERB VDD VSS ctrl_inv wn=0.42 nn=1 wp=1 np=1
XRSN ACT WERB RD0 VDD VSS ctrl_nand2 wn=0.42 nn=1 wp=1 np=1
XRS1 RD0 RD1 VDD VSS ctrl_inv wn=0.42 nn=1 wp=1 np=1
XRS2 RD1 RD1B VDD VSS ctrl_inv wn=0.42 nn=1 wp=1 np=1
XRS2B RD1B RD1C VDD VSS ctrl_inv wn=0.42 nn=1 wp=1 np=1
XRS2C RD1C RD2 VDD VSS ctrl_inv wn=0.42 nn=1 wp=1 np=1
XRS3 RD2 RD VDD VSS ctrl_inv wn=1 nn=1 wp=4 np=4
XRS4 RD RDB VDD VSS ctrl_inv wn=1 nn=1 wp=4 np=4

* PRECHARGE
* GCK is the only stage between CLK and the 144 um PRE_N driver, and its
* fall is an NMOS edge. PRE_N may fall only once WLEN is low and CKD3 is
* high, so the output masters have closed before SO collapses.
XCX CLK CKX VDD VSS ctrl_inv wn=4 nn=2 wp=40 np=52
XCY CLK CKY VDD VSS ctrl_inv wn=4 nn=2 wp=12 np=16
XGU GCK CKY VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=40 ad=4.428 as=4.428 pd=43.87 ps=43.87
XGA GCK ACT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XGD1 GCK CKX ng1 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=4.05 as=4.05 pd=31.35 ps=31.35
XGD2 ng1 ACT VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=4.05 as=4.05 pd=31.35 ps=31.35
XPU PRE_N GCK VDD VDD sky130_fd_pr__pfet_01v8 w=144 l=0.15 nf=192 ad=19.54 as=19.54 pd=196.9 ps=196.9
XPD1 PRE_N WLENL np1 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=2.025 as=2.025 pd=16.35 ps=16.35
XPD2 np1 GCK np2 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=2.025 as=2.025 pd=16.35 ps=16.35
XPD3 np2 CKD3 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=2.025 as=2.025 pd=16.35 ps=16.35
XPD4 PRE_N ACTB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54

* PRECHARGE REPLICA
* RDY is a copy of the PRE_N driver on the same gate. WG waits for RDY and
* PRE_N, which keeps PRE_N above 90% of VDD before WLEN passes 10%.
XYU RDY GCK VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=46 ad=4.966 as=4.966 pd=49.47 ps=49.47
XYD1 RDY CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XYD2 RDY ACTB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* WORDLINE ENABLE
* At CLK rise XWC pulls WLEN down straight from the pin at sf, and XEU3
* turns the driver off early at fs, where XWC alone loses to the PMOS.
XEU1 WG RDY VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=20 ad=2.268 as=2.268 pd=22.47 ps=22.47
XEU2 WG PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XEU3 WG CKY VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=10 ad=1.188 as=1.188 pd=11.77 ps=11.77
XED1 WG RDY ne1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=3.24 as=3.24 pd=24.81 ps=24.81
XED2 ne1 PRE_N VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=3.24 as=3.24 pd=24.81 ps=24.81
XWU WLEN WG VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=128 ad=13.06 as=13.06 pd=131.6 ps=131.6
XWD WLEN WG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.81 as=0.81 pd=6.81 ps=6.81
XWC WLEN CLK VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=2.43 as=2.43 pd=18.81 ps=18.81
XWLL WLEN WLENL VDD VSS ctrl_inv wn=0.42 nn=1 wp=3 np=4

* WRITE BOOST
XBN WLEN WEQ WBB VDD VSS ctrl_nand2 wn=2 nn=1 wp=2 np=2
XBO WBB WBOOST VDD VSS ctrl_inv wn=1 nn=1 wp=6 np=8

* WRITE START
* WSTART rises with WBOOST. The delay line and the write driver take 10 to 20 ns
* at the cold corners before WWLB or WWLA moves, by which time the boosted
* wordline is up, and a replica of the wordline rise made the pulse too late at sf.
XSO WBB WSTART VDD VSS ctrl_inv wn=1 nn=1 wp=6 np=8

* OUTPUT REGISTER
XQ0 SO0 Q0 RD RDB CLKD CPB3 CKD3 VDD VSS ctrl_obit
XQ1 SO1 Q1 RD RDB CLKD CPB3 CKD3 VDD VSS ctrl_obit
XQ2 SO2 Q2 RD RDB CLKD CPB3 CKD3 VDD VSS ctrl_obit
XQ3 SO3 Q3 RD RDB CLKD CPB3 CKD3 VDD VSS ctrl_obit
XQ4 SO4 Q4 RD RDB CLKD CPB3 CKD3 VDD VSS ctrl_obit
XQ5 SO5 Q5 RD RDB CLKD CPB3 CKD3 VDD VSS ctrl_obit
XQ6 SO6 Q6 RD RDB CLKD CPB3 CKD3 VDD VSS ctrl_obit
XQ7 SO7 Q7 RD RDB CLKD CPB3 CKD3 VDD VSS ctrl_obit
XQ8 SO8 Q8 RD RDB CLKD CPB3 CKD3 VDD VSS ctrl_obit
XQ9 SO9 Q9 RD RDB CLKD CPB3 CKD3 VDD VSS ctrl_obit
XQ10 SO10 Q10 RD RDB CLKD CPB3 CKD3 VDD VSS ctrl_obit
XQ11 SO11 Q11 RD RDB CLKD CPB3 CKD3 VDD VSS ctrl_obit
XQ12 SO12 Q12 RD RDB CLKD CPB3 CKD3 VDD VSS ctrl_obit
XQ13 SO13 Q13 RD RDB CLKD CPB3 CKD3 VDD VSS ctrl_obit
XQ14 SO14 Q14 RD RDB CLKD CPB3 CKD3 VDD VSS ctrl_obit
XQ15 SO15 Q15 RD RDB CLKD CPB3 CKD3 VDD VSS ctrl_obit
.ends ctrl
