* REGISTER
* Positive-edge master-slave flop. The slave NMOS is on the clock CP and
* the master PMOS on CKD (CP through two inverters), so that at CLK fall the
* slave is shut before the master opens. Keepers run on CPB and CKD to keep
* the clock load down. Here and in the rest of ctrl every NMOS is 1 um or
* wider: at 0.75 V, 0 C a 0.42 um NMOS is about 0.05 V further above threshold
* than a 1 um one, and under mismatch such gates stopped ACT and the output bits.
.subckt ctrl_dff D Q CP CPB CKD VDD VSS
XMN D CPB M VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XMP D CKD M VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=4 ad=0.5063 as=0.5063 pd=5.1 ps=5.1
XMIP MB M VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.675 as=0.675 pd=6.35 ps=6.35
XMIN MB M VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XMFP MK MB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XMFN MK MB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XMKN MK CKD M VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XMKP MK CPB M VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

* The slave PMOS is doubled because at sf the NMOS alone leaves S near the
* trip point of the slave inverter, and CLK to Q stretches to tens of ns.
XSN MB CP S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XSP MB CPB S VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.405 as=0.405 pd=3.81 ps=3.81
XSIP Q S VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.675 as=0.675 pd=6.35 ps=6.35
XSIN Q S VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XSFP SK Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XSFN SK Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XSKN SK CPB S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XSKP SK CKD S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
.ends ctrl_dff

* Latch, open while CK is low. Q is the inverse of D and QN follows D.
.subckt ctrl_latch D Q QN CK CKB VDD VSS
XIP1 p1 D VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=2 ad=0.3038 as=0.3038 pd=3.06 ps=3.06
XIP2 Q CK p1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=2 ad=0.3038 as=0.3038 pd=3.06 ps=3.06
XIN2 Q CKB n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XIN1 n1 D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XQIP QN Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
XQIN QN Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XKP1 p2 QN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XKP2 Q CKB p2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XKN2 Q CK n2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XKN1 n2 QN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
.ends ctrl_latch

* Input delay of four small inverters. It outlasts CP to CKD at every corner,
* which gives the pins zero hold time.
.subckt ctrl_dly A Y VDD VSS
X1P n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=4 ad=0.5063 as=0.5063 pd=5.1 ps=5.1
X1N n1 A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
X2P n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=4 ad=0.5063 as=0.5063 pd=5.1 ps=5.1
X2N n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
X3P n3 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=4 ad=0.5063 as=0.5063 pd=5.1 ps=5.1
X3N n3 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
X4P Y n3 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=4 ad=0.5063 as=0.5063 pd=5.1 ps=5.1
X4N Y n3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
.ends ctrl_dly

* Output bit, a latch that is open only during the window after the CLK rise
* that ends a read. SO sees a single gate. Both sides of the latch are written
* through the window, because at 0 C its 1 um NMOS work below threshold and a
* latch written on X alone can fall back when the window shuts at fs. X shares
* its charge with SOB as the window opens, so the input NMOS is 2 um.
.subckt ctrl_obit SO Q OPEN OPENB VDD VSS
XIP SOB SO VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.405 as=0.405 pd=3.81 ps=3.81
XIN SOB SO VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.405 as=0.405 pd=3.81 ps=3.81
XDP SOD SOB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.405 as=0.405 pd=3.81 ps=3.81
XDN SOD SOB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* WRITE PORTS
XTN SOB OPEN X VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XTP SOB OPENB X VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XBN SOD OPEN XB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XBP SOD OPENB XB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* LATCH
XXIP XB X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XXIN XB X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XKP1 p1 XB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XKP2 X OPEN p1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
XKN2 X OPENB n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XKN1 n1 XB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XQP Q XB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.405 as=0.405 pd=3.81 ps=3.81
XQN Q XB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
.ends ctrl_obit

.subckt ctrl CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 SO8 SO9 SO10 SO11 SO12 SO13 SO14 SO15 AQ0 AQ1 AQ2 AQ3 WEQ D0Q D1Q D2Q D3Q D4Q D5Q D6Q D7Q D8Q D9Q D10Q D11Q D12Q D13Q D14Q D15Q CEQ PRE_N WLEN WBOOST WSTART Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS

