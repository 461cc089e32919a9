# Design failures

Each entry gives what failed, where it was seen, its cause and the fix. Figures are from the
schematic unless an entry says otherwise.

## Write-1 did not resolve at ss with a 0.3 V boost

- Seen in cell_write1 at ss, 0.75 V, 0 C, with WL at VDD + 0.3 V and WWLB at -0.3 V for 50 ns. Q stopped at 0.45 V and QB at 0.2 V, and 100 ns after WL fell Q was still only 0.49 V.
- Cause: the pass gate is a source follower, so Q cannot rise above about WL - 0.6 V at ss, cold. At Q = 0.45 V both inverters sit near threshold, PUR and PDR1 balance with QB at 0.2 V, and NF (gate QB) no longer holds X below ground, so the assist fades just when it is needed.
- Attempt 1: PUL1 and PUL2 at 1.68 um (two fingers). Q after 100 ns went from 0.49 to 0.55 V, still unresolved.
- Attempt 2: PUR at 0.55 um as well. Q reached 0.56 V, still unresolved, and write-0 at sf slowed (QB 0.20 V at 40 ns against 0.49 V).
- Fix: the boost was raised to 0.4 V at 0.75 V (WL 1.15 V). With the first cell sizes Q then reaches 0.69 V with QB at 1 mV at ss, and every other cold corner writes cleanly. The bit cell keeps its first sizes.

## The write boost came late and leaked at the slow corners

- Seen in rowdec_boost. At sf the plate edge came 60 ns after WBOOST, the boost was 0.17 V, and after the write the rail stayed 40 to 170 mV below VDD at ss and sf when the next access began.
- Cause: every edge of the switch and kick chain was a minimum PMOS at the weak-PMOS corners, the switch gate inverter was a 0.42 um NMOS fighting its PMOS, and a slow plate fall at the end of the access pulled the rail down again after the switch had closed.
- Fix: strong inverter for BN, 8 um switch gate PMOS, 2 um pull-down, a 20 um rail switch, a 4/12/40 um kick chain and a 14 x 14 um MIM. The boost is now 0.37 to 0.45 V at the cold corners, and the rail is within 5 mV of VDD 95 ns after WBOOST falls.
- The unselected wordline drivers then saw a gate drive equal to the boost, so at tt, fs and ff the boost leaked away during the access (at ff, 70 C it was gone after 80 ns), and the write-1 at fs still failed in the column testbench.
- Second fix: the decoder was split into a predecoder and four groups of four wordlines, each group with its own rail, switch, kick and 14 x 14 um MIM, and only the addressed group is kicked. The select gates of a group sit on its rail too, so a deselected driver of the boosted group has no gate drive. The boost is now 0.50 to 0.55 V at the cold corners and holds within 0.1 V over the access at tt and fs, and the column writes at every corner at the default codes.

## Read at ss was too slow for the access phase

- Seen in read_access at ss, 0.75 V, 0 C: WLEN to WL took 26 ns and WLEN to SO 74 ns, which left no room for the clock path and the register setup in the 100 ns phase.
- Cause: a 5 um wordline PMOS driven through a minimum NAND3 stack, and a 3 um sense PMOS with little overdrive.
- Fix: 10 um wordline PMOS, 2.5 um NAND3 stack and a 6 um sense PMOS. WLEN to WL is now 18 ns and WLEN to SO 61 ns at ss.

## The first delay line lost its code at ss and fs

- Seen in dline_range at ss and fs, 0.75 V, 0 C: every code gave 55 to 65 ns, because WLEN ended each pulse before the ramp did.
- Cause: the ramp on node T was detected by a CMOS inverter, which cannot trip above VDD - |Vtp| (about 0.2 V there), so the detection waited for the flat tail of the ramp. Floating bottom plates of the deselected code capacitors were also dragged below ground.
- Before that, current-starved inverter chains stretched 2.5 to 3.3 times from tt to the slow corners, because every stage pair has a PMOS rising edge.
- Fix: T now drives an NMOS against a PMOS load mirrored from the bias, so the detector trips near the bias voltage and the ramp part of the width tracks the bias current. Deselected plates are charged to VDD between pulses. A MIM kicks the bias node when CE rises, because the resistor alone took more than 200 ns to charge the mirror gates. Code 7 is now 48 to 54 ns at the slow corners and 36 ns at tt.
- Still marginal: WSTART to WP takes 12 ns at ss, the standby leakage of the block is 50 nA at ff, and the first pulse after wake-up is within 5% at every corner only because two settling errors partly cancel (worst -4.4% at sf).

## The write-1 sequence was too slow at the cold corners

- Seen in wdrv_write at ss, sf and fs, 0.75 V, 0 C, WP of 40 ns: the WWLB kick fired late or never (-9 mV at ss, -1 mV at fs), so the write-1 failed.
- Cause: the ground phase is NMOS-limited (eight times slower at fs than at tt) and the plate and pull-up edges are PMOS-limited (fourteen times slower at sf), with a fixed delay stage between them.
- Attempt 1: NAND gates in place of NOR gates, the ground switch driven from WP through one NAND3, stronger first stages. The kick still missed a 40 ns pulse.
- Attempt 2: a 32 um ground switch, a WWLB-low detector that fires the plates in place of the fixed delay, PMOS that hold the selected plates at VDD while WWLB falls. The kick reaches 80% of its depth 6 ns after WP at tt and 22 to 38 ns at the cold corners, and WWLB returns to VDD 50 to 118 ns after WP at fs, sf and ss.
- With an ideal WWLB the cell at ss needs about -300 mV at 0.75 V and 0.4 V of boost. The write-1 at the cold corners was then closed on the cell side, by the 0.5 V boost of the grouped decoder, and the column now writes at every corner at the default codes.
- In the whole macro the write-1 then failed at ss, sf and fs. WP carried about 600 fF of write-driver gates, so the delay line's pulse came after WLEN had fallen at ss, and the ground phase, started by WP, could not finish before the kick at fs.
- Attempt 3, which stands: each write driver buffers WP for its own gates, WWLB is grounded from WLEN rise (the pull-up is off for the whole access phase of a write-1 and returns when WLEN falls), and the kick fires on WP once a replica of the ground phase, three times slower than WWLB, has tripped. The ground switch turns off two stages before the plates fall, because otherwise part of the kick drained through it and the code-3 depth fell to -200 mV. The depths at tt, 0.8 V with all ones are now -128, -186, -243 and -301 mV, the floor is -325 mV at worst, and the column writes at every corner at the default codes.
- Still open: the depth with the other cells storing 0 is about 20% shallower than with all ones, because each cell storing 0 adds about 7 fF to WWLB through NF.

