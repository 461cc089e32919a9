# ram16x16 datasheet

ram16x16 is a 256-bit SRAM hard macro on SKY130 (sky130A), organised as 16 words of 16 bits,
for near-threshold operation from one rail of 0.75 to 0.85 V (0.8 V nominal) over 0 to 70 C
with a 5 MHz clock. The bit cell is the one-sided Schmitt-trigger 9T cell with one bitline.
Writes of 0 use a column-based WWLA power gate and writes of 1 a negative WWLB assist, and
the selected wordline is bootstrapped above VDD in write cycles. Two trim codes (PW, AS) set
the write pulse and the assist depth per die.

We characterise the macro in ngspice with the kit's models. The column is drawn and every
testbench that uses it simulates its Magic extraction. The periphery (decoder, write drivers,
delay line and control) is simulated from its schematics with estimated wire loads. Each
figure below names the run that made it and its source.

## Pins

| pin | direction | function |
|---|---|---|
| CLK | input | 5 MHz clock. The high phase decodes and precharges, the low phase is the access |
| CE | input | chip enable, sampled at the CLK rise |
| WE | input | write enable, sampled at the CLK rise (1 writes) |
| A[3:0] | input | word address, sampled at the CLK rise |
| D[15:0] | input | write data, sampled at the CLK rise |
| Q[15:0] | output | read data, taken at the CLK rise that ends the read and held until the next read ends |
| PW[2:0] | input | WWLA pulse-width trim code, 0 is the shortest |
| AS[1:0] | input | WWLB assist-depth trim code, 3 is the deepest |
| VDD, VSS | supply | rail and ground |

PW and AS are static. They are set once from the trim table and held.

### Pin loads and drive

The pins have no buffers of their own. CLK drives the gate of PRE_N's 216 um pull-up
directly, about 0.3 pF by its area at the kit's gate oxide (an estimate, not a simulated
figure), beside ctrl's register clocks. The project's testbenches drive every input through
1 kOhm from 2 ns edges, and the inputs need sources with edges of a few ns like those. The
kit's standard cells on the macro's 0.75 to 0.85 V rail are far too slow at ss and sf, 0 C to
drive CLK or to meet the setup of the other pins, so they cannot serve as its drivers. The
self-test controller (rtl/bist.sv) is built from sky130_fd_sc_hd cells and timed at the kit's
1.60 to 1.95 V Liberty corners, so it runs on its own 1.8 V rail: CLK, CE, WE, A and D need
level shifting down to the macro's rail, and Q up to the controller's. No level shifter is
part of this macro or of the controller's flow.

## Operation

One access takes one 200 ns cycle and uses both phases.

- At the CLK rise the macro registers CE, WE, A and D. The previous access ends, the bitlines
  precharge, each sense output is pulled low for the next read, and the address decodes while
  CLK is high.
- At the CLK fall the selected wordline rises. In a read a stored 0 discharges the bitline
  past the sense trip point and the sense output rises. In a write every bitline of the word
  is driven, the write pulse (PW) gates WWLA in columns written with 0 and pulls WWLB below
  ground (AS) in columns written with 1, and the wordline is boosted.
- At the next CLK rise the read data is taken into the output latches, and Q changes shortly
  after that rise.

A read of word n in cycle k therefore appears on Q after the rise that starts cycle k+1, and
it stays there until the next read ends. Writes do not change Q.

```
                              cycle k, read of word n     cycle k+1
                            |<--------- 200 ns -------->|<--------- 200 ns -------->|
CLK       __________________/~~~~~~~~~~~~~\_____________/~~~~~~~~~~~~~\_____________/~~~~~~~~~
CE WE A D ============X=====X=====================X=====X=====================================
                      |<--->| 40 ns setup (CE 100 ns), 0 ns hold
WL        ___________________________________/~~~~~~~~~~\_____________________________________
SO        _________________________________________/~~~~\_____________________________________  stored 0
Q         ===================================================X================================
                                                        |<-->| up to 50 ns at ss, 0.75 V, 0 C
```

### Wake and standby

CE must be low at the first CLK rise after power-up, which clears the write state. The macro
rests in standby while CE is sampled low, with CLK running and the data held. An access needs
CE high at its own rise and at the rise before, so the first rise that samples CE high only
wakes the macro and that cycle performs no access.

### Setup and hold

| parameter | value | condition |
|---|---|---|
| clock period | 200 ns | 5 MHz |
| setup, WE, A, D to CLK rise | 40 ns | every corner; macro_corners moves them exactly at it |
| setup, CE to CLK rise | 100 ns | every corner; ctrl_timing raises CE 100 ns before the rise that wakes the macro. 40 ns fails: see below |
| hold, CE, WE, A, D after CLK rise | 0 ns | every corner |
| Q valid after the CLK rise that ends the read, 20 fF load | 54.8 ns | ss, 0.75 V, 0 C, latest of 200 mismatch samples of the schematic ctrl (48.5 ns at fs, 71.6 ns at sf; `make ctrl-mismatch` on commit ace3b26) |

