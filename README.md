# ram16x16

ram16x16 is a 256-bit SRAM hard macro, 16 words of 16 bits, for near-threshold operation on
SKY130 (sky130A). It runs from one 0.8 V rail (0.75 to 0.85 V) over 0 to 70 C with a 5 MHz
clock. The bit cell is the one-sided Schmitt-trigger 9T cell with a single bitline, a
column-based WWLA power gate for writing 0 and a negative WWLB assist for writing 1. The
selected wordline is bootstrapped about 0.5 V above VDD in write cycles. Every block is a
hand-written SPICE subcircuit on nfet_01v8, pfet_01v8 and cap_mim_m3_1, simulated in ngspice.
A real-number model predicts its read access and write success, and a March C- self-test
controller in SystemVerilog tests it. The datasheet is doc/datasheet.md.

```
A WE CE D PW AS --> ctrl --+--> rowdec (boost) --------------- WL[15:0] ---------------+
CLK --------------> ctrl   |                                                           v
                           +--> dline (PW) -- WP --> wdrv x16 (D, AS) -- BL WWLA WWLB --> column x16 -- SO --> ctrl --> Q
```

## Results

Every block is in its schematic except the column, which is drawn (layout/column.py) and
simulated from its Magic extraction in every testbench that uses it, the whole-macro ones
included. The figures below come from the clean-clone CI run ci-935abce unless a row names
another run, and each says whether it comes from the schematic, the extracted column or the
model. The later clean-clone runs ci-886fefd and ci-d38392b, whose circuits and extracted
netlists are those of ci-935abce, gave the same figure in every row but bist_bench.
doc/datasheet.md has the same rows in one table, typed out from ci-d38392b's report.

| row | limit | result | where | source | status |
|---|---|---|---|---|---|
| function_typical | 0 bit errors | 0 of 320 bits | tt, 0.75 V | macro_pattern, extracted column | met |
| function_corners | 0 bit errors | 0 of 80 bits at each corner | all five corners | macro_corners, extracted column | met |
| read_access | at most 60 ns | 41.5 ns, with WLEN from an ideal 2 ns edge and the bitline precharged by initial condition, no write before; in the whole macro the same wordline 50 % to SO 50 % is 15 to 18 % longer, most after a write in the same column | ss, 0.75 V, 0 C | read_access, extracted column and schematic decoder | met |
| read_access_065 (stretch) | at most 150 ns | 62.6 ns in the column testbench: the read of a stored 0 from a bitline precharged by initial condition. The whole macro fails that read at 0.65 V: a read of 0xFFFF right after a write of 0x0000 returns 0x0000 | tt, 0.65 V, 27 C | read_access, extracted column | unmet, pending |
| write_trimmed | 0 of 200 | 0 of 2000 | every corner, 0 and 70 C | write_trimmed, extracted column | met |
| write_default (stretch) | 0 of 200 | 0 of 200 | ss | write_default, extracted column | met |
| half_select | 0 of 200 | 0 of 2000 | every corner, 0 and 70 C | half_select, extracted column | met |
| read SNM, mean - 4 sigma | at least 30 mV | 136.8 mV (sf: mean 174.2, sigma 9.4) | worst corner | read_snm, schematic cell | met |
| standby_current | at most 2 uA | 5.82 uA | ff, 0.85 V, 70 C | standby, extracted column | unmet |
| active_current | at most 10 uA | 60.6 uA writing 0xFFFF | tt, 0.8 V | power, extracted column | unmet |
| assist_floor | at least -350 mV | -316.5 mV | fs, 0.85 V, 70 C | assist, extracted column | met |
| pulse_startup | at most 5 % | 0.003 % | fs | startup, with the 16 local WP buffers on WP | met |
| model_access | at most 15 % | 2.00 % at ss (0.70 to 2.00 % over the five corners) | every corner, 0.75 V | model, against the extracted column | met |
| bist_bench | 0 failures | 0 of 23 cases (ci-d38392b) | | Icarus, controller around the model | met |
| bist_reset | 0 unknown outputs | 0 of 32 output bits | | Icarus | met |
| bist_route | 0 violations | 0 | | OpenROAD, sky130hd | met |
| bist setup and hold, slow and fast | at least 0 ns | setup 49.56 and 49.76 ns, hold 0.557 and 0.099 ns | slow and fast Liberty, 5 % derate | OpenROAD, sky130hd | met |

