* ram16x16 top level, typed out by tools/gen_top.py

.subckt ram16x16_core CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 PW0 PW1 PW2 AS0 AS1 VDDCOL VDDROW VDDWD VDDDL VDDCT VSS

* CONTROL
XCTRL CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 SO8 SO9 SO10 SO11 SO12 SO13 SO14 SO15 AQ0 AQ1 AQ2 AQ3 WEQ D0Q D1Q D2Q D3Q D4Q D5Q D6Q D7Q D8Q D9Q D10Q D11Q D12Q D13Q D14Q D15Q CEQ PRE_N WLEN WBOOST WSTART Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDDCT VSS ctrl

* ROW DECODER
XROW AQ0 AQ1 AQ2 AQ3 WLEN WBOOST WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDROW VSS rowdec

* PULSE DELAY LINE
XDLINE WSTART WLEN PW0 PW1 PW2 WEQ WP VDDDL VSS dline

* WRITE DRIVERS AND COLUMNS
XWD0 D0Q WEQ WLEN WP AS0 AS1 BL0 WWLA0 WWLB0 VDDWD VSS wdrv
XCOL0 BL0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WWLA0 WWLB0 PRE_N SO0 VDDCOL VSS column
XWD1 D1Q WEQ WLEN WP AS0 AS1 BL1 WWLA1 WWLB1 VDDWD VSS wdrv
XCOL1 BL1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WWLA1 WWLB1 PRE_N SO1 VDDCOL VSS column
XWD2 D2Q WEQ WLEN WP AS0 AS1 BL2 WWLA2 WWLB2 VDDWD VSS wdrv
XCOL2 BL2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WWLA2 WWLB2 PRE_N SO2 VDDCOL VSS column
XWD3 D3Q WEQ WLEN WP AS0 AS1 BL3 WWLA3 WWLB3 VDDWD VSS wdrv
XCOL3 BL3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WWLA3 WWLB3 PRE_N SO3 VDDCOL VSS column
XWD4 D4Q WEQ WLEN WP AS0 AS1 BL4 WWLA4 WWLB4 VDDWD VSS wdrv
XCOL4 BL4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WWLA4 WWLB4 PRE_N SO4 VDDCOL VSS column
XWD5 D5Q WEQ WLEN WP AS0 AS1 BL5 WWLA5 WWLB5 VDDWD VSS wdrv
XCOL5 BL5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WWLA5 WWLB5 PRE_N SO5 VDDCOL VSS column
XWD6 D6Q WEQ WLEN WP AS0 AS1 BL6 WWLA6 WWLB6 VDDWD VSS wdrv
XCOL6 BL6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WWLA6 WWLB6 PRE_N SO6 VDDCOL VSS column
XWD7 D7Q WEQ WLEN WP AS0 AS1 BL7 WWLA7 WWLB7 VDDWD VSS wdrv
XCOL7 BL7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WWLA7 WWLB7 PRE_N SO7 VDDCOL VSS column
XWD8 D8Q WEQ WLEN WP AS0 AS1 BL8 WWLA8 WWLB8 VDDWD VSS wdrv
XCOL8 BL8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WWLA8 WWLB8 PRE_N SO8 VDDCOL VSS column
XWD9 D9Q WEQ WLEN WP AS0 AS1 BL9 WWLA9 WWLB9 VDDWD VSS wdrv
XCOL9 BL9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WWLA9 WWLB9 PRE_N SO9 VDDCOL VSS column
XWD10 D10Q WEQ WLEN WP AS0 AS1 BL10 WWLA10 WWLB10 VDDWD VSS wdrv
XCOL10 BL10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WWLA10 WWLB10 PRE_N SO10 VDDCOL VSS column
XWD11 D11Q WEQ WLEN WP AS0 AS1 BL11 WWLA11 WWLB11 VDDWD VSS wdrv
XCOL11 BL11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WWLA11 WWLB11 PRE_N SO11 VDDCOL VSS column
XWD12 D12Q WEQ WLEN WP AS0 AS1 BL12 WWLA12 WWLB12 VDDWD VSS wdrv
XCOL12 BL12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WWLA12 WWLB12 PRE_N SO12 VDDCOL VSS column
XWD13 D13Q WEQ WLEN WP AS0 AS1 BL13 WWLA13 WWLB13 VDDWD VSS wdrv
XCOL13 BL13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WWLA13 WWLB13 PRE_N SO13 VDDCOL VSS column
XWD14 D14Q WEQ WLEN WP AS0 AS1 BL14 WWLA14 WWLB14 VDDWD VSS wdrv
XCOL14 BL14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WWLA14 WWLB14 PRE_N SO14 VDDCOL VSS column
XWD15 D15Q WEQ WLEN WP AS0 AS1 BL15 WWLA15 WWLB15 VDDWD VSS wdrv
XCOL15 BL15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WWLA15 WWLB15 PRE_N SO15 VDDCOL VSS column

* WIRE LOADS
XWIRES SO0 D0Q SO1 D1Q SO2 D2Q SO3 D3Q SO4 D4Q SO5 D5Q SO6 D6Q SO7 D7Q SO8 D8Q SO9 D9Q SO10 D10Q SO11 D11Q SO12 D12Q SO13 D13Q SO14 D14Q SO15 D15Q AQ0 AQ1 AQ2 AQ3 PRE_N WLEN WP WEQ CEQ WBOOST WSTART VSS wires
.ends ram16x16_core

.subckt ram16x16 CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 PW0 PW1 PW2 AS0 AS1 VDD VSS
XCORE CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 PW0 PW1 PW2 AS0 AS1 VDD VDD VDD VDD VDD VSS ram16x16_core
.ends ram16x16