* FREE-RUNNING CLOCK
* Only these two stages, the CE flop and the two latches switch in standby.
XCKBP CKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.405 as=0.405 pd=3.81 ps=3.81
XCKBN CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XCKDP CKD CKB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.405 as=0.405 pd=3.81 ps=3.81
XCKDN CKD CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* CE REGISTER
XCE1P CE1 CE VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=2 ad=0.3038 as=0.3038 pd=3.06 ps=3.06
XCE1N CE1 CE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XCE2P CE2 CE1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=2 ad=0.3038 as=0.3038 pd=3.06 ps=3.06
XCE2N CE2 CE1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XCE3P CE3 CE2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=2 ad=0.3038 as=0.3038 pd=3.06 ps=3.06
XCE3N CE3 CE2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XCE4P CE4 CE3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=2 ad=0.3038 as=0.3038 pd=3.06 ps=3.06
XCE4N CE4 CE3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XRCE CE4 CEQ CLK CKB CKD VDD VSS ctrl_dff

* CLOCK GATE
* The register clock runs while CEQ or ACT is high. ACT keeps it running for
* the rise that clears ACT, also after power-up. The enable is latched while
* CLK is low, so GCP and GCPB give whole pulses only.
XENNPA ENB CEQ enn_n VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XENNPB enn_n ACT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XENNNA ENB CEQ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XENNNB ENB ACT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XENL ENB ENR ENRB CLK CKB VDD VSS ctrl_latch
XENBP ENLB ENR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.405 as=0.405 pd=3.81 ps=3.81
XENBN ENLB ENR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XENIP ENL ENLB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.675 as=0.675 pd=6.35 ps=6.35
XENIN ENL ENLB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54

* GCP is CLK passed through a transmission gate, so that the slave NMOS of
* every gated flop still shuts with the pin at CLK fall.
XGTN CLK ENL GCP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XGTP CLK ENLB GCP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.675 as=0.675 pd=6.35 ps=6.35
XGTD GCP ENLB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XGCBPA GCPB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=16 ad=1.7213 as=1.7213 pd=17.34 ps=17.34
XGCBPB GCPB ENL VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=16 ad=1.7213 as=1.7213 pd=17.34 ps=17.34
XGCBNA GCPB CLK gcb_n VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.7 as=2.7 pd=21.35 ps=21.35
XGCBNB gcb_n ENL VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.7 as=2.7 pd=21.35 ps=21.35
XGCDP GCKD GCPB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=40 ad=4.428 as=4.428 pd=43.87 ps=43.87
XGCDN GCKD GCPB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54

* ADDRESS REGISTER
XDA0 A0 A0D VDD VSS ctrl_dly
XDA1 A1 A1D VDD VSS ctrl_dly
XDA2 A2 A2D VDD VSS ctrl_dly
XDA3 A3 A3D VDD VSS ctrl_dly
XRA0 A0D AQ0 GCP GCPB GCKD VDD VSS ctrl_dff
XRA1 A1D AQ1 GCP GCPB GCKD VDD VSS ctrl_dff
XRA2 A2D AQ2 GCP GCPB GCKD VDD VSS ctrl_dff
XRA3 A3D AQ3 GCP GCPB GCKD VDD VSS ctrl_dff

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
XRD0 D0D D0Q GCP GCPB GCKD VDD VSS ctrl_dff
XRD1 D1D D1Q GCP GCPB GCKD VDD VSS ctrl_dff
XRD2 D2D D2Q GCP GCPB GCKD VDD VSS ctrl_dff
XRD3 D3D D3Q GCP GCPB GCKD VDD VSS ctrl_dff
XRD4 D4D D4Q GCP GCPB GCKD VDD VSS ctrl_dff
XRD5 D5D D5Q GCP GCPB GCKD VDD VSS ctrl_dff
XRD6 D6D D6Q GCP GCPB GCKD VDD VSS ctrl_dff
XRD7 D7D D7Q GCP GCPB GCKD VDD VSS ctrl_dff
XRD8 D8D D8Q GCP GCPB GCKD VDD VSS ctrl_dff
XRD9 D9D D9Q GCP GCPB GCKD VDD VSS ctrl_dff
XRD10 D10D D10Q GCP GCPB GCKD VDD VSS ctrl_dff
XRD11 D11D D11Q GCP GCPB GCKD VDD VSS ctrl_dff
XRD12 D12D D12Q GCP GCPB GCKD VDD VSS ctrl_dff
XRD13 D13D D13Q GCP GCPB GCKD VDD VSS ctrl_dff
XRD14 D14D D14Q GCP GCPB GCKD VDD VSS ctrl_dff
XRD15 D15D D15Q GCP GCPB GCKD VDD VSS ctrl_dff