## The control block was slow at ss, sf and fs

- Seen in ctrl_timing: CLK fall to WLEN took 32 to 42 ns at the cold corners against about 15 ns, and WBOOST, timed from a replica of the wordline rise, came after the end of the access phase at ss and sf.
- Cause: four PMOS-limited edges in the path from CLK to WLEN, each of which needs nearly a full swing at sf.
- Fix: PRE_N is driven by one NMOS-driven stage from CLK and falls only once WLEN is low and the output register has taken SO. WLEN's gate falls once both a replica of the PRE_N driver and PRE_N itself are high, and WLEN is pulled down straight from CLK at the rise. WBOOST now rises with WLEN, because the grouped boost can lift a wordline while it rises, and WSTART follows a replica of the select gate and wordline driver. CLK fall to WLEN is now 3.8 ns at tt and 10.7 to 17.6 ns at the cold corners.
- Still open: CLK fall to WLEN is 17.6 ns at ss and 15.5 ns at sf against a 15 ns budget (two PMOS rising edges in a row), WSTART comes 36.8 ns after WLEN at ss, and ctrl alone draws 3.5 uA at ff, 70 C in standby with CLK running, part clock switching and part leakage of its wide PRE_N and WLEN drivers.

## Standby and active current are far above their limits

- Seen in standby (ff, 0.85 V, 70 C) and power (tt, 0.8 V, 27 C). Both rows stay unmet and listed. No reduction has been attempted yet, so none of the three attempts is used.
- Standby was 7.5 uA against 2 uA, and 9.2 uA in the last CI run. A block breakdown at ff, 70 C gives 46 nA per column, 245 nA per write driver, 0.89 uA for the decoder and 50 nA for the delay line, the rest being ctrl. The write drivers' wide ground switches and plate drivers (up to 32 um) leak with VDD across them.
- Average current was 49.6 uA writing 0xFFFF, 31.9 uA with a checkerboard and 15.0 uA with 0x0000, against 10 uA, with the second write driver. With the third write driver and the delayed output clock the last CI run gave 66.1, 43.6 and 20.6 uA. Sixteen WWLB kicks of about 350 fF each cost about 20 uA at one write every 400 ns, and the wide devices of the write drivers and ctrl that toggle every cycle cost most of the rest.

## Mismatch read too slow at fs, and a trimmed write-1 failed at fs, 70 C

- Seen in the first whole CI run. read_mismatch (200 samples at ss and fs, 0 C, wordline 50% to SO 50%) reached 65.9 ns at fs against 55 ns, with 5 of 400 samples outside. write_trimmed failed in 3 of 2000 samples, all at fs, 70 C, where the trim had picked PW 1 and AS 1.
- Cause: at fs the 1.2 um pass gate works near threshold, so a few millivolts of mismatch change its current by tens of percent (sigma 4.6 ns on a 37 ns read), and the same weak pass gate lifts Q slowly in a short write-1.
- Fix: PG at 1.8 um. The slowest of 400 reads is now 49.1 ns, and write_trimmed passes all 2000 samples. Read SNM, mean minus 4 sigma, stays far above 30 mV (sf is the worst corner, about 175 mV mean).

## Whole-macro writes and reads failed at ss and sf after the blocks passed alone

- Seen in macro_corners. At sf every write-1 failed, and at ss every read of a 0 returned 1.
- Cause at sf: WEQ reaches two select gates in each of the 16 write drivers, about 200 fF, and its 6 um driver left it at 0.58 V in the access phase, so the bitline drivers never turned on. The block testbench had budgeted 50 fF.
- Cause at ss: the read ends only about 15 ns before CLK rise (CLK fall to WLEN 19 ns, WLEN to wordline 20 ns, wordline to SO 45 ns), and the output register needs about 20 ns from SO through its pass gates.
- Fix: a 24 um WEQ driver, the control testbench loaded with the real WLEN (300 fF) and WEQ (210 fF), and an output register on its own clock, delayed by four inverters, with PRE_N waiting for that clock so that SO holds until it is taken. macro_corners now reads and writes with 0 errors at every corner.

## The write driver without grounded MIM stalled at sf and fs

- Seen in wdrv_write and write_trimmed at 0.75 V, 0 C, while the write driver was rebuilt without the grounded MIM and with far smaller devices (schematic).
- A NOR decode with 1 um series PMOS took about 80 ns to rise at sf, so WWLB never left VDD. A PMOS at sf carries about 0.35 uA/um in 1 um fingers and far less when narrow. Fix: a NAND decode, and every critical PMOS edge on single 1 um fingers.
- A 0.42 um NMOS on WEN took about 30 ns to fall at fs, WP arrived first and the kick fired from VDD (WWLB only reached 0.48 V). Fix: 1 um fingers, and a detector on WWLB that holds the ground switch on into WP until WWLB is near ground, so that a late ground phase delays the kick instead of losing it.
- The plates rose again at the end of WP while the ground switch held WWLB, which charged the coupling units a second time. Holding the plates low until WEN falls brought a write-1 on the column storing 1s from 259 to about 195 fC at tt, 0.8 V.
- write_trimmed failed 1 of 20 samples at sf, 0 C (a write-1 left Q at 0.28 V), because BL drooped while WWLB was grounded after WL rose. Fix: the BL pull-up at 2.5 um. It also failed 1 of 20 at fs, 0 C (a write-0), because WWLA rose about 25 ns late through 0.42 to 0.6 um NMOS. Fix: 0.8 um. Both corners then passed 200 of 200.
- Two attempts fell short and were reverted. A split ground switch with a NOR gate drive still rose at about 20 mV/ns at sf, and the nominal write-1 there failed. Delaying the plate rise to the fall of WEN raised the write-1 charge from 154 to 159 fC.
- Coupling units of 1.4 um put the floor at -341.3 mV at ss, 70 C, past the -340 mV design target. Units of 1.37 um give -334.5 mV.
- Still open: at ss and sf, 0 C the kick path has five PMOS rising edges and WWLB does not go below ground within WP. Those writes pass on the ground phase and the 0.45 V boost alone.

## The first extraction of the column read far slower than its schematic

