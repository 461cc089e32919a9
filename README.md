# ram16x16

ram16x16 is a 256-bit SRAM hard macro, 16 words of 16 bits, for near-threshold operation on
SKY130 (sky130A). It runs from one 0.8 V rail (0.75 to 0.85 V) over 0 to 70 C with a 5 MHz
clock. The bit cell is the one-sided Schmitt-trigger 9T cell with a single bitline, a
column-based WWLA power gate for writing 0 and a negative WWLB assist for writing 1. The
selected wordline is bootstrapped about 0.5 V above VDD in write cycles. Every block is a
hand-written SPICE subcircuit on nfet_01v8, pfet_01v8 and cap_mim_m3_1, simulated in ngspice.

```
A WE CE D PW AS --> ctrl --+--> rowdec (boost) --------------- WL[15:0] ---------------+
CLK --------------> ctrl   |                                                           v
                           +--> dline (PW) -- WP --> wdrv x16 (D, AS) -- BL WWLA WWLB --> column x16 -- SO --> ctrl --> Q
```

## Results

All figures come from the schematic with estimated wire loads (no layout is drawn yet), from
one whole `signoff run signoff/ram16x16.toml` in CI. The verdict is SIGNOFF OPEN: the rows
marked unmet and the parts not built yet are listed in signoff/pending.

| row | limit | result | where | testbench | status |
|---|---|---|---|---|---|
| function_typical | 0 bit errors | 0 of 320 bits | tt, 0.75 V | macro_pattern | met |
| function_corners | 0 bit errors | 0 of 80 bits at each corner | all five corners | macro_corners | met |
| read_access | at most 60 ns | 37.3 ns | ss, 0.75 V, 0 C | read_access | met on the schematic (extraction not built) |
| read_access_065 (stretch) | at most 150 ns | 57.4 ns | tt, 0.65 V | read_access | met |
| write_trimmed | 0 of 200 | 0 of 2000 | every corner, 0 and 70 C | write_trimmed | met |
| write_default (stretch) | 0 of 200 | 0 of 200 | ss | write_default | met |
| half_select | 0 of 200 | 0 of 2000 | every corner, 0 and 70 C | half_select | met |
| read SNM, mean - 4 sigma | at least 30 mV | 136.8 mV (sf: mean 174.2, sigma 9.4) | worst corner | read_snm | met |
| standby_current | at most 2 uA | 9.18 uA | ff, 0.85 V, 70 C | standby | unmet |
| active_current | at most 10 uA | 66.1 uA writing 0xFFFF (43.6 checkerboard, 20.6 0x0000) | tt, 0.8 V | power | unmet |
| assist_floor | at least -350 mV | -325.3 mV | fs, 0.85 V, 70 C | assist | met |
| pulse_startup | at most 5 % | 3.3 % (from -4.4 to 3.3) | fs | startup | met |
| model_access | at most 15 % | no model yet | | model | not built |
| bist rows | | no controller yet | | bist_bench, bist_reset, bist_flow | not built |

Rows of our own:

| row | limit | result | testbench |
|---|---|---|---|
| read_mismatch | at most 55 ns, 200 samples | 49.1 ns at fs, 0 C | read_margin |
| standby_data | 0 bit errors after standby | 0 | standby |
| pin_hold | 0 wrong captures with inputs moving at the CLK rise | 0 at every corner | ctrl_timing |
| wake_cycle | no access in the wake-up cycle | 0 at every corner | ctrl_timing |
| trim_table | trim agrees with trim/codes.toml | agrees at every corner | trim |
| cell_write1_cold, cell_write0_cold | 0 fails | 0 at tt, ss, sf, fs, 0 C | cell_write1, cell_write0 |
| pulse_range_slow | at most 55 ns | 53.9 ns at fs | dline_range |

The planted fault (tests/faults/short_grounded_mim.patch, too few grounded MIM units on WWLB)
is caught by assist_floor.

## Quick start

Two commands do the work on a fresh machine that has ngspice, the sky130A PDK and `signoff`
(`.ci/run` first installs make and NumPy from Debian where they are missing):

| command | what it does |
|---|---|
| `make pattern` | the whole macro at tt, 0.75 V: checkerboard into 16 words, inverse into 4, 320 bits compared |
| `make test` | the Python tests, `signoff run` on each configuration in signoff/, then the pending list |

`.ci/run` installs the packages and runs `make test`. One whole CI run on a clean clone with an
empty HOME took 34 minutes on 8 cores, 220 core-minutes of CPU, which is above the 200
core-minute budget and puts a 2-core machine near its 120-minute limit.