Rows of our own:

| row | limit | result | testbench |
|---|---|---|---|
| read_mismatch | at most 55 ns, 200 samples | unmet: 57.5 ns at fs, 0 C, 3 of 200 samples above 55 ns (54.6 ns at ss), extracted column; in signoff/pending | read_margin |
| standby_data | 0 bit errors after standby | 0 | standby |
| pin_hold | 0 wrong captures with inputs moving at the CLK rise | 0 at every corner | ctrl_timing |
| wake_cycle | no access in the wake-up cycle | 0 at every corner | ctrl_timing |
| clk_to_wlen | at most 15 ns | 13.02 ns at ss, 12.60 ns at sf, 0.75 V, 0 C | ctrl_timing |
| trim_table | trim agrees with trim/codes.toml | agrees at every corner | trim |
| cell_write1_cold, cell_write0_cold | 0 fails | 0 at tt, ss, sf, fs, 0 C | cell_write1, cell_write0 |
| assist_macro | 0 kicks lost | 0 of 64 at ss, sf and fs, 0.75 V, 0 C, at PW 1 and AS 1; the shallowest kick while a driver's buffered WP is high is -142.3, -137.2 and -126.5 mV (at fs the first write after the wake), extracted column | macro_assist |
| assist_macro_errors, assist_macro_reads | 0 bit errors, at least 64 bits compared | 0 of 64 at ss, sf and fs | macro_assist |
| pulse_range_slow | at most 55 ns | 52.9 ns at ss (28.6 to 52.9 at ss, sf, fs), with the 16 local WP buffers on WP | dline_range |
| boost_cold | at least 450 mV | 482.5 mV at sf (up to 532.3 at ss), with 16 pass gates and the drawn wordline wire | rowdec_boost |
| wordline_release | at most 30 ns | 25.7 ns at ss (16.4 at fs) | rowdec_boost |
| unselected_wordlines | at most 50 mV | 10.2 mV at ff | rowdec_boost |
| read_recovery | 0 wrong reads, each of 200 samples | 0 at ss, sf and fs, 0.75 V, 0 C, with SO at most 215 mV at the end of a read of 1 (fs), extracted column and schematic write driver | read_recovery |
| row_select | 0 wordlines, each of 200 samples | 0 at ss, sf and fs, 0.75 V, 0 C, with every other wordline at most 3.7 mV in an access phase (fs) | rowdec_select |
| ctrl_mismatch | 0 wrong levels, each sample | 0 at ss, sf and fs, 0.75 V, 0 C, schematic ctrl. CI runs 4 samples a corner. 200 a corner ran with the command of `make ctrl-mismatch` on commit ace3b26; at sf that run was stopped after 89 samples and samples 90 to 200 ran on its deck with their own seeds | ctrl_mismatch |

read_mismatch is unmet at fs, 0 C: 57.5 ns, with 3 of 200 samples above 55 ns (mean 44.0 ns,
sigma 4.2 ns), and met at ss with 54.6 ns (mean 42.6 ns, sigma 3.8 ns). The column without
its SO reset met it at 54.6 ns at fs (mean 43.2 ns); the reset adds 0.8 ns to the mean at both
corners and its three devices redraw every sample of the column. With that spread the largest
of 200 samples lies about 2.7 sigma above the mean, so the row needs a read about 2 ns faster
at fs; the attempts are in doc/failures.md and the row stands in signoff/pending (runs of
`signoff sim ... read_margin --corner fs --at temp=0` on commit 98c0fab and on fcade8b, the column before it).

ctrl_mismatch also prints the latest PRE_N fall after a rise that ends an access. Over 200
samples a corner it is 58.0 ns at fs, 75.5 ns at ss and 68.5 ns at sf, and 11 samples at ss
and 2 at sf fall later than read_recovery's PRE_N, which falls 66 ns after the rise that ends
a read. read_recovery therefore does not cover the slowest ctrl samples, and no testbench yet
runs the two blocks together under mismatch.