The setup and hold figures are checked by the ctrl_timing and macro_corners testbenches
(rows pin_hold and wake_cycle). macro_corners moves WE, A and D at their limits and holds CE
high; ctrl_timing raises CE 100 ns before the wake rise and drops it exactly at a rise. 40 ns
is not enough for CE: at ss, 0.75 V, 0 C a CE that was low at the previous rise and rises 40
or 60 ns before the next one starts no access in the whole macro, and raised 80 ns ahead it
does. ctrl_timing with CE raised 40 ns ahead (bench/ctrl_timing.sp run on its own on commit
b4a9d4d) gives 22 setup errors at sf, 0.75 V, 0 C, with WEQ a cycle late, where ss and fs give
none. The 100 ns of the table is what every corner's ctrl_timing run supports.

## Trim

The write pulse and the assist depth are trimmed per die at 0.75 V and 27 C. trim/trim.py
steps AS at the longest pulse and takes one step above the smallest passing code, then steps
PW at that AS and takes one step above the shortest passing code. It fails when no code passes
or when the step above would go past the last code. On this build the table (trim/codes.toml)
holds PW 1 and AS 1 at every process corner, and the row trim_table reruns the search in CI.
On silicon a tester applies the same procedure to each die at 0.75 V and 27 C, with the march
self-test (rtl/bist.sv) as the pass criterion, and then holds the chosen codes on PW and AS.

| AS | WWLB depth, tt, 0.8 V, 27 C, column of 1s | column of 0s | fs, 0.75 V, 0 C, 1s | fs, 0s |
|---|---|---|---|---|
| 0 | -123.6 mV | -94.0 mV | -113.1 mV | -66.9 mV |
| 1 | -180.3 mV | -136.7 mV | -168.5 mV | -99.0 mV |
| 2 | -235.7 mV | -179.1 mV | -223.7 mV | -135.5 mV |
| 3 | -291.6 mV | -220.5 mV | -278.2 mV | -177.1 mV |

These depths come from the assist testbench on the extracted column, whose write driver takes
an ideal 50 ns pulse on WP (signoff sim on commit b4a9d4d). In the whole macro at PW 1 and
AS 1, with WP from the delay line and mixed data in the columns, the shallowest kick of 64 is
-142.3, -137.2 and -126.5 mV at ss, sf and fs, 0.75 V, 0 C (macro_assist in CI run
ci-935abce); at fs it is the first write after the wake, from standby. There the kick lands after the delay line's WP has fallen, at ss 12 to 16 ns
after the CLK rise that ends the write.

## Electrical characteristics

Every row of the specification and of our own, with its limit, its worst figure and where it
was found. Sampled rows hold at every sample. The binding rows are at 0.75 V unless they name
another supply. Where every run of a row gives the same figure, the table names the first
corner with the number of runs. The read SNM over mismatch, mean minus 4 sigma at the worst
corner, is 136.8 mV against at least 30 mV (sf, mean 174.2 mV and sigma 9.4 mV). The bist rows
judge the self-test controller (README, section Self-test controller).

read_access and read_access_065 come from bench/read_access.sp: one column with the decoder,
WLEN from an ideal 2 ns edge, and a stored 0 read from a bitline precharged by initial
condition, with no write before. In the whole macro at ss, 0.75 V, 0 C the same wordline 50 %
to SO 50 % is 15 to 18 % longer, most after a write in the same column. At tt, 0.65 V, 27 C
the whole macro fails the read that read_access_065 times: a read of 0xFFFF right after a
write of 0x0000 returns 0x0000, so that stretch row is unmet and on the pending list, though
its testbench passes.

