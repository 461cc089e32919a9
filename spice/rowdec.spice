* row decoder: predecoder and four boosted wordline groups
.subckt rowdec A0 A1 A2 A3 WLEN WBOOST WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
XPRE A0 A1 A2 A3 L0 L1 L2 L3 H0 H1 H2 H3 VDD VSS rowpre
XG0 L0 L1 L2 L3 H0 WLEN WBOOST WL0 WL1 WL2 WL3 VDD VSS wlgroup
XG1 L0 L1 L2 L3 H1 WLEN WBOOST WL4 WL5 WL6 WL7 VDD VSS wlgroup
XG2 L0 L1 L2 L3 H2 WLEN WBOOST WL8 WL9 WL10 WL11 VDD VSS wlgroup
XG3 L0 L1 L2 L3 H3 WLEN WBOOST WL12 WL13 WL14 WL15 VDD VSS wlgroup
.ends rowdec
