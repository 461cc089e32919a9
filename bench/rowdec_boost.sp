write boost of the selected wordline, word 0, with the other columns as load

* SUPPLY AND CONTROL
VDD VDD 0 {vdd}
VEN EN_SRC 0 pwl(0 0 10n 0 12n {vdd} 110n {vdd} 112n 0)
REN EN_SRC WLEN 1k
VBO BO_SRC 0 pwl(0 0 25n 0 27n {vdd} 110n {vdd} 112n 0)
RBO BO_SRC WBOOST 1k

* ROW DECODER
.include spice/rowdec.spice
XROW 0 0 0 0 WLEN WBOOST WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD 0 rowdec

* WORDLINE LOADS
* 16 pass gates of 1.2 um and the wire on every wordline
CWL0 WL0 0 46f
CWL1 WL1 0 46f
CWL2 WL2 0 46f
CWL3 WL3 0 46f
CWL4 WL4 0 46f
CWL5 WL5 0 46f
CWL6 WL6 0 46f
CWL7 WL7 0 46f
CWL8 WL8 0 46f
CWL9 WL9 0 46f
CWL10 WL10 0 46f
CWL11 WL11 0 46f
CWL12 WL12 0 46f
CWL13 WL13 0 46f
CWL14 WL14 0 46f
CWL15 WL15 0 46f

.option method=gear
.save v(wl0) v(wl1) v(xrow.xg0.vbst)
.tran 0.2n 200n
.meas tran wl_peak max v(wl0) from=27n to=110n
.meas tran wl_hold find v(wl0) at=105n
.meas tran boost_mv param='(wl_hold - vdd)*1e3'
.meas tran rail_end find v(xrow.xg0.vbst) at=195n
.meas tran rail_settle_mv param='(rail_end - vdd)*1e3'
.meas tran wl1_peak max v(wl1) from=0n to=200n
.end
