#!/usr/bin/env python3
"""Runs one whole-macro testbench of bench/ (typed out by tools/gen_macro.py) in signoff's run
folder, at the corner of signoff's header, once a whole-macro slot is free
(tools/macroslot.py), and prints every figure that the deck prints.

usage: macro_run.py bench/DECK.sp
"""
import pathlib
import subprocess
import sys

import columnsim
import macroslot

ROOT = pathlib.Path(__file__).resolve().parent.parent
INCLUDES = ("wires", "rowdec", "ram16x16")
TIMEOUT = 3000


def runnable(text, header, netlist):
    """The deck with signoff's header and cell netlist after its title, and its includes of
    spice/ made absolute, since it runs in the run folder."""
    title, rest = text.split("\n", 1)
    for name in INCLUDES:
        rest = rest.replace(f".include spice/{name}.spice", f".include {ROOT}/spice/{name}.spice")
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


def figures(output):
    """NAME = VALUE for each line of ngspice's output that gives a figure; a measure's
    trailing fields (its window, the time it was found at) are left out."""
    matches = (columnsim.MEASURE.match(line) for line in output.splitlines())
    lines = [f"{match.group(1)} = {match.group(2)}" for match in matches if match]
    if not any(line.startswith("bit_errors =") for line in lines):
        raise columnsim.SimulationError("the deck printed no bit_errors")
    return lines


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        source = ROOT / argv[1]
        if not source.is_file():
            raise columnsim.SimulationError(f"{argv[1]}: missing")
        folder = pathlib.Path(columnsim.environment("SIGNOFF_DIR"))
        header = columnsim.environment("SIGNOFF_HEADER")
        netlist = columnsim.environment("SIGNOFF_NETLIST")
        deck = folder / source.name
        deck.write_text(runnable(source.read_text(), header, netlist))
        with macroslot.acquire():
            output = columnsim.run_deck(deck, TIMEOUT)
        lines = figures(output)
    except (columnsim.SimulationError, subprocess.TimeoutExpired) as error:
        print(f"macro_run: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