- Seen in read_access at ss, 0.75 V, 0 C: 58.3 ns on the extracted column against 37.3 ns on the schematic.
- Causes: the wordline wire was 2.4 fF per column, about 38 fF per row against the 14 fF estimate (6.6 ns). The pass gate's bitline contact sat on the 0.46 um track grid, which left a 0.53 um junction on the bitline in every cell (6.5 ns). The precharge and sense PMOS were drawn as one 6 um finger, and the kit's models bin by finger width, so that alone slowed the column's read at ss by 5.0 ns (27.6 to 32.7 ns on the schematic).
- Fix: the bitline contact row 0.22 um from the gate with two contacts per cell, the precharge and sense PMOS in six 1 um fingers, and a 0.33 um wordline on met3. read_access is now 45.3 ns at ss on the extraction.
- WWLB first carried 27.5 fF of wire, from a 7 um met1 run per cell between the PDL2 gate contact and the NF rail. A second WWLB rail, joined at the top, brought it to 19.4 fF (the estimate was 10 fF).
- Inner nodes of the column are flat once it is extracted (xcol.x0.q becomes xcol.x0_q), and signoff renames them only for instances written in the deck itself. The whole-macro testbenches and the column write script now name them as in the extraction.

## The MOS-only delay line lost its short codes at fs

