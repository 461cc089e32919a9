# Crossings

The locked corners put each process corner at one end of the supply and temperature
ranges. We ran each block's shortest testbench once more at the crossings that the ranges
also allow. bench/crossings.toml defines the crossings, and `make crossings` runs them.

| crossing | process | VDD | temp | passives |
|---|---|---|---|---|
| ff_low_hot | ff | 0.75 V | 70 C | low |
| ss_hot | ss | 0.75 V | 70 C | high |
| sf_hot | sf | 0.75 V | 70 C | low |
| fs_hot | fs | 0.75 V | 70 C | high |
| ff_cold | ff | 0.85 V | 0 C | low |
| ss_low_cap | ss | 0.75 V | 0 C | low |
| fs_low_cap | fs | 0.75 V | 0 C | low |
| ff_high_cap | ff | 0.85 V | 70 C | high |
| sf_high_cap | sf | 0.75 V | 0 C | high |

The table comes from one `make crossings` run on commit 4761289 (this build), which ran
each block's shortest testbench at every crossing: the cell writes, read_access with the
extracted column, the decoder's boost, the delay line, ctrl and the write driver's assist.
Every figure is from the schematic except read access, which uses the extracted column.

| crossing | read access (ns) | cell write 1 and 0 (fails) | boost (mV) | CLK fall to WLEN (ns) | pin_hold, wake_cycle | assist lowest node (mV) | longest pulse (ns) | wordline release (ns) | unselected wordline (mV) |
|---|---|---|---|---|---|---|---|---|---|
| ff_low_hot | 4.2 | 0, 0 | 333 | 2.1 | 0, 0 | -270 | 7.4 | 3.6 | 8.3 |
| ss_hot | 12.1 | 0, 0 | 494 | 4.0 | 0, 0 | -278 | 18.8 | 7.9 | 8.3 |
| sf_hot | 5.7 | 0, 0 | 468 | 3.0 | 0, 0 | -268 | 9.6 | 4.7 | 5.8 |
| fs_hot | 10.8 | 0, 0 | 364 | 3.1 | 0, 0 | -278 | 16.9 | 7.6 | 8.9 |
| ff_cold | 2.9 | 0, 0 | 474 | 1.9 | 0, 0 | -304 | 5.1 | 2.7 | 6.6 |
| ss_low_cap | 40.9 | 0, 0 | 493 | 12.9 | 0, 0 | -257 | 41.3 | 25.7 | 4.4 |
| fs_low_cap | 31.8 | 0, 0 | 478 | 7.6 | 0, 0 | -260 | 20.8 | 16.4 | 6.9 |
| ff_high_cap | 1.7 | 0, 0 | 340 | 1.2 | 0, 0 | -325 | 5.5 | 2.0 | 10.4 |
| sf_high_cap | 28.2 | 0, 0 | 524 | 12.4 | 0, 0 | -95 | 45.8 | 23.9 | 2.2 |

Read access is wordline 50 % to SO 50 % in read_access. The assist testbench runs the
deepest code on a column storing all ones, at the crossing's supply. The longest pulse is
code 7 in dline_range, and the release is WLEN's fall to the read wordline at 10 % of VDD.

## What the crossings showed

- The boost falls to 333 to 364 mV at ff and fs, 70 C, below the 450 mV that boost_cold asks
  at the cold corners. The selected wordline leaks its boost at the hot fast corners, and the
  figure is taken at the end of the access. Write-1 needs the boost at the cold corners, the
  one-cell writes pass at these crossings, and write_trimmed passes at ff and fs, 70 C with
  the real decoder, so no row was added.
- At sf with high capacitors the assist reaches only -95 mV, against -257 to -325 mV
  elsewhere, because the kick comes late at the weak-PMOS corner. The floor row is not at
  risk there, and the write at sf is carried by the ground phase and the boost.
- The decoder's word select (rowdec_select) was run on the nominal die at every crossing
  (`signoff sim bench/crossings.toml rowdec_select --corner X --samples 0` on the predecoder
  of commit 989652c), which `make crossings` does not run. No crossing selected a second
  word or missed the addressed one, and the highest other wordline in an access phase was
  1.5 mV (sf_high_cap) to 10.3 mV (ff_high_cap).
- Apart from the boost at the hot fast crossings, every read, write, control, delay-line and
  decoder figure held its row at every crossing.
