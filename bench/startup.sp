dline first write pulse after CE rises against a settled pulse, code 7

* SUPPLIES
VDD VDD 0 {vdd}

* INPUTS
* CE is held low until the bias has collapsed. The first access phase starts
* 200 ns after CE rises and WSTART comes at its earliest, 15 ns into it.
VCE CES 0 pwl(0 0 298n 0 300n {vdd})
RCE CES CE 1k
VWL WLS 0 pwl(0 0 498n 0 500n {vdd} 600n {vdd} 602n 0 1298n 0 1300n {vdd} 1400n {vdd} 1402n 0)
RWL WLS WLEN 1k
VWS WSS 0 pwl(0 0 513n 0 515n {vdd} 600n {vdd} 602n 0 1313n 0 1315n {vdd} 1400n {vdd} 1402n 0)
RWS WSS WSTART 1k

* DEVICE AND LOAD
XDUT WSTART WLEN VDD VDD VDD CE WP VDD 0 dline
CL WP 0 40f

.save v(VDD) v(WP) v(WLEN)
.tran 0.2n 1450n

.control
set num_threads=1
run
let half = v(VDD)[0]/2
meas tran first trig v(WP) val=$&half rise=1 targ v(WP) val=$&half fall=1
meas tran settled trig v(WP) val=$&half rise=2 targ v(WP) val=$&half fall=2
meas tran margin trig v(WP) val=$&half fall=1 targ v(WLEN) val=$&half fall=1
let first_pulse_ns = first*1e9
let settled_pulse_ns = settled*1e9
let first_margin_ns = margin*1e9
let first_pulse_error_pct = 100*abs(first - settled)/settled
echo "first_pulse_ns = $&first_pulse_ns"
echo "settled_pulse_ns = $&settled_pulse_ns"
echo "first_margin_ns = $&first_margin_ns"
echo "first_pulse_error_pct = $&first_pulse_error_pct"
.endc
.end
