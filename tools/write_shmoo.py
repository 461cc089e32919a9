#!/usr/bin/env python3
"""write_shmoo testbench: the column write over every PW and AS code at one corner."""
import pathlib
import sys

import columnsim

HEADER = "pw,as,write_fails,margin_mv,pass"


def shmoo_text(results):
    """CSV of the grid, one line per code pair, from {(pw, as): (write_fails, margin_mv)}."""
    expected = {(pw, assist) for pw in columnsim.PW_CODES for assist in columnsim.AS_CODES}
    missing = sorted(expected - set(results))
    if missing:
        raise columnsim.SimulationError(f"grid points missing: {missing}")
    lines = [HEADER]
    for pw, assist in sorted(expected):
        fails, margin = results[(pw, assist)]
        lines.append(f"{pw},{assist},{fails:g},{margin:.1f},{int(fails == 0)}")
    return "\n".join(lines) + "\n"


def read_shmoo(text):
    """{(pw, as): (passed, margin_mv)} from the CSV that shmoo_text writes."""
    lines = text.strip().splitlines()
    if not lines or lines[0] != HEADER:
        raise ValueError("not a write shmoo table")
    grid = {}
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != 5:
            raise ValueError(f"garbled shmoo line: {line!r}")
        pw, assist, fails = int(fields[0]), int(fields[1]), float(fields[2])
        margin, passed = float(fields[3]), int(fields[4])
        if passed != int(fails == 0):
            raise ValueError(f"pass column disagrees with the fail count: {line!r}")
        grid[(pw, assist)] = (bool(passed), margin)
    if len(grid) != len(columnsim.PW_CODES) * len(columnsim.AS_CODES):
        raise ValueError(f"shmoo holds {len(grid)} points, not 32")
    return grid


def main():
    try:
        folder = pathlib.Path(columnsim.environment("SIGNOFF_DIR"))
        results = {}
        for pw in columnsim.PW_CODES:
            for assist in columnsim.AS_CODES:
                values = columnsim.simulate(pw, assist, "shmoo")
                results[(pw, assist)] = (values["write_fails"], values["margin_mv"])
        text = shmoo_text(results)
    except columnsim.SimulationError as error:
        print(f"write_shmoo: {error}", file=sys.stderr)
        return 1
    (folder / "shmoo.csv").write_text(text)
    print(f"pass_points = {sum(fails == 0 for fails, _ in results.values())}")
    print(f"least_margin_mv = {min(margin for _, margin in results.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
