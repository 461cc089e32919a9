dline pulse width at codes 0, 3 and 7, bias current and WLEN cut

* SUPPLIES
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
VLO LO 0 0

* INPUTS
VCE CES 0 {vdd}
RCE CES CE 1k
VWL WLS 0 pwl(0 0 98n 0 100n {vdd} 200n {vdd} 202n 0)
RWL WLS WLEN 1k
VWC WCS 0 pwl(0 0 98n 0 100n {vdd} 139n {vdd} 141n 0)
RWC WCS WLCUT 1k
VWS WSS 0 pwl(0 0 128n 0 130n {vdd} 200n {vdd} 202n 0)
RWS WSS WSTART 1k

* GENERATORS
* code 0 has its own supply so that the bias current can be read alone
X0 WSTART WLEN LO LO LO CE WP0 VDDB 0 dline
X3 WSTART WLEN VDD VDD LO CE WP3 VDD 0 dline
X7 WSTART WLEN VDD VDD VDD CE WP7 VDD 0 dline
XC WSTART WLCUT VDD VDD VDD CE WPC VDD 0 dline

* LOADS
CL0 WP0 0 40f
CL3 WP3 0 40f
CL7 WP7 0 40f
CLC WPC 0 40f

.save v(VDD) v(WSTART) v(WP0) v(WP3) v(WP7) v(WPC) v(WLCUT) i(VDDB)
.tran 0.1n 240n

.control
set num_threads=1
run
let half = v(VDD)[0]/2
meas tran ibias avg i(VDDB) from=40n to=95n
meas tran w0 trig v(WP0) val=$&half rise=1 targ v(WP0) val=$&half fall=1
meas tran w3 trig v(WP3) val=$&half rise=1 targ v(WP3) val=$&half fall=1
meas tran w7 trig v(WP7) val=$&half rise=1 targ v(WP7) val=$&half fall=1
meas tran cut trig v(WLCUT) val=$&half fall=1 targ v(WPC) val=$&half fall=1
meas tran start trig v(WSTART) val=$&half rise=1 targ v(WP7) val=$&half rise=1
let ibias_ua = -ibias*1e6
let wp_code0_ns = w0*1e9
let wp_code3_ns = w3*1e9
let wp_code7_ns = w7*1e9
let wp_cut_ns = cut*1e9
let wp_start_ns = start*1e9
echo "ibias_ua = $&ibias_ua"
echo "wp_code0_ns = $&wp_code0_ns"
echo "wp_code3_ns = $&wp_code3_ns"
echo "wp_code7_ns = $&wp_code7_ns"
echo "wp_cut_ns = $&wp_cut_ns"
echo "wp_start_ns = $&wp_start_ns"
.endc
.end
