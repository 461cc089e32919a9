Design review
=============

The plan was broken by reviewers who worked concrete cases through it. Each row below is
one finding, with the case that fails, its severity, what was done and the testbench or run
that covers it. Severity is *blocks* (the macro misses a binding row or its function) or
*margin* (a row is met with less margin than budgeted).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Write-1 at 0.75 V, 0 C with WL at VDD: PG lifts Q to 0.12 to 0.15 V, below any trip point of the Schmitt side
     - blocks
     - The selected wordline is bootstrapped in writes by a MIM on the rail of its group of four drivers (rowdec), by 0.5 V at 0.75 V because 0.3 V left the write-1 at ss unresolved. Reads keep WL at VDD.
     - rows cell_write1_cold and cell_write0_cold (tt, ss, sf, fs, 0 C, deepest assist, longest pulse), write_trimmed
   * - R2
     - fs is the weak-NMOS corner, so the read and the keeper ratio were budgeted at the wrong corner
     - blocks
     - NMOS paths are budgeted at fs and PMOS paths at sf and ss. PG is 1.2 um and the keeper is 0.42/0.5 um.
     - read_access, read_mismatch (ss and fs), macro_corners at fs and sf
   * - R3
     - The bitline driver held written-0 bitlines low through the precharge and into the next read
     - blocks
     - wdrv drives BL only while WLEN is high, and WLEN falls before PRE_N
     - macro_corners, which reads all ones right after a write of all zeros
   * - R4
     - The longest pulse ran past the end of the access at the slow corners
     - margin
     - The code range is set at ss, sf and fs, 0 C, and WLEN cuts WP
     - pulse_range_slow (dline_range at ss, sf, fs), pulse_startup
   * - B1
     - Decode, wordline and bitline did not fit in one 100 ns phase at ss
     - blocks
     - Decode and precharge run in the high phase, the access in the low phase, and Q is taken at the next rise
     - macro_corners at every corner
   * - B2
     - The deepest assist went to -397 mV with a column of stored ones at 0.85 V, 70 C
     - blocks
     - The codes are defined on an all-ones column, and a grounded MIM keeps MOS and wire to a quarter of WWLB
     - assist at every corner, 0.85 V, 0 and 70 C, all ones and all zeros
   * - B3
     - A 0.42/0.15 keeper is sixteen times stronger at fs than at ss
     - blocks
     - Keeper at 0.42/0.5 um
     - as R2
   * - B4
     - CI time with the kit library loaded by every sampled run
     - margin
     - Lean sampled testbenches (one cell, or one column with lumped neighbours)
     - the CI time recorded in the README
   * - B5
     - An access model of the bitline ramp alone misses the sense stage by 25 to 62 %
     - blocks
     - The model adds the wordline slope and settling, the sense stage with the sense PMOS's DIBL, the read current's Early voltage and the edge couplings into BL and SO, each from block simulations at the corner. The error is 0.74 to 1.89 % over the five corners.
     - model_access at every corner
   * - L1
     - Write-1 at fs and write-0 at sf pull the PUR size in opposite directions
     - blocks
     - The boost of R1 removes the need for a weak PUR. PUR, PDR and the window are sized from fs (write-1) and sf (write-0) at 0 C.
     - cell_write1_cold, cell_write0_cold, write_trimmed at fs and sf
   * - L2
     - The slowest corner is fs for NMOS paths and sf for PMOS paths, not ss
     - blocks
     - As R2, R4 and B1
     - macro_corners at fs and sf, PW 7, a read right after a write
   * - L3
     - High MIM capacitance deepens the assist to -341 to -356 mV
     - blocks
     - Coupling and grounded capacitors are one MIM unit, so the ratio does not follow the MIM corner
     - assist at every corner
   * - L4
     - The write driver and WWLB held their state through precharge and standby
     - blocks
     - wdrv acts only while WLEN is high. ctrl clears its write state whenever a cycle is not active, and the first CLK rise with CE low clears it after power-up.
     - standby and standby_data, entered right after writes of 0x0000 and 0xFFFF
   * - L5
     - A one-cell write testbench kicks deeper and holds longer than the column
     - margin
     - write_trimmed, write_default, half_select and the trim run the full column with its other cells storing 0
     - write_trimmed at ff, 70 C, trim_table

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - No row read a cell with mismatch, and at fs a weak cell could miss the access phase
     - blocks
     - A row of our own reads a stored 0 in 200 mismatch samples at ss and fs, 0 C, from the wordline rise to SO, within what the phase leaves after the clock path, the wordline rise and the register setup. The wordline driver and the sense PMOS were widened for it.
     - read_mismatch
   * - S2
     - Lowering CE right after the CLK rise of the last write could cancel that write
     - blocks
     - ctrl registers CE (CEQ) for the delay-line bias and clears the write state only from the registered access flag, so the access started at a rise always finishes
     - standby and standby_data, where CE falls 5 ns after the last write's rise
   * - S3
     - The wake-up cycle that CE requires was itself an access
     - blocks
     - An access needs CE sampled high at this rise and at the one before. The first rise with CE high only wakes the macro and keeps Q.
     - wake_cycle (ctrl_timing with WE high), and every macro testbench, whose expected data follow the rule
   * - S4
     - The pins had no hold time, and the internal clock is late at sf
     - blocks
     - Zero hold and 40 ns setup at the pins, met by the input registers at every corner. The model applies the same setup and hold and makes Q unknown on a violation (tests/test_model_sv.py).
     - pin_hold, and macro_corners, whose inputs change exactly at the CLK rise and settle 40 ns before the next
   * - S5
     - The supply-current row depended on the data, and writing ones costs the most
     - blocks
     - The power testbench writes 0xFFFF, 0x0000 and a checkerboard at AS 3 and reports the largest average. The row is not met (64.4 uA writing 0xFFFF) and is listed as pending.
     - active_current

