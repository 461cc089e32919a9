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
* Positive-edge master-slave flop. The master closes on the pin clock CP and
* its complement CPB for the NMOS, and on CKD (CP through two inverters) for
* the PMOS, so that at CLK fall the slave is shut before the master opens.
.subckt ctrl_dff D Q CP CPB CKD VDD VSS
XMN D CPB M VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XMP D CKD M VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.405 as=0.405 pd=3.81 ps=3.81
XMI M MB VDD VSS ctrl_inv wn=1 nn=1 wp=4 np=4
XMK MB MK VDD VSS ctrl_inv wn=0.42 nn=1 wp=0.42 np=1
XMKN MK CP M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XMKP MK CPB M VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* The slave PMOS is doubled because at sf the NMOS alone leaves S near the
* trip point of XSI, and CLK to Q stretches to tens of ns.
XSN MB CP S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XSP MB CPB S VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.405 as=0.405 pd=3.81 ps=3.81
XSI S Q VDD VSS ctrl_inv wn=1 nn=1 wp=4 np=4
XSK Q SK VDD VSS ctrl_inv wn=0.42 nn=1 wp=0.42 np=1
XSKN SK CPB S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XSKP SK CP S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
.ends ctrl_dff

* Input delay of four small inverters. It outlasts CP to CKD at every corner,
* which gives the pins zero hold time.
.subckt ctrl_dly A Y VDD VSS
X1 A n1 VDD VSS ctrl_inv wn=0.42 nn=1 wp=1 np=1
X2 n1 n2 VDD VSS ctrl_inv wn=0.42 nn=1 wp=1 np=1
X3 n2 n3 VDD VSS ctrl_inv wn=0.42 nn=1 wp=1 np=1
X4 n3 Y VDD VSS ctrl_inv wn=0.42 nn=1 wp=1 np=1
.ends ctrl_dly

* Output bit. The flop reloads its own Q unless RD is high.
.subckt ctrl_obit SO Q RD RDB CP CPB CKD VDD VSS
XI SO SOB VDD VSS ctrl_inv wn=1 nn=1 wp=2 np=2
XSN SOB RD X VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XSP SOB RDB X VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XHN Q RDB X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XHP Q RD X VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XF X Q CP CPB CKD VDD VSS ctrl_dff
.ends ctrl_obit

.subckt ctrl CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 SO8 SO9 SO10 SO11 SO12 SO13 SO14 SO15 AQ0 AQ1 AQ2 AQ3 WEQ D0Q D1Q D2Q D3Q D4Q D5Q D6Q D7Q D8Q D9Q D10Q D11Q D12Q D13Q D14Q D15Q CEQ PRE_N WLEN WBOOST WSTART Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS

* CLOCK BUFFERS
XPH CLK PH VDD VSS ctrl_inv wn=6 nn=6 wp=24 np=24
XPHW CLK PHW VDD VSS ctrl_inv wn=6 nn=6 wp=24 np=24
XCB1 CLK CPB1 VDD VSS ctrl_inv wn=4 nn=4 wp=12 np=12
XCD1 CPB1 CKD1 VDD VSS ctrl_inv wn=2 nn=2 wp=8 np=8
XCB2 CLK CPB2 VDD VSS ctrl_inv wn=4 nn=4 wp=12 np=12
XCD2 CPB2 CKD2 VDD VSS ctrl_inv wn=2 nn=2 wp=8 np=8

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
XCE1 CE CE1 VDD VSS ctrl_inv wn=0.42 nn=1 wp=1 np=1
XCE2 CE1 CE2 VDD VSS ctrl_inv wn=0.42 nn=1 wp=1 np=1
XCE3 CE2 CE3 VDD VSS ctrl_inv wn=0.42 nn=1 wp=1 np=1
XCE4 CE3 CE4 VDD VSS ctrl_inv wn=0.42 nn=1 wp=1 np=1
XRCE CE4 CEQ CLK CPB1 CKD1 VDD VSS ctrl_dff
XDWE WE WED VDD VSS ctrl_dly
XRWE WED WER CLK CPB1 CKD1 VDD VSS ctrl_dff

* ACTIVE STATE
* ACT is CE at this rise and the last one. CEQ is still the old sample when
* the ACT master closes, because it changes only after the slave opens.
XACN CE2 CEQ ACTDB VDD VSS ctrl_nand2 wn=0.42 nn=1 wp=1 np=1
XACI ACTDB ACTD VDD VSS ctrl_inv wn=0.42 nn=1 wp=1 np=1
XRAC ACTD ACT CLK CPB2 CKD2 VDD VSS ctrl_dff

* WRITE STATE
XWQN WER ACT WEQB VDD VSS ctrl_nand2 wn=1 nn=1 wp=2 np=2
XWQI WEQB WEQ VDD VSS ctrl_inv wn=2 nn=2 wp=6 np=6

* READ SELECT
* RD is late on purpose: it must not move before the output masters close.
XWEB WER WERB VDD VSS ctrl_inv wn=0.42 nn=1 wp=1 np=1
XRSN ACT WERB RD0 VDD VSS ctrl_nand2 wn=0.42 nn=1 wp=1 np=1
XRS1 RD0 RD1 VDD VSS ctrl_inv wn=0.42 nn=1 wp=1 np=1
XRS2 RD1 RD2 VDD VSS ctrl_inv wn=0.42 nn=1 wp=1 np=1
XRS3 RD2 RD VDD VSS ctrl_inv wn=1 nn=1 wp=4 np=4
XRS4 RD RDB VDD VSS ctrl_inv wn=1 nn=1 wp=4 np=4