- Seen in dline_range at 0.75 V, 0 C (schematic). The first MOS-only detector, a PMOS load against an NMOS detector, gave no pulse at codes 0 to 3 at fs and 51 to 62 ns at sf, because the ratio of PMOS to NMOS current differs about 150 times between fs and sf.
- Fix: the ramp is now a 0.42/1 um NMOS with its gate at VDD, discharging the code capacitors (1.4, 2.8 and 5.6 um2 units), and the detector is a 13 um NMOS against a 1.6 um PMOS load. There is no bias branch left, so nothing has to settle or start up when WEQ rises. Code 7 is 46.4 ns at ss, 42.8 ns at sf and 25.2 ns at fs, and codes 0 to 7 span 6.3 to 9.9 ns at tt.
- Still open: the delay line takes 190 fC per write at code 7 and tt (detector crowbar, the ramp node's full swing and the 47 fF of WP) against 100 fC.
- This delay line replaced the resistor-biased one in the macro, with its CE on the write state WEQ. In dline_range at 0.75 V, 0 C codes 0 to 7 span 35.8 to 46.4 ns at ss, 38.6 to 42.8 ns at sf, 14.7 to 25.2 ns at fs and 15.5 to 21.4 ns at tt, and startup is within 0.45 % at every corner. In the power run it takes 0.28 pC per pair (0.41 pC before).

## ctrl kept most of its charge and missed CLK fall to WLEN

- Seen in ctrl_timing (schematic). With WEN added, PRE_N resting high, a latch clock gate on the registered CE and the input registers on a switched supply, ctrl still takes 3.47 pC per write-and-read pair at tt, 0.8 V against 0.45 pC, draws 0.59 uA in standby at ff, 0.85 V, 70 C against 0.25 uA, and CLK fall to WLEN is 21.8 ns at ss and 23.1 ns at sf against 15 ns (17.6 and 15.5 ns before).
- Cause of the charge: about 1.2 pF switches every cycle. The register and output clocks with the first build's flop sizes are about 550 fF, the CKX and GCK stages of the 96 um PRE_N driver about 250 fF, PRE_N about 150 fF, WG and WLEN about 200 fF, and the input delays add about 0.2 pC when the inputs toggle.
- Cause of the WLEN delay: three PMOS edges in the path (CKX, PRE_N and its replica RDY, WLEN), and WLEN's driver now sits behind its header. At sf the stages take 3.3, 3.7, 2.5, 5.3 and 7.7 ns.
- Attempt 1 on the WLEN delay: the WG stack and the WLEN driver widened to 64 and 192 um. CLK fall to WLEN stayed at 22.1 ns at ss and 23.2 ns at sf, so the sizes were reverted.
- Attempt on the charge: minimum flops (0.42 to 1 um) with L 0.18 PMOS. Setup failed at ss and sf, because the delay stages took 10 to 15 ns and the gated clock opened the masters 70 ns after CLK fall. The first build's flops and input delays were kept, on the switched supply, with the register clock NOR driven by 48 um PMOS.
- A pfet with w=4, nf=4 carries 7.8 uA at ss, about five times the current per micrometre of other layouts of the same width in the kit's models, and the first build's 4 um flop inverters relied on it. Used on the master inverter it set a 0.7 V trip point at sf, so rising data was lost. That inverter is now 2 um in two fingers.
- The clock-gate latch passed plain ngspice but failed setup in the hsa compatibility mode that signoff uses, because its node was coupled through the CLK pass gate. The enable is now buffered.
- The switched register supply falls to 0.07 V in standby, so an L 0.15 header leaked 275 nA at ff. At L 0.17 and 384 um ctrl's standby fell from 0.79 to 0.59 uA. L 0.18 broke setup at sf.

## The decoder's standby could not be cut inside the decoder

- Seen in rowdec_boost at ff, 0.85 V, 70 C: 0.89 uA against 0.15 uA, from the 16 wordline-driver PMOS (10 um each) and the four 32 um kick PMOS, which rest off with VDD across them. The decoder also takes 0.477 pC per pair at tt against 0.45 pC.
- Attempt 1: one WLEN gate per group of four wordlines, to cut the WLEN load from about 80 to 20 fF. At sf a wordline stayed at 0.7 V through the precharge after a write, and WLEN to wordline at ss went from 15 to 23 ns. Reverted.
- Attempt 2: the group rail floated as a standby header. Reads waited for the rail (WLEN to wordline at tt went from 3 to 13 ns, and the cold reads failed), and standby only fell from 0.89 to 0.71 uA. Reverted.

## The reworked periphery failed the whole macro at ss and sf

- The write driver without grounded MIM, the control block with a gated clock and switched register supply, and the MOS-only delay line described above were built as the first attempt on both current rows, with each block's charge and standby from its own supply source (schematic, extracted column):

  | block | charge per write-and-read pair, tt, 0.8 V | standby, ff, 0.85 V, 70 C |
  |---|---|---|
  | wdrv x16 | 16 x 149.5 fC writing 1, 16 x 39.9 fC writing 0 | 16 x 14.8 nA |
  | ctrl | 3.47 pC | 0.59 uA |
  | rowdec | 0.48 pC | 0.89 uA |
  | dline | 0.19 pC | 35 nA |

- Seen in macro_corners on a clean clone (commit f17812c): 36 bit errors at ss and 40 at sf, 0 at tt, ff and fs. The block testbenches had all passed at those corners.
- Causes, from the waveforms of the macro at ss and sf: PRE_N fell only about 90 ns after the CLK rise and reached 0.36 V, so the bitlines were never precharged. It waits for the delayed output clock, falls through a stack of three 8 um NMOS, and GCK's pull-up was 16 um at L 0.16. WEN rose in 60 to 70 ns through a 6 um PMOS behind the WLEN header, so the bitline drivers came up after the wordline and the selected cell pulled the bitline down. The write driver's kick followed five gate stages after its WWLB-low detector, about 10 ns each at ss, and came after the wordline had fallen.
- Fixes tried: GCK's pull-up at 32 um and L 0.15, the PRE_N stack at 24 um, and WEN on a 24 um driver. The bitlines then precharged fully and WEN rose in 15 ns at ss, but the write-1 still left Q near 0.5 V and the macro still failed 32 bits at ss. A 1 um WWLB-low detector and wider kick stages moved the kick at ss from 225 to 187 ns in wdrv_write, still after a 36 ns pulse, and raised the driver's standby to 23 nA at ff, 70 C.
- The reworked blocks are not in this build. They stay in the history at commit f17812c for the second attempt, and both current rows stay unmet and listed with one attempt recorded each.

## The whole macro failed at ss with the extracted column

- Seen in macro_corners at ss, 0.75 V, 0 C with the column's layout key in the macro configuration: 16 bit errors with the first build's periphery, and 16 with the MOS-only delay line. A whole word written with 0x0000 read back as all ones. The schematic column passed the same testbench, and sf and fs passed with the extracted column.
- Cause, from the macro's waveforms: the read of that word was the first read of a 0, and SO rose 5.6 ns before the CLK rise, while the output register needed about 20 ns from SO. CLK fall to WLEN took 18.4 ns, WLEN to wordline 24.3 ns, wordline to the bitline's 50 % 30.8 ns and bitline to SO 20.9 ns. The top-level wire estimates also still loaded the bitline, both write wordlines and every wordline on top of the extraction, which carries the same wire, and the bitline and wordline thereby carried about 10 and 14 fF twice.
- Fix: the column's nets left spice/wires.spice, and ctrl was reworked (next entries) for a CLK fall to WLEN of 12.9 ns at ss and an output latch that is open in a window after the CLK rise, so SO may still change up to 17 ns after that rise in ctrl_timing. In the whole macro at ss SO now rises 18 ns before the CLK rise, and macro_corners reads 0 of 80 bits wrong at every corner with the extracted column (CI run ci-4761289 in the README).
- Still open: CLK fall to the wordline's 50 % takes 35 ns at ss against the 25 ns that the access phase allots to it, and wordline to SO takes about 47 ns in the macro against 45.3 ns in read_access, where the wordline rises faster.

## The second control block

- Built on the first build's ctrl, to close CLK fall to WLEN (17.6 ns at ss against 15 ns) and to take SO later. PRE_N's 216 um pull-up is driven straight from the CLK pin, and PRE_N rests high in standby. The WLEN driver's gate falls through an NMOS stack that a precharged node (CKA) holds ready, so that CLK fall to WLEN has two PMOS edges. The WLEN and WEQ pull-ups sit behind a 512 um header that is off while ACT is low, the A, D, WE and ACT registers run on a clock gated by a latch on CEQ or ACT, and the output flops became 16 latches open in a short window after the CLK rise that ends a read.
- In ctrl_timing (schematic, 0.75 V, 0 C): CLK fall to WLEN 12.85 ns at ss and 12.38 ns at sf, SO taken correctly up to 17 ns after the CLK rise at ss and sf (the first build needed SO 5 ns before the rise with ideal SO edges), standby 1.22 uA at ff, 0.85 V, 70 C with CLK running (4.10 uA before), and 4.01 pC per write-and-read pair at tt, 0.8 V (4.07 pC before). ctrl has 853 MOS (982 before).
- Bring-up faults, each mended: the enable latch could not flip its 20 um of gates in one low phase at ss and sf (buffered outputs); a 6 um NAND stack on the gated clock closed the master after the input delay at ff and gave 42 hold errors (16 um); 0.42 um NMOS in the latch did not flip at fs, so PRE_N kept falling in standby (1 um); a 0.84 um PMOS stack in the latch opened the clock gate 50 ns late at sf and WEQ came 96 ns after the rise (1.5 um); a 4 um window gate never opened at fs (16 um); a 3 um PMOS on OPENB left PRE_N low through a read cycle at sf (16 um); the end of the window chain never reset at ss (a stronger last stage).
- Attempts on the charge that fell short and were reverted: dropping the WLEN pull-down from the CLK pin cut the pair charge from 4.12 to 3.68 pC, but WLEN then fell 35 ns after the rise at sf and CLK fall to WLEN grew to 21 ns. L 0.17 on every input-delay PMOS gave 10 setup errors at ss and 20 at sf. Input-delay PMOS of 1.5 um in place of 3 um gave 20 setup errors at sf for 3.63 against 3.53 pC.
- Still open: the pair charge is set by the loads (WLEN 300 fF, PRE_N 150 fF and WEQ 210 fF cost 0.89 pC per pair alone) and by the fast wide drivers, so 0.45 pC is out of reach with the first build's write driver. The standby is leakage of the input delays (0.31 uA), the registers (0.29), the output latches (0.24) and the clocks (0.17). The CLK pin now takes 215 to 327 fC per rise against about 100 fC, about 1.4 uA at tt from the SoC's clock driver, which the power testbench does not count.

## The decoder's second attempt

- The wordline pull-up and the kick PMOS are drawn in 0.43 um fingers (12.04 and 31.82 um), which leak 1.0 nA/um against 2.6 for 1 um fingers and carry 72 % as much at sf. The select PMOS XPL and XPH are at L 0.2, the small PMOS that rest off at L 0.18, and a new NMOS per wordline, gated by NAND(WLEN, H) once per group, pulls a released wordline down.
- In rowdec_boost (schematic): standby 0.355 uA at ff, 0.85 V, 70 C (0.895 before) against 0.15 uA, 0.52 pC per pair at tt (0.52 before) against 0.45 pC, boost 532, 483 and 500 mV at ss, sf and fs, 0 C, and WLEN to wordline 19.6 ns at ss (20.1 before). 268 MOS (236 before).
- A read wordline had stayed high after WLEN fell, for 95 ns at ss, 116 ns at sf and 65 ns at fs, because the driver gate rose through a 1 um PMOS and the 1 um pull-down was weak at fs. The new pull-down releases it in 25.7, 23.9 and 16.4 ns (row wordline_release).
- The selected driver's select PMOS conducted from the boosted rail, because their gates sit at VDD, which cost about 0.04 pC per write and 45 mV of boost at tt and fs. Fix: XPL and XPH at L 0.2. XPE at L 0.18 slowed the release at ss to 31.8 ns, and XPE gated from a rail-level copy of ENB raised the charge from 0.548 to 0.593 pC, so both were reverted.
- The boost had depended on the testbench's 15 ns WBOOST delay. With WBOOST 3 ns after WLEN, as ctrl drives it, the first build gave 428 mV at sf and 432 at fs, because the rail switch opened while the wordline was still rising. Fix: a weak 1 um switch-gate pull-up at L 0.18 and a 13.5 um MIM (451 to 500 mV).
- Attempts that fell short and were reverted: every PMOS that rests off at L 0.18 gave 0.151 uA, but WLEN to wordline 26.2 ns at ss and 27.9 at sf, 417 mV of boost at sf and 0.61 pC. An NMOS bootstrapped kick with an 8 um PMOS finisher gave 0.29 uA and 0.495 pC, but 436 mV and a 68 ns kick at sf. Opening the rail switch from K2 gave 31 mV more boost at sf for 0.643 pC.
- Still open: 16 wordline pull-ups (205 nA) and four kick PMOS (135 nA) rest off with VDD across them. At L 0.18 they would need three times the gate area for the same drive.

## The write driver without grounded MIM, second attempt

- Three reworks of the write driver without grounded MIM were built on a testbench (wdrv_write) at the macro's ss timing, with WP from real delay lines, and all failed at ss and sf. None is in the design.
- Ground from WLEN and the kick straight from WP: at fs the minimum WE and WLEN gate raised the enable 17 ns after WLEN and the ground gate about 25 ns after it, so the kick fired while the ground switch was still on and WWLB rose to +223 mV at AS 3. At tt the column storing 0 got only -48 mV, for 188 fC per write-1.
- The kick held back by a WWLB-low inverter (0.42/0.2 um PMOS): at sf the detector never tripped (no kick, 6 failed writes), and at fs the kick came 31 ns after WP against 15.8 ns for half of WP. A CMOS trip point cannot sit near 0 V at both sf and fs, because the ratio of PMOS to NMOS current differs about 200 times between them.
- An interlocked sequence (pull-up off first, ground gate through NAND3 of the enable, the pull-up state and the kick, a dynamic kick gate that fires only once the ground switch is on): the order was right and the kick was never lost, with -145 mV on the column storing 0 and -300 mV on the column storing 1 at tt, AS 3, for 248 fC per write-1, 48 fC per write-0, 43 nA standby and 54 MOS. At ss WLEN to the ground gate took about 40 ns and WWLB reached only -0.4 mV at ss and -2.9 mV at sf. Feeding the ground-gate driver from the pull-up gate node cost the stacked PMOS its overdrive, and the ground gate took 55 ns to reach 0.69 V at ss.
- Cause: every rising edge at sf is a PMOS at about 0.35 uA/um, and 19 nA of standby allows only about 8 um of resting-off PMOS at L 0.15. Each such edge takes 8 to 25 ns on 10 to 20 fF, and the interlocks add four to six stages.
- Seen on the way: at the macro's own timing the first build's driver kicks at sf only at AS 3, so at the trimmed AS 1 its write-1 at ss and sf relies on the ground phase and the boost alone (WWLB reaches 0 to -25 mV at ss and 0 to -36 mV at sf in write_trimmed). write_trimmed, half_select and write_default still pass at those timings, with 20 samples.

## The write driver's third attempt

- This attempt kept the first build's topology and timing and moved the PMOS that rest off (about 90 um at L 0.15 per driver) onto a write rail behind a header at L 0.2, on only while WEQ is high, one header for the 16 drivers. Standby fell to 3.2 nA per driver at ff, 0.85 V, 70 C, with the rail resting at 0.654 V.
- With a 1024 um header the rail drooped 47 mV at tt and the PW 0 kick moved from 6.4 to 7.5 ns, past half of WP. At sf every write right after a wake failed, because the rail was still at 0.67 V 100 ns after WEQ rose. With 4096 um the kick was lost at ss at PW 1, and at sf at AS 3 even with the rail only 9 to 18 mV low, and the header's gate cost 5.9 pC at every rise of WEQ.
- Cause: the PMOS that leak are the rising edges of the write-1 sequence, which sit near threshold at sf (a PMOS at L 0.15 carries 380 nA/um there and 39 nA/um at L 0.2), so a loss of 10 mV on their rail slows them by about a quarter. The header was reverted (history, commit bb1f04b).
- The write-1 charge was found to be 240 fC at WLEN rise (the 48 um ground switch turns on while the 32 um WWLB pull-up is still on), 147 fC in the kick, 275 fC at the end of WP (the plates recharge the coupling units while WWLB is grounded) and 641 fC after WLEN falls (the ground gate is still high 8 ns later, so the ground switch fights the pull-up in the restore), all at tt, 0.8 V.
- Kept: the plate pull-up stacks halved (8 and 16 um), which cut the write-1 from 1312.5 to 1275.9 fC per driver at tt and the standby at AS 1 from 258 to 234 nA per driver, with the kick at ss slightly earlier (85.7 against 89.5 ns after WP in wdrv_write).
- Fell short and reverted: a 16 um WWLB pull-up with an 8 um ground-gate pull-down (1131.6 fC, but WWLB returned in 149 ns at sf against 117 ns), 24 um with 8 um (1197.1 fC, 123.9 ns), and the 8 um pull-down with the halved plates, which lost the kick at ss at PW 1.

## Active and standby current, three attempts

Both rows stay unmet and listed in signoff/pending. Each attempt, its per-block figures from each block's own supply source, and why it fell short:

| attempt | what changed | charge per pair writing 0xFFFF, tt, 0.8 V | standby, ff, 0.85 V, 70 C | why it fell short |
|---|---|---|---|---|
| 1 (commit f17812c) | write driver without grounded MIM, ctrl with a write-only enable, gated clock and switched register supply, MOS-only delay line | block testbenches: wdrv 16 x 149.5 fC, ctrl 3.47 pC, rowdec 0.48 pC, dline 0.19 pC (about 7 pC, 18 uA) | block testbenches: wdrv 16 x 14.8 nA, ctrl 0.59 uA, rowdec 0.89 uA, dline 35 nA (about 2.5 uA) | the whole macro failed 36 bits at ss and 40 at sf (no precharge, late WEN, kick after the wordline), so it never reached the power runs |
| 2 (commit 7241e2d) | second ctrl, the decoder's second attempt, MOS-only delay line, first build's write driver; three write drivers without grounded MIM built and dropped | power run: wdrv 21.15, ctrl 4.37, rowdec 0.53, dline 0.28, column 0.00 pC, 26.32 pC in all (65.8 uA) | standby run: wdrv 3.48, ctrl 1.05, column 0.78, rowdec 0.36, dline 0.04 uA, 5.70 uA in all | the write drivers without grounded MIM lost the kick at ss or sf, so the first build's driver stayed, and ctrl's wide fast drivers kept its charge |
| 3 (commit 4761289) | write-rail header on the write drivers' resting-off PMOS (dropped), plate pull-ups halved (kept) | CI run: wdrv 20.58, ctrl 4.37, rowdec 0.53, dline 0.28, column 0.00 pC, 25.76 pC in all (64.4 uA) | CI run: wdrv 3.48, ctrl 1.05, column 0.78, rowdec 0.36, dline 0.04 uA, 5.70 uA in all | a header large enough to keep the kick at sf costs 5.9 pC per write cycle and still lost it, so the write drivers keep 3.5 uA of off PMOS and 1.28 pC per write-1 |

- The attempt-2 figures are from `signoff sim` runs of power and standby on commit 7241e2d, the attempt-3 figures from CI run ci-4761289 (README).
- What is left to try: a write driver whose kick path has no PMOS rising edge at sf and no grounded MIM, and a ctrl sized for the smaller WLEN and WEQ loads that such a driver would present. 16 write-1s at the present 1.28 pC each are 20 pC per pair against the 4.0 pC that 10 uA allows, so the active row cannot close with the grounded-MIM driver.

## The self-test controller's first logic slip went uncaught

- The first planted slip, the final read element stopping one address short (M5 ending at word 14), gave bist_bench 0 failures. The only injected case that it touched (word 4 bit 9 falling forces a 1 into word 15 bit 3) is also found by M2 of the checkerboard pass, at the same address and bit.
- Fix: the planted slip is M3 decoded as ascending (tests/faults/bist_m3_ascending.patch), which bist_bench catches with one failure (force_up1_a13_v4). The short M5 was a trial edit and is not in the project.
- In the first bench the reset started low from its declaration, so the controller's asynchronous reset saw no edge and CE was unknown at the first rise (one protocol error). The bench now drives the reset from x to 0.
- In the first reset test start stayed unknown for 20 cycles after reset, and a later held-high start began no run, because the edge detector saw x and then 1. The test now lowers start for three cycles before it raises it.
- `checker` is a SystemVerilog keyword and read_slang refused it as a name. It is `checkered`.

## The first constraints of the controller's flow stopped synthesis

- The first SDC applied get_full_name to a list of ports, and synthesis stopped with STA-2204. The names are now collected port by port.

## The predecoder selected a second word under mismatch at the cold corners

- Seen in rowdec_select (schematic decoder, 200 samples, 0.75 V, 0 C): a wordline other than the addressed one rose above VDD/2 in an access phase in 112 samples at ss and 146 at fs, and the addressed wordline never reached VDD/2 in 20 at sf. In the whole macro such a second word takes the written data.
- Cause: the predecoder was drawn in 0.42 um NMOS and PMOS at L 0.18 in 0.5 um fingers, for leakage. On the nominal die the old line fell below 10 % of VDD 60 to 69 ns after the address at ss and fs, and the new line crossed VDD/2 up to 136 ns after it at sf, in a window of 80.5 ns to WLEN. Mismatch on those small, near-threshold devices did the rest. rowdec_boost and the macro benches ran the nominal die with few address changes, and the macro patterns rewrote each word with data that it already held.
- First attempt: 2 to 8 um at L 0.18. On the nominal die fs fell to 14 to 31 ns, but ss stayed at 55 to 59 ns and sf rose to 73 to 80 ns, and 3 of 20 samples failed at sf, because an 8 um XPY at L 0.18 loaded YB as much as the wider NAND PMOS gained.
- Second attempt: the inverter and NAND PMOS at L 0.15, 2 um. With XPY at 8 um, L 0.18 the old line fell within 54, 68 and 59 ns at ss, sf and fs in 50 samples, and with XPY at 4 um, L 0.15 within 49, 58 and 56 ns.
- Fix: every device of the predecoder 2 to 3 um in 1 um fingers, the PMOS at L 0.15, XPY at 3 um. In 50 samples the old line falls within 48, 56 and 55 ns of the address. The row passes 200 of 200 samples at ss, sf and fs, with every other wordline at most 4.5 mV, and the nominal die passes at the nine crossings. The decoder's standby in rowdec_boost at ff, 0.85 V, 70 C rose from 0.355 to 0.417 uA.
- The attempts above ran our own ngspice seeds 1 to 50, not signoff's samples. At fs most of the spread comes from the 1 um NMOS of the address flop's output stage, which the bench copies, pulling the heavier address input down.

## A read of 1 right after the bitline was low returned 0 at the cold corners

- Seen in read_recovery (extracted column with its write driver, 200 samples at 0.75 V, 0 C, PRE_N timed from ctrl_timing): SO was still above VDD/2 at the CLK rise that ends a read of 1 right after a write or a read of 0 in 95 of 200 samples at ss, 108 at sf and 39 at fs. The nominal die failed the read after a read at ss and sf. In the whole macro such a read returns 0.
- Cause: a write or read of 0 leaves BL low and SO high, and the keeper is then off. PRE_N falls only once the output window has shut, 61 to 66 ns after the CLK rise at ss and sf, so the precharge has about 35 ns. At ss and fs BL reaches VDD, but the 0.42 um sense NMOS, near threshold with its mismatch, does not pull SO below VDD/2 before the next rise. At sf the 6 um precharge leaves BL at 0.40 to 0.58 V. read_access, read_margin and column_read start from BL at VDD and SO at 0 by initial condition.
- First attempt: an NMOS reset of SO (XRS, 1 um) gated by a local inverter of PRE_N (1 um PMOS at L 0.15, 0.42 um NMOS). 0 of 200 samples failed at ss and fs, 10 of 200 at sf, where RST rose too late. A 0.5 um inverter PMOS failed 5 of 21 samples at sf. read_mismatch missed at 60.4 ns at fs and 56.5 ns at ss.
- Second attempt, in place of the reset: the sense NMOS at 1 or 2 um on the old column. At sf 133 and 95 of 200 samples still failed, because BL stays below the trip point, and read_mismatch rose to 55.1 and 56.2 ns at fs. With the first attempt's reset, a 9 um precharge passed 200 of 200 at sf, but failed 2 of 200 with PRE_N 3 ns later, and it adds bitline load to the read.
- Third attempt, kept: the inverter PMOS at 2 um and its NMOS at 1 um, since a 0.42 um NMOS left RST high into the read on one sample at ss. read_recovery passes 200 of 200 at ss, sf and fs, with SO at most 164 mV at the end of a read of 1 (fs). The column stays DRC and LVS clean, 676 um2 against 642.
- Still open: read_mismatch misses at 57.5 ns at fs (3 of 200 samples above 55 ns) and holds at 54.6 ns at ss. The reset adds 0.8 ns to the mean at both corners (43.2 to 44.0 ns at fs, 41.8 to 42.6 ns at ss, sigma unchanged at 4.2 and 3.8 ns), and its devices redraw the column's samples. With that sigma the largest of 200 samples lies about 2.7 sigma above the mean, so the old draws met the row at 54.6 ns with little to spare. A weaker keeper (L 0.8 to 2 um) or a weaker sense NMOS changed the fs read by less than 0.3 ns, and a narrower sense PMOS gained 1.3 ns at fs but lost 0.5 ns at ss.
- The attempts ran signoff's samples of read_recovery and read_margin with device sizes edited in the extracted netlist, so that each variant kept the same draws.

## ctrl stopped reads under mismatch at the cold corners

- Seen in ctrl_mismatch (ctrl with the top level's loads, 0.75 V, 0 C, a wake cycle, a read, a read, a write and a read in which every Q flips). On the previous ctrl 8 of 8 samples failed at fs and 7 of 8 at ss, and none of 8 at sf. Most Q kept their old value, and in some samples ACT, the write state or the registers came a cycle late. The nominal die passed at tt, ss, sf and fs.
- Cause: most of ctrl's gates had 0.42 um NMOS. At fs, 0 C such an NMOS draws about 15 pA at half the supply against 256 pA for a 1 um one (model vth 0.89 against 0.83 V), and its mismatch is larger. ACT's NAND, the read flag and the window's reset stages switched on those currents. The output latch was written on X alone through a window of about 12 ns at fs, and its inverter's 0.42 um NMOS could not turn XB within it. ctrl_timing and the whole-macro testbenches ran the nominal die only.
- First attempt: every 0.42 um NMOS at 1 um. 6 of 6 samples passed at fs, but one output bit took 79 ns of the 100 ns phase. The latch inverter's PMOS at 2 um made it worse (2 of 8 failed at fs), because X then carried more gate.
- Second attempt: both sides of the output latch written through the window, X from SOB and XB from a second inverter. 23 of 24 samples passed with every Q within 53 ns, but PRE_N fell 72 ns after the rise that ends a read at ss on the nominal die (64.7 ns before), because OPENB carried twice the pass PMOS. In the sample that failed at ss PRE_N fell 88 ns after the rise, and WLEN then rose 20 ns after the CLK fall.
- Third attempt, kept: the pass PMOS at 1 um, the OPENB pull-up on SHUT at 32 um, OPENB at the top of the PRE_N stack, and the window chain's PMOS in 1 um fingers. On the nominal die PRE_N falls 61.1, 57.2 and 40.9 ns after the rise that ends a read at ss, sf and fs (64.7, 65.6 and 41.0 ns before). In 200 samples at fs, 6 kept one Q on its old side: X shares its charge with SOB as the window opens, and the 1 um input NMOS could not pull both down in time. With that NMOS at 2 um the six pass, with every Q within 40 ns.
- With 200 samples a corner the row passes at fs, ss and sf. The latest Q comes 48.5 ns after the rise at fs, 54.8 ns at ss and 71.6 ns at sf. The latest PRE_N fall after a read is 58.0, 75.5 and 68.5 ns, and 11 samples at ss and 2 at sf fall later than the 66 ns at which read_recovery runs the column. That bench therefore does not cover the slowest ctrl samples.
- A first version of the testbench gave the wake cycle a 50 ns low phase. At sf CKB then rose too late for the CE register and every sample failed on the bench, not on ctrl. The wake cycle now has the 100 ns phase of the pins' timing.
- Mismatch samples at fs needed source stepping for their operating point, about 100 s each. Initial conditions on every stored node and on VDDW, which floats while ACT is low, bring it to 33 iterations with the same figures.

## Below 0.75 V the cold corners neither read nor write within the cycle

- The datasheet sweeps (`make datasheet`) found no write that passes at ss, sf and fs, 0 C at 0.70 V (0 of 32 codes at each corner, against 32 of 32 at 0.75 V), and no read within the testbench's window at 0.65 V, 0 C at ss, sf and fs.
- Cause: at 0.70 V, ss, 0 C the wordline reaches half the supply 50 ns after WLEN, and WP reaches only 0.47 V by the end of the write phase, so WLEN cuts the write pulse before it starts. At 0.65 V, fs, 0 C the wordline rises only to 0.12 V in the phase.
- Not mended: the specification's supply range starts at 0.75 V, where every code writes at those corners. The datasheet gives the limit.
- With the delay line that drives the 16 local WP buffers (commit b4a9d4d), the write shmoo still finds no passing code at 0.70 V at ss, sf or fs; the cause there was not traced again.

## The first model read too fast at ss and sf

- The first model was 12.9 % fast at ss and 13.05 % at sf against the transistor read on the extracted column, inside the 15 % limit but outside the 8 % target.
- Causes: the read current falls about 15 % as the bitline goes from 0.75 to 0.3 V, the wordline and bitline edges couple into BL and SO, the wordline taken as a linear 20 to 80 % ramp sat too high above 60 %, and the sense PMOS loses current as SO rises.
- Fixes: an Early voltage of about 3 V on the read current, couplings c_wl_bl and c_bl_so, the wordline's 50 to 80 % slope with an exponential settle, and a DIBL term (about 0.6 V) on the sense PMOS. The error is now 0.74 to 1.89 % over the five corners.
- The SO capacitance first read 10.0 fF, because the sense PMOS carries 2.4 uA with BL at ground and over a 2 ns ramp that cancelled part of the charge. Ramps of 5 ps give 15.1 fF, and the same change raised the wordline-to-bitline coupling at sf from 0.014 to 0.6 fF, which the read current had hidden.
- The first assist depths came out of order (-29, -111, -82, -94 mV at ss), because in 120 ns cycles WWLB did not restore and the kick landed in the next cycle. The depth simulation now uses 200 ns cycles at the column write timing (-112, -156, -200, -249 mV on a column of 1s at ss).
- A bulk edit turned five parameter assignments into self-assignments, so the output latch's setup, CLK to Q and the write thresholds stayed 0 in the first tt, ss and fs runs. The Icarus tests of the model found it, and every corner was rerun.
- The column write deck's `.meas param` lines print "failed" inside a control loop, so the write grid takes pass or fail from q_one and q_zero directly.

## WP was a runt at 0.75 V, 0 C, and the kick never fired

- Seen in the whole macro at the trimmed codes (PW 1, AS 1) at 0.75 V, 0 C. At fs one mismatch sample left 16 of 208 cells written with 1 at about 0.58 V, and they fell back, with 15 wrong bits read back. On the nominal die at ss WP peaked at 0.57 V in the first write after a read or an idle cycle, which never switched the write drivers' local WP buffers, and in back-to-back writes WP did not rise at all. macro_assist on that build loses 64 of 64 kicks at ss and at sf (WWLB never below 0 V while a driver's buffered WP is high). write_trimmed with the real WP load and each write judged 1 us after it failed 6 of 200 samples at ss, 0 C.
- Cause: dline's 8 um output PMOS drove the 16 local buffers, 8 um of gate each, about 270 fF; at ss, 0 C it carries about 0.8 uA/um, so WP took about 30 ns to reach 0.57 V and the ramp detector ended the pulse first. Between two writes the detector re-armed only from WSTART's fall, about 45 ns after the CLK rise, through a 1 um PMOS on SB, the precharge of the ramp and a 0.42 um PMOS on DNB, and DNB was still at 0.16 V at the next start. The column write testbenches put 40 fF on WP, ran one write from rest and judged the cell 107 ns after it, while a cell near its trip point was still resolving; dline_range and startup put 47 fF on WP.
- Fix: the line's start gate also takes WLEN, so the detector re-arms from WLEN's fall, with its reset NMOS at 1 um and DNB's pull-up at 2 um. The output PMOS is 16 um, its NMOS 4 um, and the gate stack before it 4 um. Each write driver's buffer has 4 um of input gate and a 4 um second-stage PMOS, which rests off. The ground switch's first PMOS takes the write-1 select itself, two stages ahead, because at sf the first write's kick otherwise came after the local pulse (-29 against -90 mV in a column deck with the top level's phase timing). The testbenches now load WP with the 16 local buffers (bench/wp_load.spice, typed out from spice/wdrv.spice) and judge each write 1 us after it ends.
- Now, on the nominal die: WP reaches 0.77 V at ss and sf, and macro_assist loses no kick at ss, sf or fs, the shallowest at -137 mV at sf and fs. In CI run ci-b4a9d4d write_trimmed and half_select pass 2000 of 2000 samples (every corner, 0 and 70 C), the written 1 at least 86 mV above VDD/2. The longest code lasts 52.9 ns at ss against 46.4 ns with the old load (at most 55 ns). Standby went from 5.91 to 5.76 uA and the 0xFFFF pair from 26.2 to 24.3 pC.
- Still open: the kick lands late. In the whole macro at ss it reaches WWLB's floor 12 to 16 ns after the CLK rise that ends the write, as the wordline is released, and the write of 1 completes on it after the wordline has fallen. While the delay line's own WP is above VDD/2, WWLB goes no lower than -23 to -27 mV at ss, sf and fs. After WP the kick passes seven stages (the local buffer, the fire gate and four inverters), and the ground step runs in the access phase. Wider kick stages (the replica's, fire's and the plate gate's PMOS doubled) left that figure at -29 mV at sf in the column deck and would add to the standby current, so they were not kept.

## CI ran past 120 minutes

- Seen: the landing run of commit f1dad47 was stopped at 7200 s in the spec check. On this machine its clean-clone run ci-0c9f5da took 101.5 minutes and 494 core-minutes at `signoff run -j 5`.
- Cause: every whole-macro deck held q and qb of all 256 cells with .ic and left ctrl's registers to the operating point. Newton's method failed there, and dynamic gmin stepping took about 460 s of the 615 s run of macro_corners at ss, at about 1 s an iteration, because ngspice works on every held node in every iteration. Five whole-macro runs of 3.9 GB at once set -j 5 for all of CI's simulations.
- Attempt: the operating point from ngspice's transient one (optran, with no first iteration and no gmin or source stepping) took 40 s, but at tt the 1s of word 15 were lost while the periphery came up from 0 V (8 bit errors at the operating point). Cells must be held through it.
- Fix: each cell holds q alone and ctrl starts in standby, as in bench/ctrl_timing.sp; at tt the operating point converges in 88 iterations and 46 s. Each cell's value at the operating point counts among the bit errors. Whole-macro runs wait for one of four slots (tools/macroslot.py), so `signoff run -j 8` stays within the memory budget. The column write testbenches take one WP buffer of 15 times the width in place of 15 copies. A 20 ns longest step there was tried and dropped: CI run ci-3f1ec2e (57.8 minutes) failed write_trimmed at fs, 0 C, sample 89, whose cell stands at 0.54 V 90 ns after its write and reaches 0.75 V with steps of 1, 4 and 10 ns but fell to 0 V with 20 ns.
- Figures that moved (signoff sim on the decks of commit 3f1ec2e): the first write after the wake at fs kicks to -126.5 mV against -137.6 mV when ctrl started wherever gmin stepping left it; standby 5.82 against 5.76 uA. The weakest write_trimmed sample at ss, a cell still resolving 1 us after its write, moves by 5 to 10 mV of margin with the step alone.
- Now: CI run ci-d38392b, a clean clone of commit d38392b, took 52.5 minutes and 394 core-minutes at `signoff run -j 8`, with 18.2 GiB (19.5 GB) in use at its peak (ci-886fefd: 56.9 minutes, 17.8 GB; ci-935abce: 58.8 minutes, 19.5 GB); the landing run of commit 7dbd82d took 3,962 s. The first 41 minutes go to the 4,000 column write samples.

## The model's CE setup clobbered the read that had just ended

- Seen in CI run ci-935abce: bist_bench gave one unknown read in the case that resets the controller in the middle of a run. rst_n falls at a CLK fall, and ram_ce reaches the macro 99 ns before the next rise, short of CE's 100 ns setup.
- Cause: the model took the access at that rise as unknown and set Q unknown at the same rise, over the read that ended there, although the output latch takes that read before any new access.
- Fix (commit 33075c5): an access of unknown enable or unknown write enable makes Q unknown from the rise that would end its read, and a read whose inputs missed setup reads unknown; the read that ends at the rise keeps its data. The pin test read_kept_at_unknown_access fails on the old model and passes now; bist_bench gives 0 failures in signoff sim.

## The column's tap ends lacked their implant enclosure

- Seen in a KLayout run of rules nsd.5a and psd.5a (0.125 um enclosure of diffusion or tap by NSDM or PSDM) on the column of commit 7dbd82d: the n-tap's ends at y = 0 and 38.56 um and the p-tap's ends at y = 38.56 and -4.6 um were enclosed by 0 um. The kit's KLayout deck and Magic's full rules, as signoff runs them, report neither rule.
- Cause: both taps run to the bit cell's edges, so the stacked cells make one tap each, and the implants stopped at the same edges; below word 0 the foot has no n-tap, and the p-tap of the reset band ended at the band's edge with its implant.
- Fix: above word 15 both implants go on 0.125 um, and below word 0 the n-tap's; the reset band's p-tap ends 0.125 um inside its implant. The outline (15.55 x 43.46 um) and the extracted netlist are unchanged, the latter byte for byte.
