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

Two runs made the table. `make crossings` on commit f17812c ran the cell, the column, the
decoder and the delay line, with the column's layout key, so read_access there is the
extracted column. The cell, the column and the decoder of that commit are the ones in this
build. Its delay line, ctrl and write driver were the reworked blocks, which are not in
this build, so their crossing figures are left out here. A second run (`make crossings` with
CROSSING_BENCHES set to assist and ctrl_timing) took this build's ctrl and write driver
through the same crossings. The first build's delay line has not been run at the crossings.

| crossing | read access, extracted (ns) | cell write 1 and 0 (fails) | boost (mV) | boosted WL held (V) | CLK fall to WLEN (ns) | pin_hold, wake_cycle, setup | assist lowest node (mV) |
|---|---|---|---|---|---|---|---|
| ff_low_hot | 4.2 | 0, 0 | 266 | 1.02 | 2.9 | 0, 0, 0 | -263 |
| ss_hot | 12.2 | 0, 0 | 457 | 1.21 | 6.0 | 0, 0, 0 | -272 |
| sf_hot | 5.9 | 0, 0 | 442 | 1.19 | 4.0 | 0, 0, 0 | -260 |
| fs_hot | 10.8 | 0, 0 | 254 | 1.00 | 4.8 | 0, 0, 0 | -272 |
| ff_cold | 3.2 | 0, 0 | 424 | 1.27 | 2.3 | 0, 0, 0 | -296 |
| ss_low_cap | 45.3 | 0, 0 | 466 | 1.22 | 19.4 | 0, 0, 0 | -250 |
| fs_low_cap | 32.3 | 0, 0 | 446 | 1.20 | 11.2 | 0, 0, 0 | -253 |
| ff_high_cap | 1.7 | 0, 0 | 266 | 1.12 | 1.6 | 0, 0, 0 | -320 |
| sf_high_cap | 34.9 | 0, 0 | 502 | 1.25 | 18.0 | 0, 0, 0 | -95 |

Read access is wordline 50 % to SO 50 % in read_access. The assist testbench runs the
deepest code on a column storing all ones, at the crossing's supply.

## What the crossings showed

- The boost leaks away at the hot fast corners. At ff and fs, 70 C the selected wordline
  peaks near VDD + 0.5 V but holds only about 1.0 V by the end of the access, so the boost
  figure (taken at the end) is 254 to 266 mV. The boost row (boost_cold) is set at the cold
  corners, where write-1 needs it, and the one-cell writes pass at these crossings.
- At sf with high capacitors the assist reaches only -95 mV, against -250 to -320 mV
  elsewhere, because the kick comes late at the weak-PMOS corner. The floor row is not at
  risk there, and the write at sf is carried by the boost.
- Every read, write and control figure held at every crossing, so no row was added.