<!-- electrical table: typed out by tools/datasheet_table.py -->
| row | limit | figure | at | source | status |
|---|---|---|---|---|---|
| function_typical | at most 0 bits | 0 bits | tt vdd=0.75 | extracted column, schematic periphery | met |
| function_typical_reads | at least 320 bits | 320 bits | tt vdd=0.75 | extracted column, schematic periphery | met |
| function_corners | at most 0 bits | 0 bits | tt, worst of 5 runs | extracted column, schematic periphery | met |
| function_corners_reads | at least 64 bits | 80 bits | tt, worst of 5 runs | extracted column, schematic periphery | met |
| read_access | at most 60 ns | 41.54 ns | ss temp=0 vdd=0.75 | extracted column, schematic decoder | met |
| write_trimmed | at most 0 fails, each of 200 samples | 0 fails | tt temp=0 vdd=0.75 sample 1, worst of 2000 runs | extracted column, schematic write path | met |
| half_select | at most 0 flips, each of 200 samples | 0 flips | tt temp=0 vdd=0.75 sample 1, worst of 2000 runs | extracted column, schematic write path | met |
| standby_current | at most 2 uA | 5.817 uA | ff temp=70 vdd=0.85 | extracted column, schematic periphery | unmet, pending |
| active_current | at most 10 uA | 60.56 uA | tt temp=27 vdd=0.8 | extracted column, schematic periphery | unmet, pending |
| model_access | at most 15 % | 2 % | ss vdd=0.75, worst of 5 runs | model against the extracted column | met |
| assist_floor | at least -350 mV | -316.5 mV | fs temp=70 vdd=0.85, worst of 10 runs | extracted column, schematic write driver | met |
| pulse_startup | at most 5 % | 0.002793 % | fs, worst of 5 runs | schematic | met |
| read_snm_mean_tt | at least 30 mV (mean of 200) | 215.8 mV | tt vdd=0.75 | schematic cell | met |
| read_snm_sigma_tt | at most 86 mV (sigma of 200) | 7.782 mV | tt vdd=0.75 | schematic cell | met |
| read_snm_mean_ss | at least 30 mV (mean of 200) | 212 mV | ss vdd=0.75 | schematic cell | met |
| read_snm_sigma_ss | at most 86 mV (sigma of 200) | 8.006 mV | ss vdd=0.75 | schematic cell | met |
| read_snm_mean_ff | at least 30 mV (mean of 200) | 224.7 mV | ff vdd=0.75 | schematic cell | met |
| read_snm_sigma_ff | at most 86 mV (sigma of 200) | 10.04 mV | ff vdd=0.75 | schematic cell | met |
| read_snm_mean_sf | at least 30 mV (mean of 200) | 174.2 mV | sf vdd=0.75 | schematic cell | met |
| read_snm_sigma_sf | at most 86 mV (sigma of 200) | 9.353 mV | sf vdd=0.75 | schematic cell | met |
| read_snm_mean_fs | at least 30 mV (mean of 200) | 243.4 mV | fs vdd=0.75 | schematic cell | met |
| read_snm_sigma_fs | at most 86 mV (sigma of 200) | 7.253 mV | fs vdd=0.75 | schematic cell | met |
| read_access_065 | at most 150 ns | 62.61 ns | tt temp=27 vdd=0.65 | extracted column, schematic decoder | unmet, pending (stretch) |
| write_default | at most 0 fails, each of 200 samples | 0 fails | ss vdd=0.75 sample 1, worst of 200 runs | extracted column, schematic write path | met (stretch) |
| bist_bench | at most 0 failures | 0 failures | tt | logic, Icarus around the model | met |
| bist_reset | at most 0 outputs | 0 outputs | tt | logic, Icarus | met |
| bist_route | at most 0 violations | 0 violations | tt | OpenROAD, sky130hd | met |
| bist_setup_slow | at least 0 ns | 49.56 ns | tt | OpenROAD, sky130hd | met |
| bist_hold_slow | at least 0 ns | 0.5569 ns | tt | OpenROAD, sky130hd | met |
| bist_setup_fast | at least 0 ns | 49.76 ns | tt | OpenROAD, sky130hd | met |
| bist_hold_fast | at least 0 ns | 0.0988 ns | tt | OpenROAD, sky130hd | met |
| cell_write1_cold | at most 0 fails | 0 fails | tt temp=0 vdd=0.75, worst of 4 runs | schematic | met |
| assist_macro | at most 0 kicks | 0 kicks | ss temp=0 vdd=0.75, worst of 3 runs | extracted column, schematic periphery | met |
| assist_macro_errors | at most 0 bits | 0 bits | ss temp=0 vdd=0.75, worst of 3 runs | extracted column, schematic periphery | met |
| assist_macro_reads | at least 64 bits | 64 bits | ss temp=0 vdd=0.75, worst of 3 runs | extracted column, schematic periphery | met |
| cell_write0_cold | at most 0 fails | 0 fails | tt temp=0 vdd=0.75, worst of 4 runs | schematic | met |
| trim_table | at most 0 corners | 0 corners | tt temp=27 vdd=0.75, worst of 5 runs | extracted column, schematic write path | met |
| read_mismatch | at most 55 ns, each of 200 samples | 57.46 ns | fs temp=0 vdd=0.75 sample 60, worst of 400 runs | extracted column, schematic decoder | unmet, pending |
| standby_data | at most 0 bits | 0 bits | ff temp=70 vdd=0.85 | extracted column, schematic periphery | met |
| pulse_range_slow | at most 55 ns | 52.92 ns | ss temp=0 vdd=0.75, worst of 3 runs | schematic | met |
| pin_hold | at most 0 bits | 0 bits | tt, worst of 5 runs | schematic | met |
| wake_cycle | at most 0 events | 0 events | tt, worst of 5 runs | schematic | met |
| clk_to_wlen | at most 15 ns | 13.02 ns | ss temp=0 vdd=0.75, worst of 2 runs | schematic | met |
| boost_cold | at least 450 mV | 482.5 mV | sf temp=0 vdd=0.75, worst of 3 runs | schematic | met |
| wordline_release | at most 30 ns | 25.71 ns | ss temp=0 vdd=0.75, worst of 3 runs | schematic | met |
| unselected_wordlines | at most 50 mV | 10.16 mV | ff, worst of 4 runs | schematic | met |
| row_select | at most 0 wordlines, each of 200 samples | 0 wordlines | ss temp=0 vdd=0.75 sample 1, worst of 600 runs | schematic | met |
| read_recovery | at most 0 reads, each of 200 samples | 0 reads | ss temp=0 vdd=0.75 sample 1, worst of 600 runs | extracted column, schematic write driver | met |
| ctrl_mismatch | at most 0 events, each of 4 samples | 0 events | ss temp=0 vdd=0.75 sample 1, worst of 12 runs | schematic | met |

