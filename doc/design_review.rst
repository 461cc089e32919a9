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
     - The model adds the wordline slope and the sense stage, each from block simulations
     - model_access (the model is not built yet and is listed as pending)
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
     - Zero hold and 40 ns setup at the pins, met by the input registers at every corner. The model that would also check them is not built yet.
     - pin_hold, and macro_corners, whose inputs change exactly at the CLK rise and settle 40 ns before the next
   * - S5
     - The supply-current row depended on the data, and writing ones costs the most
     - blocks
     - The power testbench writes 0xFFFF, 0x0000 and a checkerboard at AS 3 and reports the largest average. The row is not met (66.1 uA writing 0xFFFF) and is listed as pending.
     - active_current