`signoff` is the project's sign-off tool and is needed to run anything here (`signoff help`).
Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows are listed in
signoff/pending the verdict is SIGNOFF OPEN.

## Pins

| pin | direction | function |
|---|---|---|
| CLK | input | 5 MHz clock. The high phase decodes and precharges, the low phase is the access |
| CE | input | chip enable, sampled at CLK rise. An access needs CE high at this rise and at the one before, so the first rise that samples CE high only wakes the macro |
| WE | input | write enable, sampled at CLK rise |
| A[3:0] | input | word address, sampled at CLK rise |
| D[15:0] | input | write data, sampled at CLK rise |
| Q[15:0] | output | read data, taken at the CLK rise that ends the read and held until the next read ends |
| PW[2:0] | input | WWLA pulse-width trim code, 0 is the shortest |
| AS[1:0] | input | WWLB assist-depth trim code, 3 is the deepest |
| VDD, VSS | supply | rail and ground |

Every input has a setup time of 40 ns and a hold time of 0 ns to the CLK rise at every corner.
CE must be low at the first CLK rise after power-up, which clears the write state.

## Blocks

| block | file | contents |
|---|---|---|
| bitcell | spice/bitcell.spice | 9T cell: stacked inverter PUL1, PUL2, PDL1, PDL2, Schmitt inverter PUR, PDR1, PDR2 with feedback NF, pass gate PG |
| column | spice/column.spice | 16 cells, 6 um precharge, 0.42/0.5 um keeper, skewed sense inverter |
| rowdec | spice/rowdec.spice, spice/rowpre.spice, spice/wlgroup.spice | predecoder and four groups of four 10 um wordline drivers, each group on its own rail with a 14 x 14 um MIM bootstrap, kicked only when addressed |
| wdrv | spice/wdrv.spice | bitline driver gated by WLEN, WWLA pulse, WWLB ground-then-kick assist on 20 equal MIM units |
| dline | spice/dline.spice | current-starved pulse generator, 3-bit code, cut by WLEN, bias off with CE |
| ctrl | spice/ctrl.spice | input registers, wake flag, phase logic, output register |
| ram16x16 | spice/ram16x16.spice | the top, typed out by tools/gen_top.py with spice/wires.spice (estimated wire loads) |

## Testbenches

The plain decks are in bench/. The whole-macro decks are typed out by tools/gen_macro.py and
the column write decks by tools/gen_write.py, and `make generate` rewrites them; a test checks
that the committed decks equal their generators' output.

| testbench | what it runs |
|---|---|
| macro_pattern | whole macro, checkerboard into 16 words and back, inverse into 4 words and back |
| macro_corners | whole macro, both data values in two words, reads right after writes of the opposite data, inputs moving exactly at the hold and setup limits |
| standby | whole macro in standby right after writes of 0x0000 and 0xFFFF, CE lowered 5 ns after the last write's rise, data read back afterwards |
| power | whole macro alternating read and write of 0xFFFF, 0x0000 and a checkerboard at AS 3, largest average current |
| read_access | one column with the decoder and the other 15 cells of the wordline as load |
| read_margin | one column reading a stored 0 with mismatch |
| read_snm | read butterfly of one cell, measured by tools/snm.py |
| write_trimmed | column write of 1 then 0 at the codes of trim/codes.toml, through tools/write_trimmed.py |
| write_default, half_select | column write at the default codes, and the other cells of the written column at PW 7, AS 3 |
| assist | lowest node at AS 3, column of ones and column of zeros |
| startup | first write pulse after CE rises against a settled one |
| cell_write1, cell_write0 | one-cell write cases at the cold corners |
| rowdec_boost, dline_range, ctrl_timing, wdrv_write | block testbenches |
| trim | the trim search through trim/trim.py |

## Trim

trim/trim.py steps the codes on the full column at 0.75 V and 27 C on each corner's nominal
die. It finds the smallest passing AS at the longest pulse and takes one step more, then the
shortest passing PW at that AS and takes one step more. It fails when no code passes or when
that step would go past the last code. `make trim` runs it through signoff at every corner and
writes trim/codes.toml, which write_trimmed reads. The row trim_table reruns the search and
must agree with the committed table.

## Not built yet

The real-number model, the march self-test controller with its flow, the drawn and extracted
column, and three of the four planted faults are not built yet. They are listed in
signoff/pending with every row that is not met.
