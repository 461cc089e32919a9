read access of one column, stored 0 in word 0, other columns as wordline load

* SUPPLY AND CONTROL
VDD VDD 0 {vdd}
VPRE PRE_SRC 0 pwl(0 0 8n 0 10n {vdd})
RPRE PRE_SRC PRE_N 1k
VEN EN_SRC 0 pwl(0 0 14n 0 16n {vdd})
REN EN_SRC WLEN 1k

* ROW DECODER
.include spice/rowdec.spice
* Address 0 and no boost, as in a read
XROW 0 0 0 0 WLEN 0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD 0 rowdec

* COLUMN UNDER TEST
XCOL BL WL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WWLA VDD PRE_N SO VDD 0 column
VWWLA WWLA 0 0
CSO SO 0 10f

* OTHER COLUMNS ON THE WORDLINE
XL1 VDD WL0 0 VDD VDD 0 bitcell
XL2 VDD WL0 0 VDD VDD 0 bitcell
XL3 VDD WL0 0 VDD VDD 0 bitcell
XL4 VDD WL0 0 VDD VDD 0 bitcell
XL5 VDD WL0 0 VDD VDD 0 bitcell
XL6 VDD WL0 0 VDD VDD 0 bitcell
XL7 VDD WL0 0 VDD VDD 0 bitcell
XL8 VDD WL0 0 VDD VDD 0 bitcell
XL9 VDD WL0 0 VDD VDD 0 bitcell
XL10 VDD WL0 0 VDD VDD 0 bitcell
XL11 VDD WL0 0 VDD VDD 0 bitcell
XL12 VDD WL0 0 VDD VDD 0 bitcell
XL13 VDD WL0 0 VDD VDD 0 bitcell
XL14 VDD WL0 0 VDD VDD 0 bitcell
XL15 VDD WL0 0 VDD VDD 0 bitcell
* wordline wire of the 15 other columns, 2.35 fF each in the extracted column
CWL WL0 0 35f

* STORED DATA
* word 0 holds 0 and words 1 to 15 hold 1, so no other cell helps the discharge
.ic v(xcol.x0.q)=0 v(xcol.x0.qb)={vdd} v(bl)={vdd} v(so)=0
+ v(xcol.x1.q)={vdd} v(xcol.x1.qb)=0 v(xcol.x2.q)={vdd} v(xcol.x2.qb)=0
+ v(xcol.x3.q)={vdd} v(xcol.x3.qb)=0 v(xcol.x4.q)={vdd} v(xcol.x4.qb)=0
+ v(xcol.x5.q)={vdd} v(xcol.x5.qb)=0 v(xcol.x6.q)={vdd} v(xcol.x6.qb)=0
+ v(xcol.x7.q)={vdd} v(xcol.x7.qb)=0 v(xcol.x8.q)={vdd} v(xcol.x8.qb)=0
+ v(xcol.x9.q)={vdd} v(xcol.x9.qb)=0 v(xcol.x10.q)={vdd} v(xcol.x10.qb)=0
+ v(xcol.x11.q)={vdd} v(xcol.x11.qb)=0 v(xcol.x12.q)={vdd} v(xcol.x12.qb)=0
+ v(xcol.x13.q)={vdd} v(xcol.x13.qb)=0 v(xcol.x14.q)={vdd} v(xcol.x14.qb)=0
+ v(xcol.x15.q)={vdd} v(xcol.x15.qb)=0

.option method=gear
.save v(wl0) v(so) v(wlen) v(bl)
.tran 0.2n 200n
.meas tran t_wl when v(wl0)={vdd/2} rise=1
.meas tran t_so when v(so)={vdd/2} rise=1
.meas tran t_en when v(wlen)={vdd/2} rise=1
.meas tran t_access_ns param='(t_so-t_wl)*1e9'
.meas tran t_wlen_so_ns param='(t_so-t_en)*1e9'

* the analysis runs in batch mode after this block
.control
set num_threads=1
.endc
.end
