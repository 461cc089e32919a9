* estimated wire loads of the top level, typed out by tools/gen_top.py
.subckt wires SO0 D0Q SO1 D1Q SO2 D2Q SO3 D3Q SO4 D4Q SO5 D5Q SO6 D6Q SO7 D7Q SO8 D8Q SO9 D9Q SO10 D10Q SO11 D11Q SO12 D12Q SO13 D13Q SO14 D14Q SO15 D15Q AQ0 AQ1 AQ2 AQ3 PRE_N WLEN WP WEQ CEQ WBOOST WSTART VSS
CW_SO0 SO0 VSS 8f
CW_D0Q D0Q VSS 8f
CW_SO1 SO1 VSS 8f
CW_D1Q D1Q VSS 8f
CW_SO2 SO2 VSS 8f
CW_D2Q D2Q VSS 8f
CW_SO3 SO3 VSS 8f
CW_D3Q D3Q VSS 8f
CW_SO4 SO4 VSS 8f
CW_D4Q D4Q VSS 8f
CW_SO5 SO5 VSS 8f
CW_D5Q D5Q VSS 8f
CW_SO6 SO6 VSS 8f
CW_D6Q D6Q VSS 8f
CW_SO7 SO7 VSS 8f
CW_D7Q D7Q VSS 8f
CW_SO8 SO8 VSS 8f
CW_D8Q D8Q VSS 8f
CW_SO9 SO9 VSS 8f
CW_D9Q D9Q VSS 8f
CW_SO10 SO10 VSS 8f
CW_D10Q D10Q VSS 8f
CW_SO11 SO11 VSS 8f
CW_D11Q D11Q VSS 8f
CW_SO12 SO12 VSS 8f
CW_D12Q D12Q VSS 8f
CW_SO13 SO13 VSS 8f
CW_D13Q D13Q VSS 8f
CW_SO14 SO14 VSS 8f
CW_D14Q D14Q VSS 8f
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
