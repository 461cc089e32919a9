"""Runs the column write testbench of tools/gen_write.py through ngspice at given codes."""
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import gen_write  # noqa: E402

MEASURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
PW_CODES = range(8)
AS_CODES = range(4)


class SimulationError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run through signoff")
    return value


def parse_measures(text, wanted):
    """Values of the wanted measures from ngspice's batch output."""
    values = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match and match.group(1).lower() in wanted:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"measure {match.group(1)} did not resolve: {line.strip()}")
    missing = [name for name in wanted if name not in values]
    if missing:
        raise SimulationError("measures missing from the output: " + ", ".join(missing))
    return values


def extracted_names(body):
    """Cell nodes of a column instance (xcol, xcolone and so on) by their names in its flat
    extraction (xcol.x0.q is xcol.x0_q)."""
    return re.sub(r"\b(xcol\w*\.x\d+)\.", r"\1_", body)


def checked(result, deck):
    """The standard output of a finished ngspice run on deck. ngspice exits 0 after errors in
    its control section (a missing vector leaves a measure undone and a count short), so any
    error on standard error fails the run."""
    if result.returncode != 0 or "error" in result.stderr.lower():
        raise SimulationError(f"ngspice failed on {deck.name}: see {deck.stem}.log")
    return result.stdout


def run_deck(deck, timeout):
    """Runs ngspice on deck in its folder with one thread, keeps DECK.log beside it and returns
    the checked standard output."""
    folder = deck.parent
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    (folder / f"{deck.stem}.log").write_text(result.stdout + result.stderr)
    return checked(result, deck)


def simulate(pw, assist, tag):
    """Writes 1 then 0 into cell 0 at the codes and returns the measures."""
    if pw not in PW_CODES or assist not in AS_CODES:
        raise SimulationError(f"code out of range: PW {pw}, AS {assist}")
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    deck = folder / f"{tag}_pw{pw}_as{assist}.sp"
    body = gen_write.body(pw, assist, [0] * 15, "write")
    if "extracted by Magic" in pathlib.Path(netlist).read_text():
        body = extracted_names(body)
    deck.write_text(
        f"column write at PW {pw} and AS {assist}\n"
        f".include {header}\n.include {netlist}\n\n" + body + ".end\n")
    output = run_deck(deck, 600)
    return parse_measures(output, ("q_one", "q_zero", "write_fails", "margin_mv", "wwlb_min_mv"))