macro_assist also prints the lowest WWLB while the delay line's own WP is above VDD/2:
-23.0, -27.4 and -25.3 mV at ss, sf and fs. The kick lands after that WP has fallen: at ss
it reaches -60 mV 12 to 16 ns after the CLK rise that ends the write, as the wordline is
released, and WWLB stays near -144 mV for about another 50 ns, in which the written cell
rises from 0.58 to 0.74 V and the write completes (a rerun of macro_assist's ss deck with its
waveforms saved, on the circuits of commit b4a9d4d). After WP the kick passes seven stages,
and doc/failures.md keeps this open.

The drawn column also has its own configuration, signoff/column.toml (kind analog). It
passes DRC in the kit's KLayout deck and Magic's full rules, LVS (151 devices, 23 ports) and
its row column_read, wordline to SO on the extracted column with an ideal wordline edge, at
most 34 ns (5.8 ns at tt, 29.4 ns at ss and 31.1 ns at fs in the same CI run). That limit is the drawn column's read at fs plus about 10 %. Neither DRC reports the
implant's enclosure of a tap's end (nsd.5a, psd.5a: 0.125 um); a KLayout enclosing check of
NSDM and PSDM around TAP and DIFF on the flattened column, run by hand, finds 0 of each.

Planted faults:

| fault | slip | caught by |
|---|---|---|
| tests/faults/short_grounded_mim.patch | three of the eleven grounded MIM units on WWLB placed | assist_floor (-438.4 mV at fs, 0.85 V, 0 C) |
| tests/faults/bitline_contacts_on_track.patch | the pass gate's bitline contacts drawn one track from the gate, which adds junction on the bitline | column_read (35.7 ns at fs) |
| tests/faults/wordline_pullup_long.patch | the decoder's wordline pull-up drawn at L 0.25 um, as if it were a resting-off device kept long for leakage, which slows the wordline that the model takes its slope from | read_access (76.0 ns at ss, 0.75 V, 0 C) |
| tests/faults/bist_m3_ascending.patch | the controller's third march element decoded as ascending | bist_bench (1 failure) |

## Power by block

The standby and power testbenches feed each block from its own source. These figures are
from their runs in ci-935abce (extracted column, the rest schematic), beside the budgets of the
plan.

| block | standby, ff, 0.85 V, 70 C, CLK running | budget |
|---|---|---|
| column x16 | 0.85 uA | 0.75 uA |
| rowdec | 0.42 uA | 0.15 uA |
| wdrv x16 | 3.37 uA | 0.30 uA |
| dline | 0.06 uA | 0.05 uA |
| ctrl | 1.12 uA | 0.25 uA |
| total | 5.82 uA | 1.5 uA (limit 2 uA) |

| block | 0xFFFF | 0x0000 | checkerboard | budget (0xFFFF, 0x0000) |
|---|---|---|---|---|
| column x16 | 0.11 pC | 2.07 pC | 1.05 pC | 0.1, 1.4 pC |
| rowdec | 0.55 pC | 0.56 pC | 0.55 pC | 0.45 pC |
| wdrv x16 | 18.80 pC | 1.16 pC | 9.98 pC | 2.5, 0.6 pC |
| dline | 0.26 pC | 0.26 pC | 0.26 pC | 0.1 pC |
| ctrl | 4.52 pC | 3.85 pC | 4.20 pC | 0.45 pC |
| total | 24.22 pC (60.6 uA) | 7.90 pC (19.7 uA) | 16.05 pC (40.1 uA) | 3.6, 3.0 pC |

Charge is per write-and-read pair at tt, 0.8 V, 27 C, PW 7 and AS 3, and 10 uA is 4.0 pC
per pair. The write drivers dominate both rows: each write-1 costs about 1.17 pC in the
grounded MIM on WWLB and in the overlaps of its ground switch and pull-up, and about 86 um
of short PMOS per driver rests off in standby. The delay line's 16 um output PMOS, which
rests off, puts its standby 0.01 uA over its budget. Three attempts on each row are recorded in
doc/failures.md, and both rows are listed in signoff/pending.