Figures from CI run ci-d38392b, a clean clone of commit d38392b.
<!-- end of electrical table -->

## Curves

![read access against VDD](img/read_access_vdd.png)

Read access (wordline 50 % to sense output 50 %) against VDD at every process corner, 0 and
27 C, on the extracted column with the schematic decoder (`make datasheet` on the design of
commit 91ea61b). At 0.65 V and 0 C, ss, sf and fs give no read within the testbench's window.

![write shmoo](img/write_shmoo.png)

Write of 1 then 0 into one cell of the extracted column over every PW and AS code at the cold
corners, on the nominal die, with the 16 local WP buffers on WP (the write_shmoo sweep of
`make datasheet` on commit b4a9d4d). Every code writes at 0.75 V and none at 0.70 V. The
number in each cell is the cell node 1 us after each write against VDD/2, the lesser of the
two writes: a write that passes has settled at its rail, and one that fails at the other. On
the nominal die every code passes at 0.75 V; the codes matter against mismatch, which
write_trimmed covers.

![current by block](img/power_blocks.png)

Charge per write-and-read pair and standby current of each block, each from its own supply
source in the power and standby testbenches of CI run ci-b4a9d4d.

![drawn column](../layout/column.png)

The drawn column, 15.55 x 43.46 um.

## Current by block

The power and standby testbenches feed each block from its own source, in the CI run named
under the electrical table (extracted column, the rest schematic).

| block | charge per write-and-read pair, 0xFFFF | 0x0000 | standby |
|---|---|---|---|
| column x16 | 0.11 pC | 2.07 pC | 0.85 uA |
| rowdec | 0.55 pC | 0.56 pC | 0.42 uA |
| wdrv x16 | 18.80 pC | 1.16 pC | 3.37 uA |
| dline | 0.26 pC | 0.26 pC | 0.06 uA |
| ctrl | 4.52 pC | 3.85 pC | 1.12 uA |
| total | 24.22 pC (60.6 uA) | 7.90 pC (19.7 uA) | 5.82 uA |

Charge is at tt, 0.8 V, 27 C, PW 7 and AS 3, alternating a write and a read at 5 MHz, where
4.0 pC per pair is 10 uA. Standby is at ff, 0.85 V, 70 C with CLK running and CE low.

## Area

| item | value |
|---|---|
| column | 15.55 x 43.46 um, 676 um2 |
| macro, estimated | about 22,500 um2 |

The macro's area is an estimate from the drawn column and the periphery's netlists, since
only the column is drawn.

## Not met

Both current rows and read_mismatch are missed, and they stay on the pending list with three
recorded attempts each (doc/failures.md). The stretch row read_access_065 is not met by the
whole macro (section Electrical characteristics) and is on the pending list too.

- Standby current is 5.82 uA at ff, 0.85 V, 70 C against 2 uA. The write drivers' short PMOS
  that rest off take 3.37 uA of it, ctrl 1.12 uA, the columns 0.85 uA and the decoder 0.42 uA
  (CI run ci-935abce).
- Average current is 60.6 uA at tt, 0.8 V, 27 C writing 0xFFFF against 10 uA. Each write of 1
  costs about 1.17 pC in the write driver's grounded MIM on WWLB and in the overlap of its
  ground switch and pull-up, so 16 of them take 18.8 pC of the 24.2 pC per write-and-read
  pair. ctrl takes 4.5 pC (CI run ci-935abce).

Below the specified supply the cold corners stop working within the 200 ns cycle. At 0.70 V
and 0 C no PW and AS code writes at ss, sf or fs (the write shmoo above), and at 0.65 V and
0 C the wordline does not rise far enough to read within the access phase at ss, sf and fs.