* PRECHARGE AND WORDLINE ENABLE
* PRE_N rises with GB low in an active low phase, and at CLK rise it can fall
* only once WLENL reports WLEN low. RDY copies the PRE_N rise on three
* fingers with about 1.6 times the load per finger, so WLEN starts only when
* PRE_N is nearly at VDD. PH and PHW are split, and the PMOS of GB and of
* WLENB on them are wide, because at sf they set how fast PRE_N and WLEN
* fall after CLK rise.
XGB ACT PH GB VDD VSS ctrl_nand2 wn=8 nn=8 wp=16 np=16
XPPG PRE_N GB VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=60 ad=8.235 as=8.235 pd=77.47 ps=77.47
XPPH PRE_N WLENL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XPNG PRE_N GB np1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=16 ad=2.295 as=2.295 pd=21.59 ps=21.59
XPNH np1 WLENL VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=16 ad=2.295 as=2.295 pd=21.59 ps=21.59
XRDY GB RDY VDD VSS ctrl_inv wn=0.42 nn=1 wp=3 np=3

XWPH WLENB PHW VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=16 ad=2.295 as=2.295 pd=21.59 ps=21.59
XWPA WLENB ACT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XWPR WLENB RDY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XWNR WLENB RDY nw1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.215 as=1.215 pd=11.43 ps=11.43
XWNH nw1 PHW nw2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.215 as=1.215 pd=11.43 ps=11.43
XWNA nw2 ACT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.215 as=1.215 pd=11.43 ps=11.43
XWLD WLENB WLEN VDD VSS ctrl_inv wn=8 nn=8 wp=40 np=40
XWLL WLEN WLENL VDD VSS ctrl_inv wn=1 nn=1 wp=2 np=2

* WRITE BOOST AND START
* XBS and XBW copy the decoder's select pull-down and two fingers of the
* wordline driver, with XBD1 as about two fingers' share of the wordline load,
* so the boost waits for the wordline rise, which is PMOS-limited.
XBS WLEN WLEN WLEN SB VDD VSS ctrl_nand3 wn=1.26 nn=1 wp=1 np=1
XBW SB SW VDD VSS ctrl_inv wn=1 nn=1 wp=2 np=2
XBD1 SW SWB VDD VSS ctrl_inv wn=4 nn=4 wp=8 np=8
XBD2 SWB DLY VDD VSS ctrl_inv wn=1 nn=1 wp=4 np=4
XBN WEQ WLEN DLY WBB VDD VSS ctrl_nand3 wn=2 nn=2 wp=4 np=4
XBO WBB WBOOST VDD VSS ctrl_inv wn=1 nn=1 wp=4 np=4
XSD1 DLY DLYB VDD VSS ctrl_inv wn=1 nn=1 wp=1 np=1
XSD2 DLYB DLY2 VDD VSS ctrl_inv wn=1 nn=1 wp=1 np=1
XSN WEQ WLEN DLY2 WSB VDD VSS ctrl_nand3 wn=2 nn=2 wp=4 np=4
XSO WSB WSTART VDD VSS ctrl_inv wn=1 nn=1 wp=2 np=2

* OUTPUT REGISTER
XQ0 SO0 Q0 RD RDB CLK CPB2 CKD2 VDD VSS ctrl_obit
XQ1 SO1 Q1 RD RDB CLK CPB2 CKD2 VDD VSS ctrl_obit
XQ2 SO2 Q2 RD RDB CLK CPB2 CKD2 VDD VSS ctrl_obit
XQ3 SO3 Q3 RD RDB CLK CPB2 CKD2 VDD VSS ctrl_obit
XQ4 SO4 Q4 RD RDB CLK CPB2 CKD2 VDD VSS ctrl_obit
XQ5 SO5 Q5 RD RDB CLK CPB2 CKD2 VDD VSS ctrl_obit
XQ6 SO6 Q6 RD RDB CLK CPB2 CKD2 VDD VSS ctrl_obit
XQ7 SO7 Q7 RD RDB CLK CPB2 CKD2 VDD VSS ctrl_obit
XQ8 SO8 Q8 RD RDB CLK CPB2 CKD2 VDD VSS ctrl_obit
XQ9 SO9 Q9 RD RDB CLK CPB2 CKD2 VDD VSS ctrl_obit
XQ10 SO10 Q10 RD RDB CLK CPB2 CKD2 VDD VSS ctrl_obit
XQ11 SO11 Q11 RD RDB CLK CPB2 CKD2 VDD VSS ctrl_obit
XQ12 SO12 Q12 RD RDB CLK CPB2 CKD2 VDD VSS ctrl_obit
XQ13 SO13 Q13 RD RDB CLK CPB2 CKD2 VDD VSS ctrl_obit
XQ14 SO14 Q14 RD RDB CLK CPB2 CKD2 VDD VSS ctrl_obit
XQ15 SO15 Q15 RD RDB CLK CPB2 CKD2 VDD VSS ctrl_obit
.ends ctrl
