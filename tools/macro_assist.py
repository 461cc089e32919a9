#!/usr/bin/env python3
"""macro_assist testbench: the whole macro at the codes that trim/codes.toml holds for this
corner, writing 0xFFFF back to back and after a read (tools/gen_macro.py, assist_deck). It
prints the read-back errors, the writes and columns whose WWLB did not reach the kick floor
while their write driver's buffered WP was high, the highest of those lowest levels, and the
highest lowest level while the delay line's WP was high. It waits for a whole-macro slot
(tools/macroslot.py)."""
import pathlib
import subprocess
import sys

import columnsim
import gen_macro
import macro_run
import macroslot
from write_trimmed import CODES, trimmed_codes

FIGURES = ("bit_errors", "bits_read", "kicks_lost", "kick_highest_mv", "shared_highest_mv")


def main():
    try:
        corner = columnsim.environment("SIGNOFF_CORNER")
        folder = pathlib.Path(columnsim.environment("SIGNOFF_DIR"))
        header = columnsim.environment("SIGNOFF_HEADER")
        netlist = columnsim.environment("SIGNOFF_NETLIST")
        pw, assist = trimmed_codes(CODES, corner)
        deck = folder / "macro_assist.sp"
        deck.write_text(macro_run.runnable(gen_macro.assist_deck(pw, assist), header, netlist))
        with macroslot.acquire():
            output = columnsim.run_deck(deck, macro_run.TIMEOUT)
        values = columnsim.parse_measures(output, FIGURES)
    except (columnsim.SimulationError, subprocess.TimeoutExpired) as error:
        print(f"macro_assist: {error}", file=sys.stderr)
        return 1
    print(f"pw = {pw}")
    print(f"as = {assist}")
    for name in FIGURES:
        print(f"{name} = {values[name]:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
