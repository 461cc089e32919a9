write-1 into one cell, wordline boosted by 0.4 V, WWLB held at the deepest assist
Xc BL WL WWLA WWLB VDD 0 bitcell
VDD VDD 0 {vdd}
VBL BL_SRC 0 {vdd}
RBL BL_SRC BL 1k
VWL WL_SRC 0 pwl(0 0 5n 0 7n {vdd+0.4} 67n {vdd+0.4} 69n 0)
RWL WL_SRC WL 1k
VA WWLA_SRC 0 0
RA WWLA_SRC WWLA 1k
VB WWLB_SRC 0 pwl(0 {vdd} 8n {vdd} 10n -0.28 60n -0.28 62n {vdd})
RB WWLB_SRC WWLB 1k
.ic v(xc.Q)=0 v(xc.QB)={vdd}
.tran 0.2n 170n
.meas tran q_end find v(xc.Q) at=169n
.meas tran qb_end find v(xc.QB) at=169n
.meas tran q_mid find v(xc.Q) at=40n
.meas tran fails param='(q_end < vdd/2)'

.control
set num_threads=1
.endc
.end
