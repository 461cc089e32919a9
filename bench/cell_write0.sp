write-0 into one cell, boosted wordline, WWLA pulse at the longest code
Xc BL WL WWLA WWLB VDD 0 bitcell
VDD VDD 0 {vdd}
VBL BL 0 0
VWL WL 0 pwl(0 0 5n 0 7n {vdd+0.3} 67n {vdd+0.3} 69n 0)
VA WWLA 0 pwl(0 0 8n 0 10n {vdd} 50n {vdd} 52n 0)
VB WWLB 0 {vdd}
.ic v(xc.Q)={vdd} v(xc.QB)=0
.tran 0.2n 120n
.meas tran q_end find v(xc.Q) at=119n
.meas tran qb_end find v(xc.QB) at=119n
.meas tran qb_mid find v(xc.QB) at=40n
.end
