rowdec write boost and read wordline of word 0 with the pass gates of 16 columns, charge and standby

* SUPPLIES
* VDD feeds only the decoder. The bitlines have their own source.
VDD VDD 0 {vdd}
VBL BL 0 {vdd}

* CONTROL
* A write access from 100 to 200 ns with WBOOST 15 ns after WLEN, a read
* access of the same word from 300 to 400 ns, standby, and a second write from
* 900 to 1000 ns with WBOOST 3 ns after WLEN, which is about ctrl's two gates
VEN EN_SRC 0 pwl(0 0 98n 0 100n {vdd} 198n {vdd} 200n 0 298n 0 300n {vdd} 398n {vdd} 400n 0 898n 0 900n {vdd} 998n {vdd} 1000n 0)
REN EN_SRC WLEN 1k
VBO BO_SRC 0 pwl(0 0 113n 0 115n {vdd} 198n {vdd} 200n 0 901n 0 903n {vdd} 998n {vdd} 1000n 0)
RBO BO_SRC WBOOST 1k

* ROW DECODER
.include spice/rowdec.spice
XROW 0 0 0 0 WLEN WBOOST WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD 0 rowdec

* WORDLINE LOADS
* The four wordlines of the boosted group carry the 1.8 um pass gates of the
* 16 columns, half of them on cells storing 0. The other twelve stay low, so
* their pass gates are lumped. Every wordline has 41 fF of wire (2.35 fF over each drawn
* column and the strap from the decoder).
XPG0_0 BL WL0 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG0_1 BL WL0 BL 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG0_2 BL WL0 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG0_3 BL WL0 BL 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG0_4 BL WL0 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG0_5 BL WL0 BL 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG0_6 BL WL0 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG0_7 BL WL0 BL 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG0_8 BL WL0 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG0_9 BL WL0 BL 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG0_10 BL WL0 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG0_11 BL WL0 BL 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG0_12 BL WL0 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG0_13 BL WL0 BL 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG0_14 BL WL0 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG0_15 BL WL0 BL 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG1_0 BL WL1 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG1_1 BL WL1 BL 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG1_2 BL WL1 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG1_3 BL WL1 BL 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG1_4 BL WL1 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG1_5 BL WL1 BL 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG1_6 BL WL1 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG1_7 BL WL1 BL 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG1_8 BL WL1 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG1_9 BL WL1 BL 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG1_10 BL WL1 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG1_11 BL WL1 BL 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG1_12 BL WL1 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG1_13 BL WL1 BL 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG1_14 BL WL1 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG1_15 BL WL1 BL 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG2_0 BL WL2 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG2_1 BL WL2 BL 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG2_2 BL WL2 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG2_3 BL WL2 BL 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG2_4 BL WL2 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG2_5 BL WL2 BL 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG2_6 BL WL2 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG2_7 BL WL2 BL 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG2_8 BL WL2 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG2_9 BL WL2 BL 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG2_10 BL WL2 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG2_11 BL WL2 BL 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG2_12 BL WL2 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG2_13 BL WL2 BL 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG2_14 BL WL2 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG2_15 BL WL2 BL 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG3_0 BL WL3 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG3_1 BL WL3 BL 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG3_2 BL WL3 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG3_3 BL WL3 BL 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG3_4 BL WL3 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG3_5 BL WL3 BL 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG3_6 BL WL3 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG3_7 BL WL3 BL 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG3_8 BL WL3 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG3_9 BL WL3 BL 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG3_10 BL WL3 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG3_11 BL WL3 BL 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG3_12 BL WL3 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG3_13 BL WL3 BL 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG3_14 BL WL3 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
XPG3_15 BL WL3 BL 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
CW0 WL0 0 41f
CW1 WL1 0 41f
CW2 WL2 0 41f
CW3 WL3 0 41f
CW4 WL4 0 41f
CW5 WL5 0 41f
CW6 WL6 0 41f
CW7 WL7 0 41f
CW8 WL8 0 41f
CW9 WL9 0 41f
CW10 WL10 0 41f
CW11 WL11 0 41f
CW12 WL12 0 41f
CW13 WL13 0 41f
CW14 WL14 0 41f
CW15 WL15 0 41f
CG4 WL4 0 40f
CG5 WL5 0 40f
CG6 WL6 0 40f
CG7 WL7 0 40f
CG8 WL8 0 40f
CG9 WL9 0 40f
CG10 WL10 0 40f
CG11 WL11 0 40f
CG12 WL12 0 40f
CG13 WL13 0 40f
CG14 WL14 0 40f
CG15 WL15 0 40f

.option method=gear
.save v(VDD) v(wlen) v(wboost) v(wl0) v(wl1) v(wl4) v(xrow.xg0.vbst) i(VDD)
.tran 0.2n 1100n
.control
set num_threads=1
run
let v0 = v(VDD)[0]
let half = v0/2
meas tran wl_peak max v(wl0) from=115n to=200n
meas tran wl_hold find v(wl0) at=195n
meas tran rail_end find v(xrow.xg0.vbst) at=295n
meas tran wl1_peak max v(wl1) from=0n to=1100n
meas tran wl4_peak max v(wl4) from=0n to=1100n
meas tran wl0_after_write max v(wl0) from=240n to=298n
meas tran wl0_after_read max v(wl0) from=440n to=800n
meas tran read_wl find v(wl0) at=395n
meas tran wl_prompt find v(wl0) at=995n
meas tran t_wl trig v(wlen) val=$&half rise=2 targ v(wl0) val=$&half rise=2
meas tran t_wl_write trig v(wlen) val=$&half rise=1 targ v(wl0) val=$&half rise=1
let tenth = v0/10
meas tran t_fall trig v(wlen) val=$&half fall=2 targ v(wl0) val=$&tenth fall=2
let boost_target = v0 + 0.9*(wl_hold - v0)
meas tran t_kick trig v(wboost) val=$&half rise=1 targ v(wl0) val=$&boost_target rise=1
meas tran qpair integ i(VDD) from=50n to=500n
meas tran istb avg i(VDD) from=600n to=800n
let boost_mv = (wl_hold - v0)*1e3
let rail_settle_mv = (rail_end - v0)*1e3
let read_wl_mv = (read_wl - v0)*1e3
let boost_prompt_mv = (wl_prompt - v0)*1e3
let unselected_wl_mv = max(wl1_peak, wl4_peak)*1e3
let wl_low_mv = max(wl0_after_write, wl0_after_read)*1e3
let wlen_to_wl_ns = t_wl*1e9
let wlen_to_wl_write_ns = t_wl_write*1e9
let boost_rise_ns = t_kick*1e9
let wl_fall_ns = t_fall*1e9
let charge_pair_pc = -qpair*1e12
let standby_ua = -istb*1e6
echo "boost_mv = $&boost_mv"
echo "boost_prompt_mv = $&boost_prompt_mv"
echo "boost_rise_ns = $&boost_rise_ns"
echo "rail_settle_mv = $&rail_settle_mv"
echo "read_wl_mv = $&read_wl_mv"
echo "unselected_wl_mv = $&unselected_wl_mv"
echo "wl_low_mv = $&wl_low_mv"
echo "wl_fall_ns = $&wl_fall_ns"
echo "wlen_to_wl_ns = $&wlen_to_wl_ns"
echo "wlen_to_wl_write_ns = $&wlen_to_wl_write_ns"
echo "charge_pair_pc = $&charge_pair_pc"
echo "standby_ua = $&standby_ua"
.endc
.end
