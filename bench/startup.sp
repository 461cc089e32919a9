dline first write pulse after CE rises against a settled pulse, code 7

* SUPPLIES
VDD VDD 0 {vdd}

* INPUTS
* CE is WEQ, which rises at the CLK rise of a write. The first access phase
* starts 100 ns later and WSTART comes at its earliest, 15 ns into it. The
* second write comes with CE held high for a microsecond.
VCE CES 0 pwl(0 0 298n 0 300n {vdd})
RCE CES CE 1k
VWL WLS 0 pwl(0 0 398n 0 400n {vdd} 500n {vdd} 502n 0 1398n 0 1400n {vdd} 1500n {vdd} 1502n 0)
RWL WLS WLEN 1k
VWS WSS 0 pwl(0 0 413n 0 415n {vdd} 500n {vdd} 502n 0 1413n 0 1415n {vdd} 1500n {vdd} 1502n 0)
RWS WSS WSTART 1k

* DEVICE AND LOAD
* the 16 write drivers' local WP buffers and the wire
.include bench/wp_load.spice
XDUT WSTART WLEN VDD VDD VDD CE WP VDD 0 dline
XL WP VDD 0 wp_load

.save v(VDD) v(WP) v(WLEN)
.tran 0.2n 1550n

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