* WRITE AND ACTIVE REGISTERS
* ACT is CE at this rise and the last one. CEQ is still the old sample when
* the ACT master closes, because it changes only after the slave opens.
XDWE WE WED VDD VSS ctrl_dly
XRWE WED WER GCP GCPB GCKD VDD VSS ctrl_dff
XACNPA ACTDB CE2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XACNPB ACTDB CEQ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XACNNA ACTDB CE2 acn_n VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XACNNB acn_n CEQ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XACIP ACTD ACTDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XACIN ACTD ACTDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XRAC ACTD ACTQ GCP GCPB GCKD VDD VSS ctrl_dff
XACN2P ACTN ACTQ VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=4 ad=0.5063 as=0.5063 pd=5.1 ps=5.1
XACN2N ACTN ACTQ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XACPP ACT ACTN VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=16 ad=1.7213 as=1.7213 pd=17.34 ps=17.34
XACPN ACT ACTN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.81 as=0.81 pd=6.81 ps=6.81

* DRIVER SUPPLY
* WLEN and WEQ rest low, so their pull-ups sit on VDDW behind a header that
* is off whenever ACT is. The header switches only at wake and sleep.
XACBP ACTB ACTQ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.675 as=0.675 pd=6.35 ps=6.35
XACBN ACTB ACTQ VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.62 as=1.62 pd=12.81 ps=12.81
XHDR VDDW ACTB VDD VDD sky130_fd_pr__pfet_01v8 w=512 l=0.15 nf=683 ad=69.22 as=69.22 pd=697.4 ps=697.4

* WRITE STATE
* WEQ carries two select gates in each of the 16 write drivers, about 200 fF,
* and must settle within the high phase at sf
XWQNPA WEQB WER VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.675 as=0.675 pd=6.35 ps=6.35
XWQNPB WEQB ACT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.675 as=0.675 pd=6.35 ps=6.35
XWQNNA WEQB WER wqn_n VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.81 as=0.81 pd=6.81 ps=6.81
XWQNNB wqn_n ACT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.81 as=0.81 pd=6.81 ps=6.81
XWQP WEQ WEQB VDDW VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=64 ad=6.581 as=6.581 pd=66.3 ps=66.3
XWQD WEQ WEQB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.81 as=0.81 pd=6.81 ps=6.81

* READ SELECT
XWEBP WERB WER VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XWEBN WERB WER VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XRSNPA RDB ACT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XRSNPB RDB WERB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XRSNNA RDB ACT rsn_n VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XRSNNB rsn_n WERB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XRDL RDB RDR RDRB CLK CKB VDD VSS ctrl_latch
XRDBP RDLB RDR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XRDBN RDLB RDR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XRDIP RDL RDLB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=4 ad=0.5063 as=0.5063 pd=5.1 ps=5.1
XRDIN RDL RDLB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* OUTPUT WINDOW
* The window opens at the rise that ends a read and shuts four stages later.
* The chain is skewed for fast rising edges, because at sf those set its length,
* and its PMOS are in 1 um fingers, because narrower ones spread the length
* under mismatch at ss. SHUT ends the window, so XOWNPC is the widest PMOS of
* the gate that raises OPENB against the output bits' pass gates.
XPH1P PH1 GCPB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.405 as=0.405 pd=3.81 ps=3.81
XPH1N PH1 GCPB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XPH2P PH2 PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XPH2N PH2 PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XPH3P PH3 PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.405 as=0.405 pd=3.81 ps=3.81
XPH3N PH3 PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XPH4P SHUT PH3 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=8 ad=0.9113 as=0.9113 pd=9.18 ps=9.18
XPH4N SHUT PH3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XOWNPA OPENB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=20 ad=2.268 as=2.268 pd=22.47 ps=22.47
XOWNPB OPENB RDL VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=20 ad=2.268 as=2.268 pd=22.47 ps=22.47
XOWNPC OPENB SHUT VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=32 ad=4.455 as=4.455 pd=41.58 ps=41.58
XOWNNA OPENB CLK own_n1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=3.24 as=3.24 pd=24.81 ps=24.81
XOWNNB own_n1 RDL own_n2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=3.24 as=3.24 pd=24.81 ps=24.81
XOWNNC own_n2 SHUT VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=3.24 as=3.24 pd=24.81 ps=24.81
XOWIP OPEN OPENB VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=12 ad=1.3163 as=1.3163 pd=13.26 ps=13.26
XOWIN OPEN OPENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54

