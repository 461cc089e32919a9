write-0 into one cell, wordline boosted by 0.4 V, WWLA pulse at the longest code
Xc BL WL WWLA WWLB VDD 0 bitcell
VDD VDD 0 {vdd}
VBL BL_SRC 0 0
RBL BL_SRC BL 1k
VWL WL_SRC 0 pwl(0 0 5n 0 7n {vdd+0.4} 67n {vdd+0.4} 69n 0)
RWL WL_SRC WL 1k
VA WWLA_SRC 0 pwl(0 0 8n 0 10n {vdd} 50n {vdd} 52n 0)
RA WWLA_SRC WWLA 1k
VB WWLB_SRC 0 {vdd}
RB WWLB_SRC WWLB 1k
.ic v(xc.Q)={vdd} v(xc.QB)=0
.tran 0.2n 170n
.meas tran q_end find v(xc.Q) at=169n
.meas tran qb_end find v(xc.QB) at=169n
.meas tran qb_mid find v(xc.QB) at=40n
.meas tran fails param='(q_end > vdd/2)'

.control
set num_threads=1
.endc
.end