## Layout

| figure | value |
|---|---|
| column | 15.55 x 43.46 um, 676 um2, 42.2 um2 per bit |
| cell pitch | 2.41 um along the bitline |
| wordline | met3, 0.33 um, 2.35 fF per column and row in the extraction |
| bitline | met2, 0.30 um, 11.5 fF in the extraction |
| WWLA, WWLB | 9.8 and 19.4 fF in the extraction |
| macro, estimated | about 22,500 um2: 10,820 um2 of columns, about 7,200 um2 of periphery estimated from its netlists, and 25 % for routing |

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
`make datasheet` runs the datasheet's sweeps and draws its curves into doc/img with
tools/datasheet_plots.py, which needs matplotlib (`pip install matplotlib`), and
tools/datasheet_table.py types the datasheet's electrical table from a signoff report.

Every deck sets one thread per ngspice run. A whole-macro run holds about 3.9 GB (each MOS
instance costs about 1 MB with the kit's models). `make test` runs `signoff run -j 8`, and each
whole-macro run waits for one of four slots (tools/macroslot.py, a lock file each under
build/slots), so that at most four of them run beside four smaller simulations.

CI run ci-d38392b was made on a clean clone of commit d38392b with an empty HOME on this
8-core, 24 GB machine, with nothing else running: `bash .ci/run` took 52.5 minutes (3,148 s)
and 394 core-minutes (22,255 s user and 1,393 s system CPU), within the 60 minute budget and
past the aim of 30. Its peak memory, sampled from MemAvailable every 5 s, was 18.2 GiB
(19.5 GB) in use at minute 42.3, of which 0.4 GiB was in use before the run. It returned 0
with SIGNOFF OPEN: the three spec rows that fail are on the pending list, and the drawn
column signed off (SIGNOFF PASS column). The landing run of commit 7dbd82d passed in 3,962 s.

The runs before: ci-886fefd on commit 886fefd (the same layout, drawn with the implant spans
written out) took 56.9 minutes and 431 core-minutes and peaked at 16.6 GiB (17.8 GB) at
minute 6.1. ci-935abce on commit 935abce took 58.8 minutes and 443 core-minutes and peaked at
18.2 GiB (19.5 GB) at minute 48.9; it returned 2, as bist_bench failed with one unknown read
from the model of that commit (doc/failures.md).

Where the time goes, in ci-935abce: the 4,000 column samples of write_trimmed and half_select took the first
41 minutes beside the first whole-macro runs, at 3 to 4.5 s of ngspice each (about 1 s of it
loading the models for 347 MOS) and 94 to 119 samples a minute with eight simulations at
once. The eleven whole-macro runs took 4 to 18 minutes each, waits for a slot included, most
of it the transient: macro_pattern's 8.7 us is the longest, and four at most run at once. The remaining 17
minutes go to the other rows, of which row_select's 600 samples, macro_assist and the power
run last longest.

Before: the landing run of commit f1dad47 was stopped at 7200 s, and on this machine its
clean clone (ci-0c9f5da) took 101.5 minutes and 494 core-minutes at `signoff run -j 5`,
peaking at 19.3 GiB. The operating point of macro_corners at ss then took about 460 s of gmin
stepping (doc/failures.md, CI ran past 120 minutes). CI run ci-3f1ec2e, with a 20 ns longest step
in the column write testbenches, took 57.8 minutes and failed write_trimmed on a step error at
fs, 0 C, sample 89 (commit dd7bece returned to 4 ns); its core-minutes and memory were not
kept.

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
| Q[15:0] | output | read data, taken at the CLK rise that ends the read and held until the next read ends. With 20 fF on each Q at 0.75 V, 0 C it settles within 54.8 ns of that rise at ss, 71.6 ns at sf and 48.5 ns at fs over 200 mismatch samples of the schematic ctrl (`make ctrl-mismatch` on commit ace3b26) |
| PW[2:0] | input | WWLA pulse-width trim code, 0 is the shortest |
| AS[1:0] | input | WWLB assist-depth trim code, 3 is the deepest |
| VDD, VSS | supply | rail and ground |

WE, A and D have a setup time of 40 ns and a hold time of 0 ns to the CLK rise at every corner;
macro_corners moves them exactly at those limits. CE has a setup time of 100 ns and a hold time
of 0 ns: ctrl_timing raises CE 100 ns before the rise that wakes the macro at each of the five
corners, and macro_corners holds it high. 40 ns is not enough for CE. At ss, 0.75 V, 0 C a CE
that was low at the previous rise and rises 40 or 60 ns before the next one starts no access in
the whole macro, and raised 80 ns ahead it does; in ctrl_timing with CE raised 40 ns ahead
(bench/ctrl_timing.sp run on its own on commit b4a9d4d) sf, 0.75 V, 0 C gives 22 setup errors,
with WEQ a cycle late, where ss and fs give none. CE must be low at the first CLK rise after
power-up, which clears the write state.

## Blocks

| block | file | contents |
|---|---|---|
| bitcell | spice/bitcell.spice | 9T cell: stacked inverter PUL1, PUL2, PDL1, PDL2, Schmitt inverter PUR, PDR1, PDR2 with feedback NF, pass gate PG |
| column | spice/column.spice, layout/column.py | 16 cells, 6 um precharge, 0.42/0.5 um keeper, skewed sense inverter, and a 1 um NMOS that pulls SO down while PRE_N is low, from a local inverter of PRE_N; drawn and simulated from its extraction |
| rowdec | spice/rowdec.spice, spice/rowpre.spice, spice/wlgroup.spice | predecoder in 1 um fingers with L 0.15 PMOS, so that its lines settle before WLEN under mismatch, and four groups of four 12 um wordline drivers with a release pull-down, each group on its own rail with a 13.5 x 13.5 um MIM bootstrap, kicked only when addressed |
| wdrv | spice/wdrv.spice | bitline driver gated by WLEN, a local WP buffer with 4 um of input gate, WWLA pulse, WWLB ground-then-kick assist on 20 equal MIM units, 11 of them grounded |
| dline | spice/dline.spice | pulse generator from a long NMOS discharging the code capacitors, 3-bit code, cut by WLEN, started only in write cycles and re-armed from WLEN's fall, with a 16 um output PMOS for the 16 write drivers' local WP buffers |
| ctrl | spice/ctrl.spice | input registers on a gated clock, wake flag, phase logic with PRE_N driven from CLK, WLEN and WEQ drivers behind a header, output latches written on both sides in a window after the CLK rise. Every NMOS is 1 um or wider, so that no gate rests on a narrow NMOS far below threshold at 0.75 V, 0 C |
| ram16x16 | spice/ram16x16.spice | the top, typed out by tools/gen_top.py with spice/wires.spice (estimated wire loads of the periphery, the column's own wires being in its extraction). ram16x16_core gives each block its own rail for the power and standby testbenches, and ram16x16 ties them to VDD |

## Testbenches

The plain decks are in bench/. The whole-macro decks are typed out by tools/gen_macro.py and
the column write decks by tools/gen_write.py, and `make generate` rewrites them; a test checks
that the committed decks equal their generators' output.

| testbench | what it runs |
|---|---|
| macro_pattern | whole macro, checkerboard into 16 words and back, inverse into 4 words and back |
| macro_corners | whole macro, both data values in two words, reads right after writes of the opposite data, WE, A and D moving exactly at their hold and setup limits, CE held high |
| macro_assist | whole macro at the codes of trim/codes.toml, every cell of words 0 to 3 starting at 0: 0xFFFF written into words 0, 1 and 2 back to back, a read, 0xFFFF into word 3, and the four read back; for each write and column the lowest WWLB while the write driver's buffered WP is high (tools/macro_assist.py, deck from tools/gen_macro.py) |
| standby | whole macro in standby right after writes of 0x0000 and 0xFFFF, CE lowered 5 ns after the last write's rise, data read back afterwards, with each block's standby current from its own supply source |
| power | whole macro alternating read and write of 0xFFFF, 0x0000 and a checkerboard at AS 3, largest average current, with each block's charge per write-and-read pair from its own supply source |
| read_access | one column with the decoder and the other 15 cells of the wordline as load |
| column_read | the extracted column alone with an ideal wordline edge (signoff/column.toml) |
| read_margin | one column reading a stored 0 with mismatch |
| read_recovery | the column with its write driver and the top level's SO load at ctrl's latest PRE_N fall of the cold corners, with mismatch: a read of 1 right after a write of 0, the 0, and a 1 right after it, judged at the CLK rise that ends each read |
| read_snm | read butterfly of one cell, measured by tools/snm.py |
| write_trimmed | column write of 1 then 0 at the codes of trim/codes.toml, through tools/write_trimmed.py. In every column write testbench WP also carries the local WP buffers of the other 15 write drivers and the 15 fF wire, and each write is judged 1 us after it ends |
| write_default, half_select | column write at the default codes, and the other cells of the written column at PW 7, AS 3 |
| assist | lowest node at AS 3, column of ones and column of zeros |
| startup | first write pulse after CE rises against a settled one. startup, dline_range, wdrv_write and the model's pulse widths load WP with bench/wp_load.spice, the 16 local WP buffers typed out by tools/gen_write.py from spice/wdrv.spice |
| cell_write1, cell_write0 | one-cell write cases at the cold corners |
| wdrv_write | four write drivers with their columns at the ss phase timing, with delay lines: depth, kick time, charge and standby per driver |
| rowdec_select | the decoder with mismatch at ctrl's latest address and earliest WLEN of the cold corners, each address bit rising and falling alone in writes, judged by tools/wordline_select.py |
| ctrl_mismatch | ctrl with the top level's loads and mismatch through a wake cycle, a read, a read, a write and a read, in which every Q flips: ACT, WLEN, PRE_N, the write state, the registers and Q judged in each cycle |
| rowdec_boost, dline_range, ctrl_timing | block testbenches |
| trim | the trim search through trim/trim.py |
| model | block simulations for the model's parameters, the transistor read and the write codes, and the model in Icarus (tools/model_bench.py) |
| bist_bench, bist_reset | the self-test controller around the model, and its reset test, in Icarus (tools/bist_bench.py) |
| bist_flow | the controller through OpenROAD on sky130hd (flow/bist/run.sh) |
| write_shmoo | the column write over every PW and AS code, for the datasheet (`make datasheet`, no row) |

## Trim

trim/trim.py steps the codes on the full column at 0.75 V and 27 C on each corner's nominal
die. It finds the smallest passing AS at the longest pulse and takes one step more, then the
shortest passing PW at that AS and takes one step more. It fails when no code passes or when
that step would go past the last code. `make trim` runs it through signoff at every corner and
writes trim/codes.toml, which write_trimmed reads. The row trim_table reruns the search and
must agree with the committed table. On this build it picks PW 1 and AS 1 at every corner.

The depth of each AS code, the lowest WWLB in the assist testbench with an ideal 50 ns pulse
on WP, on the extracted column storing all 1s and all 0s (`signoff sim ... assist --at
as0=... --at as1=...` on commit b4a9d4d). With WP from the delay line, macro_assist's
shallowest kicks at AS 1 are in the rows above:

| AS | tt, 0.8 V, 27 C, ones | tt, zeros | fs, 0.75 V, 0 C, ones | fs, zeros |
|---|---|---|---|---|
| 0 | -123.6 mV | -94.0 mV | -113.1 mV | -66.9 mV |
| 1 | -180.3 mV | -136.7 mV | -168.5 mV | -99.0 mV |
| 2 | -235.7 mV | -179.1 mV | -223.7 mV | -135.5 mV |
| 3 | -291.6 mV | -220.5 mV | -278.2 mV | -177.1 mV |


## Model

model/ram16x16_model.sv is a real-number SystemVerilog model of the macro's pins, storage and
timing, with the pin rules of the section Pins: the wake cycle, 40 ns setup for WE, A and D
and 100 ns for CE, 0 ns hold (a violation makes Q unknown from the rise that ends the read
it may be, and the word unknown that it may write; the read that ends at that rise keeps its
data), unknown contents at power-up and data held through standby.

- A read starts at the wordline's 50 % point. The wordline follows its 50 to 80 % slope and
  then settles. The cell's read current (an EKV form in the wordline, with an Early voltage
  against the bitline level) works against the keeper into the bitline capacitance, the sense
  inverter's currents charge the SO node, and the wordline and bitline edges couple into BL
  and SO. SO must pass 50 % before the output latch's setup to the next CLK rise, or Q is
  unknown.
- A write of 0 needs the pulse of its PW code to be at least the shortest pulse that writes 0.
  A write of 1 needs the WWLB depth of its AS code (between the depths for a column storing all
  1s and all 0s, after the column's data, and scaled by VDD) at or below the shallowest depth
  that writes 1, and a pulse at least the shortest that writes 1. A failed write leaves the
  cell unchanged.

Its 45 parameters come from block simulations that the command testbench `model`
(tools/model_bench.py, with its fits in tools/modelfit.py) runs at the corner that signoff
gives it: the bit cell's read current, the column's sense inverter and keeper at DC and its
capacitances from 5 ps charge ramps, the decoder's wordline, ctrl's CLK fall to WLEN, output
latch setup and CLK to Q, the delay line's eight codes, the write driver's four depths on a
column of 1s and of 0s, and one-cell searches for the write thresholds. The parameter file is
written into the run folder. The same testbench runs the transistor read of bench/read_access.sp
(the extracted column), runs the model in Icarus at the same VDD, and prints the difference as
model.access_error_pct. It also runs the 32 PW and AS codes on the transistor column
(nominal die) and prints how many the model predicts the same way (write_grid_agree).

| corner | model, WL to SO | transistors | error | write codes that agree |
|---|---|---|---|---|
| tt, 27 C | 12.34 ns | 12.46 ns | 1.00 % | 32 of 32 |
| ss, 0 C | 40.71 ns | 41.54 ns | 2.00 % | 32 of 32 |
| ff, 70 C | 4.19 ns | 4.22 ns | 0.70 % | 32 of 32 |
| sf, 0 C | 28.66 ns | 29.01 ns | 1.21 % | 32 of 32 |
| fs, 0 C | 32.02 ns | 32.31 ns | 0.91 % | 32 of 32 |

These are from `signoff sim signoff/ram16x16.toml model --corner X --at vdd=0.75` on commit
c9a768f (ss again on 91ea61b, same figures), model against the extracted column with the rest
schematic. The write comparison is weak evidence: every code writes on the nominal die at
every corner at 0.75 V, and at ss the one-cell searches write even at the mildest end of
their scans (2 ns pulse, WWLB at +0.198 V), so the model predicts a pass everywhere and no
point near a threshold is tested. The write model takes a rectangle (depth at the shortest
pulse, pulse at the deepest code) rather than a depth-against-pulse curve. At sf the output
latch's setup is a bound (-48 ns, the end of its scan). The model has been compared with the
transistors at 0.75 V only; the wordline, pulse and ctrl times are taken as simulated at that
supply.

## Self-test controller

rtl/bist.sv runs March C- over the 16 words from the macro's own clock: up (w0), up (r0,w1),
up (r1,w0), down (r0,w1), down (r1,w0), up (r0). It makes two passes, a whole word at a time,
the first with 0x0000 and 0xFFFF and the second with a checkerboard (0x5555 on even words and
0xAAAA on odd ones, inverted for the 1 steps). The macro pins come from registers on the clk
rise, so the macro's 0 ns hold is met by the clock-to-output delay. CE is low in reset and
idle and rises one cycle before the first access, which is the macro's wake cycle. One extra
read keeps CE high at the rise that takes the last read's data. Q is sampled at the clk fall,
100 ns after the rise that takes it, and compared at the next rise.

| port | direction | function |
|---|---|---|
| clk | input | the macro's CLK |
| rst_n | input | active-low asynchronous reset, released at least 40 ns after a clk rise |
| start | input | a rising edge starts a run. It passes a two-flop synchroniser, so it must stay high for at least one period, and holding it high starts one run |
| done | output | high once a run has ended, cleared by the next start |
| fail | output | a read differed from its expected data |
| fail_addr[3:0] | output | address of the first failing read |
| fail_bit[3:0] | output | lowest failing bit of that read |
| ram_ce, ram_we, ram_a[3:0], ram_d[15:0] | output | to CE, WE, A and D |
| ram_q[15:0] | input | from Q |

A tester holds PW and AS, raises start, waits for done (326 cycles, 65.2 us at 5 MHz) and
reads fail, fail_addr and fail_bit. The self-checking testbench (bench/bist/bist_tb.sv,
bist_bench) runs the controller around the real-number model in Icarus at PW 4 and AS 2, with
the pins 1 ns behind the controller's registers and Q unknown from 1 ns to 55 ns after each
change, and each case starts from random contents. Its 23 cases are clean runs at 0.75, 0.8
and 0.85 V (start pulsed and held, a rerun without reset, a reset in the middle of a run),
stuck-at-0 and stuck-at-1 cells (word 0 bit 0 and word 15 bit 15 among them, and pairs that
check the lowest bit and the first address in both orders of injection), and coupling faults
between words (the victim inverted, or forced to 0 or 1, by the aggressor's rise or fall),
each of which must be reported at the victim's address and bit. The reset test
(bench/bist/reset_tb.sv, bist_reset) drives x on every input but the reset and counts output
bits that are x or z after reset. tools/bist_bench.py compiles and runs both and fails on any
compile error, fatal line, missing or repeated figure.

The reset test relies on Verilog treating an unknown `if` condition as false: with start
unknown after reset the outputs stay defined for that reason, and a start synchroniser left
without reset still gives 0 unknown outputs. A gate-level run would show x there.

### Flow

flow/bist/run.sh takes rtl/bist.sv through the stock OpenROAD flow scripts on sky130hd, with
every output in the run folder. The flow repairs timing at the slow (ss, 100 C, 1.60 V) and
fast (ff, -40 C, 1.95 V) Liberty corners together. The routed database and its SPEF are then
timed once per corner with only that corner's Liberty loaded, and tools/flow_report.py reads
the final DRC count and the endpoint slacks. The flow's own `make lvs` is not used.

| constraint | value | reason |
|---|---|---|
| clk | 200 ns, uncertainty 0.25 ns setup and 0.10 ns hold | the macro's 5 MHz clock |
| ram_we, ram_a, ram_d | output delay 40 ns max, 0 ns min | the macro's 40 ns setup and 0 ns hold at the CLK rise |
| ram_ce | output delay 100 ns max, 0 ns min | the macro's 100 ns setup for CE and 0 ns hold |
| ram_q | input delay 50 ns max, 0 ns min | Q settles up to 50 ns after the rise and is taken at the clk fall |
| start, rst_n, done, fail, fail_addr, fail_bit | 40 ns in and out | slow tester pins |
| derate | 0.95 early, 1.05 late | on cell and net delays |

The port delays count from the ideal clock edge, because the macro's CLK is the same source as
clk, so the controller's clock-tree latency is part of the arrival times. The parser does not
check the SPEF's annotation, which the timing step only logs (five drivers without load were
unannotated in the run below).

| figure | value |
|---|---|
| route violations | 0 |
| setup slack, slow and fast | 49.56 ns and 49.76 ns (ram_q to the fall capture) |
| hold slack, slow and fast | 0.557 ns and 0.099 ns |
| cells | 406 without fill and tap cells, 4245 um2 of cells on a 9386 um2 die |
| run time | 5 min 46 s wall on one thread, 599 MB peak, in detailed routing |

These figures are from `signoff sim signoff/ram16x16.toml bist_flow` on commit 279b51f, and
the same run under the CI's PATH gave the same figures.
