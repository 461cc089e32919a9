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

The column is drawn (layout/column.py), and its own configuration (signoff/column.toml)
signs it off extracted. The macro configuration still simulates the schematic column with
estimated wire loads: with the extracted column the whole macro failed 16 bits at ss, with
the first build's periphery and with the reworked one alike (doc/failures.md). A reworked
periphery for the current rows was built and failed the whole macro at ss and sf, so the
periphery is still the first build's. The figures below name their run: "CI" is the last
whole run of the first build, and the others are runs of this build made with `signoff sim`.
CI on this build prints every row again.

| row | limit | result | where | source | status |
|---|---|---|---|---|---|
| function_typical | 0 bit errors | 0 of 320 bits | tt, 0.75 V | CI, schematic | met |
| function_corners | 0 bit errors | 0 of 80 bits at each corner | all five corners | CI, schematic | met |
| read_access | at most 60 ns | 37.3 ns (45.3 ns on the extracted column) | ss, 0.75 V, 0 C | read_access, schematic column (the extracted figure from read_access with the column's layout key, commit f17812c) | met |
| read_access_065 (stretch) | at most 150 ns | 57.4 ns (63.9 ns extracted) | tt, 0.65 V | read_access | met |
| write_trimmed | 0 of 200 | 0 of 2000 | every corner, 0 and 70 C | CI, schematic | met |
| write_default (stretch) | 0 of 200 | 0 of 200 | ss | CI, schematic | met |
| half_select | 0 of 200 | 0 of 2000 | every corner, 0 and 70 C | CI, schematic | met |
| read SNM, mean - 4 sigma | at least 30 mV | 136.8 mV (sf: mean 174.2, sigma 9.4) | worst corner | CI, schematic cell | met |
| standby_current | at most 2 uA | 9.18 uA | ff, 0.85 V, 70 C | standby, schematic | unmet |
| active_current | at most 10 uA | 66.1 uA writing 0xFFFF | tt, 0.8 V | power, schematic | unmet |
| assist_floor | at least -350 mV | -325.3 mV | fs, 0.85 V, 70 C | assist, schematic | met |
| pulse_startup | at most 5 % | 4.4 % | sf (the figure is now the magnitude) | startup | met |
| model_access | at most 15 % | no model yet | | model | not built |
| bist rows | | no controller yet | | bist_bench, bist_reset, bist_flow | not built |

Rows of our own:

| row | limit | result | testbench |
|---|---|---|---|
| read_mismatch | at most 55 ns, 200 samples | 49.1 ns at fs, 0 C (CI, schematic) | read_margin |
| standby_data | 0 bit errors after standby | 0 (CI, schematic) | standby |
| pin_hold | 0 wrong captures with inputs moving at the CLK rise | 0 at every corner | ctrl_timing |
| wake_cycle | no access in the wake-up cycle | 0 at every corner | ctrl_timing |
| trim_table | trim agrees with trim/codes.toml | agrees at every corner | trim |
| cell_write1_cold, cell_write0_cold | 0 fails | 0 at tt, ss, sf, fs, 0 C | cell_write1, cell_write0 |
| pulse_range_slow | at most 55 ns | 53.9 ns at fs (47.8 to 53.9 at ss, sf, fs) | dline_range |
| boost_cold | at least 450 mV | 510 mV at ss, 456 at sf, 470 at fs, with 16 pass gates and the drawn wordline wire | rowdec_boost |

The drawn column has its own configuration, signoff/column.toml (kind analog). It passes
DRC in the kit's KLayout deck and Magic's full rules, LVS (158 devices), and its row
column_read, wordline to SO on the extracted column with an ideal wordline edge, at most
34 ns (5.7 ns at tt, 28.8 ns at ss and 30.4 ns at fs). That limit is the drawn column's read
at fs plus about 10 %.

Planted faults:

| fault | slip | caught by |
|---|---|---|
| tests/faults/short_grounded_mim.patch | too few grounded MIM units on WWLB | assist_floor |
| tests/faults/bitline_contacts_on_track.patch | the pass gate's bitline contacts drawn one track from the gate, which adds junction on the bitline | column_read (35.7 ns at fs) |

## Power by block

The standby testbench feeds each block from its own source (ff, 0.85 V, 70 C, CLK running,
CE low), and these figures are from its run on this build (schematic, `signoff sim`). The
budgets are the plan's.

| block | standby | budget |
|---|---|---|
| column x16 | 0.74 uA | 0.75 uA |
| rowdec | 0.90 uA | 0.15 uA |
| wdrv x16 | 3.48 uA | 0.30 uA |
| dline | 0.05 uA | 0.05 uA |
| ctrl | 4.01 uA | 0.25 uA |
| total | 9.18 uA | 1.5 uA (limit 2 uA) |

The power testbench does the same at tt, 0.8 V, 27 C, PW 7, AS 3, and gives each block's
charge per write-and-read pair for each data pattern (schematic, `signoff sim` on this build).
10 uA is 4.0 pC per pair.

| block | 0xFFFF | 0x0000 | checkerboard | budget (0xFFFF, 0x0000) |
|---|---|---|---|---|
| column x16 | 0.00 pC | 1.81 pC | 0.88 pC | 0.1, 1.4 pC |
| rowdec | 0.50 pC | 0.51 pC | 0.50 pC | 0.45 pC |
| wdrv x16 | 20.93 pC | 1.33 pC | 11.16 pC | 2.5, 0.6 pC |
| dline | 0.41 pC | 0.41 pC | 0.41 pC | 0.1 pC |
| ctrl | 4.61 pC | 4.17 pC | 4.51 pC | 0.45 pC |
| total | 26.45 pC (66.1 uA) | 8.22 pC (20.6 uA) | 17.46 pC (43.6 uA) | 3.6, 3.0 pC |

The same run read back every word with 0 bit errors, and macro_corners at ss on this build
read 0 of 80 bits wrong.
## Layout

| figure | value |
|---|---|
| column | 15.55 x 41.31 um, 642 um2, 37.5 um2 per bit |
| cell pitch | 2.41 um along the bitline |
| wordline | met3, 0.33 um, 2.35 fF per column and row in the extraction |
| bitline | met2, 0.30 um, 11.2 fF in the extraction |
| WWLA, WWLB | 9.8 and 19.4 fF in the extraction |
| macro, estimated | about 22,000 um2: 10,280 um2 of columns, about 7,200 um2 of periphery estimated from its netlists, and 25 % for routing |

layout/plot.py draws layout/column.png from the GDS.

![column](layout/column.png)

## Quick start

Two commands do the work on a fresh machine that has ngspice, the sky130A PDK and `signoff`
(`.ci/run` first installs make and NumPy from Debian where they are missing):

| command | what it does |
|---|---|
| `make pattern` | the whole macro at tt, 0.75 V: checkerboard into 16 words, inverse into 4, 320 bits compared |
| `make test` | the Python tests, `signoff run` on each configuration in signoff/, then the pending list |

`.ci/run` installs the packages and runs `make test`, which first draws the column
(`make layout`, with the Python in $PYTHON_EXE that has the klayout module). `make crossings`
runs each block's shortest testbench at the crossings of the ranges (doc/crossings.md).

Every deck sets one thread per ngspice run. A whole-macro run holds about 3.9 GB (each MOS
instance costs about 1 MB with the kit's models, and the macro has about 4,700), and eight
of them may start together, so `make test` runs `signoff run -j 5`. The last whole run
sampled in this session was made on a clean clone with an empty HOME, on commit f17812c (the
reworked periphery), and was stopped after 30 minutes once macro_corners had failed at ss
and sf. Its peak was 20.2 GB with five whole-macro runs at once, sampled from MemAvailable
every 5 s, which is above the 20 GB budget. A clean-clone run of this build (commit d9aa9e8) was
sampled the same way for its first 11 minutes, with five whole-macro runs at once, and
peaked at 20.1 GB used of 24.7 GB. It was ended with the session before it finished, so its
time is not recorded here. The first build's whole run took 34 minutes on
8 cores and 220 core-minutes, and this build runs the same simulations with one thread each
and at most five at once. CI prints its own time (`CI took N s`). The extracted column
doubles the time of a column testbench (2.6 s against 1.5 s for one write at tt), which
weighs on CI once the macro configuration simulates it. Fewer MOS in ctrl and the write
drivers is the way down in time and memory.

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
| column | spice/column.spice, layout/column.py | 16 cells, 6 um precharge, 0.42/0.5 um keeper, skewed sense inverter, drawn and signed off extracted in signoff/column.toml |
| rowdec | spice/rowdec.spice, spice/rowpre.spice, spice/wlgroup.spice | predecoder and four groups of four 10 um wordline drivers, each group on its own rail with a 14 x 14 um MIM bootstrap, kicked only when addressed |
| wdrv | spice/wdrv.spice | bitline driver gated by WLEN, WWLA pulse, WWLB ground-then-kick assist on 20 equal MIM units |
| dline | spice/dline.spice | current-starved pulse generator, 3-bit code, cut by WLEN, bias off with CE. Its bias still uses a poly resistor, outside the device set, which is listed in signoff/pending |
| ctrl | spice/ctrl.spice | input registers, wake flag, phase logic, output register |
| ram16x16 | spice/ram16x16.spice | the top, typed out by tools/gen_top.py with spice/wires.spice (estimated wire loads of the periphery). ram16x16_core gives each block its own rail for the power and standby testbenches, and ram16x16 ties them to VDD |

## Testbenches

The plain decks are in bench/. The whole-macro decks are typed out by tools/gen_macro.py and
the column write decks by tools/gen_write.py, and `make generate` rewrites them; a test checks
that the committed decks equal their generators' output.

| testbench | what it runs |
|---|---|
| macro_pattern | whole macro, checkerboard into 16 words and back, inverse into 4 words and back |
| macro_corners | whole macro, both data values in two words, reads right after writes of the opposite data, inputs moving exactly at the hold and setup limits |
| standby | whole macro in standby right after writes of 0x0000 and 0xFFFF, CE lowered 5 ns after the last write's rise, data read back afterwards, with each block's standby current from its own supply source |
| power | whole macro alternating read and write of 0xFFFF, 0x0000 and a checkerboard at AS 3, largest average current, with each block's charge per write-and-read pair from its own supply source |
| read_access | one column with the decoder and the other 15 cells of the wordline as load |
| column_read | the extracted column alone with an ideal wordline edge (signoff/column.toml) |
| read_margin | one column reading a stored 0 with mismatch |
| read_snm | read butterfly of one cell, measured by tools/snm.py |
| write_trimmed | column write of 1 then 0 at the codes of trim/codes.toml, through tools/write_trimmed.py |
| write_default, half_select | column write at the default codes, and the other cells of the written column at PW 7, AS 3 |
| assist | lowest node at AS 3, column of ones and column of zeros |
| startup | first write pulse after CE rises against a settled one |
| cell_write1, cell_write0 | one-cell write cases at the cold corners |
| rowdec_boost, dline_range, ctrl_timing | block testbenches |
| trim | the trim search through trim/trim.py |

## Trim

trim/trim.py steps the codes on the full column at 0.75 V and 27 C on each corner's nominal
die. It finds the smallest passing AS at the longest pulse and takes one step more, then the
shortest passing PW at that AS and takes one step more. It fails when no code passes or when
that step would go past the last code. `make trim` runs it through signoff at every corner and
writes trim/codes.toml, which write_trimmed reads. The row trim_table reruns the search and
must agree with the committed table.

## Not built yet

The real-number model, the march self-test controller with its flow, and the model and logic
faults are not built yet. The macro configuration does not yet simulate the extracted column,
and the delay line's bias still uses a poly resistor. They are listed in signoff/pending with every row that is not met.
