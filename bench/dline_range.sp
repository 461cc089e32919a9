dline pulse width at every code, idle current, charge per write, WLEN cut and standby leakage

* SUPPLIES
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
VDDL VDDL 0 {vdd}
VDDP VDDP 0 {vdd}
VLO LO 0 0
VHI HI 0 {vdd}

* INPUTS
VCE CES 0 {vdd}
RCE CES CE 1k
VCEL CELS 0 0
RCEL CELS CEOFF 1k
VWL WLS 0 pwl(0 0 98n 0 100n {vdd} 200n {vdd} 202n 0)
RWL WLS WLEN 1k
* the cut falls after WP has risen at ss and before code 7 ends at ff
VWC WCS 0 pwl(0 0 98n 0 100n {vdd} 149n {vdd} 151n 0)
RWC WCS WLCUT 1k
VWS WSS 0 pwl(0 0 128n 0 130n {vdd} 200n {vdd} 202n 0)
RWS WSS WSTART 1k

* GENERATORS
* codes 0 and 7 and the standby copy have their own supplies for the current figures
X0 WSTART WLEN LO LO LO CE WP0 VDDB 0 dline
X1 WSTART WLEN HI LO LO CE WP1 VDD 0 dline
X2 WSTART WLEN LO HI LO CE WP2 VDD 0 dline
X3 WSTART WLEN HI HI LO CE WP3 VDD 0 dline
X4 WSTART WLEN LO LO HI CE WP4 VDD 0 dline
X5 WSTART WLEN HI LO HI CE WP5 VDD 0 dline
X6 WSTART WLEN LO HI HI CE WP6 VDD 0 dline
X7 WSTART WLEN HI HI HI CE WP7 VDDP 0 dline
XC WSTART WLCUT HI HI HI CE WPC VDD 0 dline
XL LO LO HI HI HI CEOFF WPL VDDL 0 dline

* LOADS
* the 16 write drivers' local WP buffers and the wire
.include bench/wp_load.spice
XL0 WP0 VDD 0 wp_load
XL1 WP1 VDD 0 wp_load
XL2 WP2 VDD 0 wp_load
XL3 WP3 VDD 0 wp_load
XL4 WP4 VDD 0 wp_load
XL5 WP5 VDD 0 wp_load
XL6 WP6 VDD 0 wp_load
XL7 WP7 VDD 0 wp_load
XLC WPC VDD 0 wp_load
XLL WPL VDD 0 wp_load

.save v(VDD) v(WSTART) v(WLCUT) v(WP0) v(WP1) v(WP2) v(WP3) v(WP4) v(WP5) v(WP6) v(WP7) v(WPC) i(VDDB) i(VDDL) i(VDDP)
.tran 0.1n 240n

.control
set num_threads=1
run
let half = v(VDD)[0]/2
meas tran ibias avg i(VDDB) from=40n to=95n
meas tran ileak avg i(VDDL) from=40n to=240n
meas tran qwrite integ i(VDDP) from=0n to=240n
meas tran start trig v(WSTART) val=$&half rise=1 targ v(WP0) val=$&half rise=1
meas tran cut trig v(WLCUT) val=$&half fall=1 targ v(WPC) val=$&half fall=1
let ibias_ua = -ibias*1e6
let ileak_na = -ileak*1e9
let charge_fc = -qwrite*1e15
let wp_start_ns = start*1e9
let wp_cut_ns = cut*1e9
echo "ibias_ua = $&ibias_ua"
echo "ileak_na = $&ileak_na"
echo "charge_fc = $&charge_fc"
echo "wp_start_ns = $&wp_start_ns"
echo "wp_cut_ns = $&wp_cut_ns"
meas tran w0 trig v(WP0) val=$&half rise=1 targ v(WP0) val=$&half fall=1
meas tran w1 trig v(WP1) val=$&half rise=1 targ v(WP1) val=$&half fall=1
meas tran w2 trig v(WP2) val=$&half rise=1 targ v(WP2) val=$&half fall=1
meas tran w3 trig v(WP3) val=$&half rise=1 targ v(WP3) val=$&half fall=1
meas tran w4 trig v(WP4) val=$&half rise=1 targ v(WP4) val=$&half fall=1
meas tran w5 trig v(WP5) val=$&half rise=1 targ v(WP5) val=$&half fall=1
meas tran w6 trig v(WP6) val=$&half rise=1 targ v(WP6) val=$&half fall=1
meas tran w7 trig v(WP7) val=$&half rise=1 targ v(WP7) val=$&half fall=1
let wp_code0_ns = w0*1e9
let wp_code1_ns = w1*1e9
let wp_code2_ns = w2*1e9
let wp_code3_ns = w3*1e9
let wp_code4_ns = w4*1e9
let wp_code5_ns = w5*1e9
let wp_code6_ns = w6*1e9
let wp_code7_ns = w7*1e9
echo "wp_code0_ns = $&wp_code0_ns"
echo "wp_code1_ns = $&wp_code1_ns"
echo "wp_code2_ns = $&wp_code2_ns"
echo "wp_code3_ns = $&wp_code3_ns"
echo "wp_code4_ns = $&wp_code4_ns"
echo "wp_code5_ns = $&wp_code5_ns"
echo "wp_code6_ns = $&wp_code6_ns"
echo "wp_code7_ns = $&wp_code7_ns"
.endc
.end