* PRECHARGE
* PRE_N rises straight from the CLK pin, so CLK fall to WLEN has only two
* PMOS edges. It rests high in standby, where the keepers hold the bitlines.
* In an enabled cycle it falls once WLEN is low and the output window has shut.
* OPENB comes last after a read, so it is at the top of the stack, where the
* nodes below have already discharged.
* In the high phase of a standby cycle nothing drives PRE_N, and the CLK rise
* couples it about 0.1 V above VDD through XPU, which only turns the precharge
* further off.
XWLDPA WLD WLEN wld_n VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=5 ad=0.648 as=0.648 pd=6.42 ps=6.42
XWLDPB wld_n ENLB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=5 ad=0.648 as=0.648 pd=6.42 ps=6.42
XWLDNA WLD WLEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XWLDNB WLD ENLB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XPU PRE_N CLK VDD VDD sky130_fd_pr__pfet_01v8 w=216 l=0.15 nf=288 ad=29.26 as=29.26 pd=294.8 ps=294.8
XPD1 PRE_N OPENB np1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.7 as=2.7 pd=21.35 ps=21.35
XPD2 np1 WLD np2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.7 as=2.7 pd=21.35 ps=21.35
XPD3 np2 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.7 as=2.7 pd=21.35 ps=21.35

* WORDLINE ENABLE
* WG falls once PRE_N is up in an active low phase. CKA falls at the CLK rise
* and shuts the driver, and rises again once PRE_N has fallen, so that it is
* settled long before the next CLK fall. XWC pulls WLEN down straight from the pin.
XCKAPA CKA CLK VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=20 ad=2.268 as=2.268 pd=22.47 ps=22.47
XCKAPB CKA PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=20 ad=2.268 as=2.268 pd=22.47 ps=22.47
XCKAPC CKA ACT VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=20 ad=2.268 as=2.268 pd=22.47 ps=22.47
XCKANA CKA CLK cka_n1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.7 as=2.7 pd=21.35 ps=21.35
XCKANB cka_n1 PRE_N cka_n2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.7 as=2.7 pd=21.35 ps=21.35
XCKANC cka_n2 ACT VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.7 as=2.7 pd=21.35 ps=21.35
XEUP WG PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XEUA WG ACT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XEUC WG CKA VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=48 ad=4.961 as=4.961 pd=49.98 ps=49.98
XED1 WG PRE_N ne1 VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=5.4 as=5.4 pd=41.35 ps=41.35
XED2 ne1 CKA ne2 VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=5.4 as=5.4 pd=41.35 ps=41.35
XED3 ne2 ACT VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=5.4 as=5.4 pd=41.35 ps=41.35
XWU WLEN WG VDDW VDD sky130_fd_pr__pfet_01v8 w=192 l=0.15 nf=256 ad=26.02 as=26.02 pd=262.1 ps=262.1
XWD WLEN WG VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.7 as=2.7 pd=21.35 ps=21.35
XWC WLEN CLK VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.62 as=1.62 pd=12.81 ps=12.81

* WRITE BOOST
XBNPA WBB WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.405 as=0.405 pd=3.81 ps=3.81
XBNPB WBB WEQ VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.405 as=0.405 pd=3.81 ps=3.81
XBNNA WBB WLEN bn_n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XBNNB bn_n WEQ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XBOP WBOOST WBB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=8 ad=0.9113 as=0.9113 pd=9.18 ps=9.18
XBON WBOOST WBB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* WRITE START
* WSTART rises with WBOOST. The delay line and the write driver take 10 to 20 ns
* at the cold corners before WWLB or WWLA moves, by which time the boosted
* wordline is up, and a replica of the wordline rise made the pulse too late at sf.
XSOP WSTART WBB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=8 ad=0.9113 as=0.9113 pd=9.18 ps=9.18
XSON WSTART WBB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* OUTPUT REGISTER
XQ0 SO0 Q0 OPEN OPENB VDD VSS ctrl_obit
XQ1 SO1 Q1 OPEN OPENB VDD VSS ctrl_obit
XQ2 SO2 Q2 OPEN OPENB VDD VSS ctrl_obit
XQ3 SO3 Q3 OPEN OPENB VDD VSS ctrl_obit
XQ4 SO4 Q4 OPEN OPENB VDD VSS ctrl_obit
XQ5 SO5 Q5 OPEN OPENB VDD VSS ctrl_obit
XQ6 SO6 Q6 OPEN OPENB VDD VSS ctrl_obit
XQ7 SO7 Q7 OPEN OPENB VDD VSS ctrl_obit
XQ8 SO8 Q8 OPEN OPENB VDD VSS ctrl_obit
XQ9 SO9 Q9 OPEN OPENB VDD VSS ctrl_obit
XQ10 SO10 Q10 OPEN OPENB VDD VSS ctrl_obit
XQ11 SO11 Q11 OPEN OPENB VDD VSS ctrl_obit
XQ12 SO12 Q12 OPEN OPENB VDD VSS ctrl_obit
XQ13 SO13 Q13 OPEN OPENB VDD VSS ctrl_obit
XQ14 SO14 Q14 OPEN OPENB VDD VSS ctrl_obit
XQ15 SO15 Q15 OPEN OPENB VDD VSS ctrl_obit
.ends ctrl
