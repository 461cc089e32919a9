write-1 into one cell, boosted wordline, WWLB held at the deepest assist
Xc BL WL WWLA WWLB VDD 0 bitcell
VDD VDD 0 {vdd}
VBL BL 0 {vdd}
VWL WL 0 pwl(0 0 5n 0 7n {vdd+0.3} 67n {vdd+0.3} 69n 0)
VA WWLA 0 0
VB WWLB 0 pwl(0 {vdd} 8n {vdd} 10n -0.3 60n -0.3 62n {vdd})
.ic v(xc.Q)=0 v(xc.QB)={vdd}
.tran 0.2n 120n
.meas tran q_end find v(xc.Q) at=119n
.meas tran qb_end find v(xc.QB) at=119n
.meas tran q_mid find v(xc.Q) at=40n
.end
