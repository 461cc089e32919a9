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
