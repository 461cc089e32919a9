* estimated wire loads of the top level, typed out by tools/gen_top.py
.subckt wires WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 WWLA0 WWLB0 SO0 D0Q BL1 WWLA1 WWLB1 SO1 D1Q BL2 WWLA2 WWLB2 SO2 D2Q BL3 WWLA3 WWLB3 SO3 D3Q BL4 WWLA4 WWLB4 SO4 D4Q BL5 WWLA5 WWLB5 SO5 D5Q BL6 WWLA6 WWLB6 SO6 D6Q BL7 WWLA7 WWLB7 SO7 D7Q BL8 WWLA8 WWLB8 SO8 D8Q BL9 WWLA9 WWLB9 SO9 D9Q BL10 WWLA10 WWLB10 SO10 D10Q BL11 WWLA11 WWLB11 SO11 D11Q BL12 WWLA12 WWLB12 SO12 D12Q BL13 WWLA13 WWLB13 SO13 D13Q BL14 WWLA14 WWLB14 SO14 D14Q BL15 WWLA15 WWLB15 SO15 D15Q AQ0 AQ1 AQ2 AQ3 PRE_N WLEN WP WEQ CEQ WBOOST WSTART VSS
CW_WL0 WL0 VSS 14f
CW_WL1 WL1 VSS 14f
CW_WL2 WL2 VSS 14f
CW_WL3 WL3 VSS 14f
CW_WL4 WL4 VSS 14f
CW_WL5 WL5 VSS 14f
CW_WL6 WL6 VSS 14f
CW_WL7 WL7 VSS 14f
CW_WL8 WL8 VSS 14f
CW_WL9 WL9 VSS 14f
CW_WL10 WL10 VSS 14f
CW_WL11 WL11 VSS 14f
CW_WL12 WL12 VSS 14f
CW_WL13 WL13 VSS 14f
CW_WL14 WL14 VSS 14f
CW_WL15 WL15 VSS 14f
CW_BL0 BL0 VSS 10f
CW_WWLA0 WWLA0 VSS 10f
CW_WWLB0 WWLB0 VSS 10f
CW_SO0 SO0 VSS 8f
CW_D0Q D0Q VSS 8f
CW_BL1 BL1 VSS 10f
CW_WWLA1 WWLA1 VSS 10f
CW_WWLB1 WWLB1 VSS 10f
CW_SO1 SO1 VSS 8f
CW_D1Q D1Q VSS 8f
CW_BL2 BL2 VSS 10f
CW_WWLA2 WWLA2 VSS 10f
CW_WWLB2 WWLB2 VSS 10f
CW_SO2 SO2 VSS 8f
CW_D2Q D2Q VSS 8f
CW_BL3 BL3 VSS 10f
CW_WWLA3 WWLA3 VSS 10f
CW_WWLB3 WWLB3 VSS 10f
CW_SO3 SO3 VSS 8f
CW_D3Q D3Q VSS 8f
CW_BL4 BL4 VSS 10f
CW_WWLA4 WWLA4 VSS 10f
CW_WWLB4 WWLB4 VSS 10f
CW_SO4 SO4 VSS 8f
CW_D4Q D4Q VSS 8f
CW_BL5 BL5 VSS 10f
CW_WWLA5 WWLA5 VSS 10f
CW_WWLB5 WWLB5 VSS 10f
CW_SO5 SO5 VSS 8f
CW_D5Q D5Q VSS 8f
CW_BL6 BL6 VSS 10f
CW_WWLA6 WWLA6 VSS 10f
CW_WWLB6 WWLB6 VSS 10f
CW_SO6 SO6 VSS 8f
CW_D6Q D6Q VSS 8f
CW_BL7 BL7 VSS 10f
CW_WWLA7 WWLA7 VSS 10f
CW_WWLB7 WWLB7 VSS 10f
CW_SO7 SO7 VSS 8f
CW_D7Q D7Q VSS 8f
CW_BL8 BL8 VSS 10f
CW_WWLA8 WWLA8 VSS 10f
CW_WWLB8 WWLB8 VSS 10f
CW_SO8 SO8 VSS 8f
CW_D8Q D8Q VSS 8f
CW_BL9 BL9 VSS 10f
CW_WWLA9 WWLA9 VSS 10f
CW_WWLB9 WWLB9 VSS 10f
CW_SO9 SO9 VSS 8f
CW_D9Q D9Q VSS 8f
CW_BL10 BL10 VSS 10f
CW_WWLA10 WWLA10 VSS 10f
CW_WWLB10 WWLB10 VSS 10f
CW_SO10 SO10 VSS 8f
CW_D10Q D10Q VSS 8f
CW_BL11 BL11 VSS 10f
CW_WWLA11 WWLA11 VSS 10f
CW_WWLB11 WWLB11 VSS 10f
CW_SO11 SO11 VSS 8f
CW_D11Q D11Q VSS 8f
CW_BL12 BL12 VSS 10f
CW_WWLA12 WWLA12 VSS 10f
CW_WWLB12 WWLB12 VSS 10f
CW_SO12 SO12 VSS 8f
CW_D12Q D12Q VSS 8f
CW_BL13 BL13 VSS 10f
CW_WWLA13 WWLA13 VSS 10f
CW_WWLB13 WWLB13 VSS 10f
CW_SO13 SO13 VSS 8f
CW_D13Q D13Q VSS 8f
CW_BL14 BL14 VSS 10f
CW_WWLA14 WWLA14 VSS 10f
CW_WWLB14 WWLB14 VSS 10f
CW_SO14 SO14 VSS 8f
CW_D14Q D14Q VSS 8f
CW_BL15 BL15 VSS 10f
CW_WWLA15 WWLA15 VSS 10f
CW_WWLB15 WWLB15 VSS 10f
CW_SO15 SO15 VSS 8f
CW_D15Q D15Q VSS 8f
CW_AQ0 AQ0 VSS 8f
CW_AQ1 AQ1 VSS 8f
CW_AQ2 AQ2 VSS 8f
CW_AQ3 AQ3 VSS 8f
CW_PRE_N PRE_N VSS 14f
CW_WLEN WLEN VSS 30f
CW_WP WP VSS 15f
CW_WEQ WEQ VSS 15f
CW_CEQ CEQ VSS 5f
CW_WBOOST WBOOST VSS 5f
CW_WSTART WSTART VSS 5f
.ends wires
