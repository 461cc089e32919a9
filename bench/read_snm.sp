read butterfly of one cell, wordline and bitline at VDD

VDD VDD 0 {vdd}

* OPEN LOOPS
* Each half of the butterfly comes from its own cell with the other storage node
* forced by a source, so the cell netlist is simulated exactly as drawn.
XA VDD VDD 0 VDD VDD 0 bitcell
XB VDD VDD 0 VDD VDD 0 bitcell
VS S 0 0
VQB xa.qb S 0
VQ xb.q S 0

.csparam supply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=6
dc VS 0 $&supply 0.004
wrdata snm_a.txt v(xa.q)
wrdata snm_up.txt v(xb.qb)
dc VS $&supply 0 -0.004
wrdata snm_down.txt v(xb.qb)
.endc
.end