Review of the first build
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Writing 0xFFFF at AS 3 cost 26 pC per write-and-read pair against 4.0 pC. Each write-1 spent 1.34 pC a column in wide gates, crowbar current in the restore and current between the end of WP and the fall of WLEN, and WLEN alone (a gate in every write driver) cost 0.57 pC.
     - blocks
     - Not fixed. Three attempts are recorded in doc/failures.md. A reworked periphery without grounded MIM failed the whole macro at ss and sf. The second control block, the decoder's second attempt and the MOS-only delay line are in this build, but ctrl's charge stayed at about 4 pC. Four write drivers without grounded MIM lost the kick at ss or sf, and a write-rail header lost it too, so the first build's write driver stays, with halved plate pull-ups. The row stays listed with its best figure.
     - power, which now feeds every block from its own source and prints each block's charge per pair
   * - P2
     - Without the grounded MIM a column storing 0 gets about half the depth, and the trim picked on the nominal die failed at fs, 0 C
     - blocks
     - The grounded MIM stays in this build. The boost was checked with its real rail load: 510, 456 and 470 mV at ss, sf and fs, 0 C.
     - rowdec_boost with 16 pass gates of 1.8 um and the drawn wordline wire, and its row boost_cold
   * - P3
     - Standby was 9.2 uA against 2 uA at ff, 0.85 V, 70 C, set by short PMOS resting off in the write drivers, the decoder and ctrl
     - blocks
     - Partly fixed. PRE_N rests high, ctrl's clock is gated by a latch on the registered enable and its WLEN and WEQ pull-ups sit behind a header (ctrl from 4.0 to about 1.0 uA), and the decoder's resting-off PMOS are in 0.43 um fingers or at L 0.18 (0.90 to 0.36 uA). The write drivers' 3.5 uA could not be put behind a header without losing the kick at sf. The row stays listed with three attempts recorded.
     - standby, which now feeds every block from its own source, and standby_data
   * - P4
     - Six whole-macro runs of 3.9 GB each left 200 MB of 24 GB, and one was killed for memory in CI
     - blocks
     - One thread per ngspice run in every deck, and `signoff run -j 5`, so that at most five simulations of about 3.8 GB are at once. The clean-clone run ci-d1b02ed peaked at 19.4 GiB (20.8 GB) in use with five whole-macro runs of 3.8 GB at once, within 20 GiB but 0.8 GB over the 20 GB budget.
     - the peak memory sampled from /proc/meminfo during a clean-clone run, recorded in the README
   * - P5
     - CI took 220 core-minutes against 200
     - margin
     - Not fixed. The clean-clone run ci-d1b02ed took 88.5 minutes and 432 core-minutes. The 5,600 mismatch samples of the rows take about 3.7 to 3.9 s each with the extracted column (0.9 s of it in loading the models and 1.8 s in the transient when run alone), so the sampled rows take about 270 core-minutes and the eight whole-macro runs 138.
     - the CI time that CI prints
   * - P6
     - The delay-line bias used a poly resistor, outside the device set
     - blocks
     - The delay line has no bias branch. Its ramp is a 0.42/1 um NMOS with its gate at VDD, and it starts only in write cycles. The longest code is 46.4 ns at ss, 0 C, and no res_ device is left in spice/.
     - dline_range and pulse_range_slow at ss, sf and fs, 0 C, startup
   * - P7
     - startup printed a signed error, so a first pulse 40 % short would have passed a 5 % maximum
     - blocks
     - The figure is the magnitude of the difference
     - pulse_startup at every corner
   * - P8
     - CLK fall to WLEN took 17.6 ns at ss against a 15 ns budget
     - margin
     - The WLEN driver's gate falls through an NMOS stack held ready by a precharged node, so the path has two PMOS edges. CLK fall to WLEN is 12.85 ns at ss and 12.38 ns at sf, and a row of our own holds it.
     - clk_to_wlen (ctrl_timing) and macro_corners

Model, self-test controller and flow
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The first model read 12.9 % fast at ss and 13.05 % at sf: a constant read current, no edge coupling, a linear 20 to 80 % wordline and a sense PMOS without DIBL
     - blocks
     - Early voltage on the read current, wordline and bitline couplings into BL and SO from 5 ps charge ramps, the 50 to 80 % wordline slope with a settle, and DIBL on the sense PMOS
     - model_access at every corner
   * - M2
     - Five parameters of the model were assigned to themselves and stayed 0, so Q had no clock-to-output delay and the write thresholds were off
     - blocks
     - Fixed and every corner rerun
     - tests/test_model_sv.py, which runs the model's pins in Icarus
   * - M3
     - Every write code passes at every corner on the nominal die, so the write grid's 32 of 32 tests no point near a threshold
     - margin
     - Not fixed. The figure is printed and the README says what it shows.
     - write_grid_agree in the model testbench, and the write shmoo at 0.70 V (no code writes) in the datasheet
   * - T1
     - A final read element one address short was not caught, because the checkerboard pass finds the only case that it touches
     - margin
     - The planted slip is M3 decoded as ascending, which bist_bench catches
     - tests/faults/bist_m3_ascending.patch
   * - T2
     - The reset test cannot see a start synchroniser left without reset, because Verilog treats an unknown condition as false
     - margin
     - Not fixed. The README says so.
     - bist_reset
   * - T3
     - The model takes Q at the rise whatever CE is, so the controller's extra tail read is not checked
     - margin
     - Not fixed. The tail read is kept for the transistor ctrl's clock, which is gated by CE.
     - none
   * - F1
     - rst_n resets every flop asynchronously, so a tester that releases it near a clk rise could break recovery
     - margin
     - The constraints assume a release at least 40 ns after a rise (recovery then has about 159 ns of slack), and the README gives the rule
     - bist_flow
   * - F2
     - The flow's parser does not check that the SPEF annotates every driver (five drivers without load were unannotated)
     - margin
     - Not fixed. The timing step logs the annotation.
     - bist_flow

Faults found in the second build
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At 0.75 V, 0 C under mismatch the predecoder's lines still moved at WLEN and a second word was selected
     - blocks
     - Predecoder in 1 um fingers, PMOS at L 0.15
     - row_select, 200 samples at ss, sf and fs
   * - D2
     - A read of 1 after a low bitline left SO high at the cold corners
     - blocks
     - SO reset NMOS from a local inverter of PRE_N
     - read_recovery, 200 samples at ss, sf and fs
   * - D3
     - Under mismatch at 0.75 V, 0 C, ctrl's 0.42 um NMOS stopped ACT and left Q at its old value
     - blocks
     - NMOS 1 um or wider, output latch written on both sides
     - ctrl_mismatch at ss, sf and fs
   * - D4
     - At 0.75 V, 0 C WP was a runt on the 16 local buffers and re-armed late, so the kick never fired
     - blocks
     - 16 um WP driver, 4 um buffer inputs, re-arm from WLEN
     - assist_macro, write_trimmed
   * - D5
     - A 40 ns CE setup, as documented, fails at ss and sf; read_access_065 passed on a column the macro does not match
     - costs margin
     - CE setup 100 ns; stretch row pending
     - ctrl_timing, model pin test
   * - D6
     - CI ran past 120 minutes: whole-macro operating points took up to about 460 s of gmin stepping
     - blocks
     - q and ctrl held at power-up, four whole-macro slots, -j 8
     - CI time in the README
