#!/usr/bin/env python3
"""write_trimmed testbench: the column write at the codes that trim/codes.toml holds for this corner."""
import pathlib
import sys
import tomllib

import columnsim

CODES = pathlib.Path(__file__).resolve().parent.parent / "trim" / "codes.toml"


def trimmed_codes(path, corner):
    if not path.is_file():
        raise columnsim.SimulationError(f"{path} is missing; run make trim")
    table = tomllib.loads(path.read_text())
    entry = table.get("corner", {}).get(corner)
    if entry is None:
        raise columnsim.SimulationError(f"{path} holds no codes for corner {corner}")
    pw, assist = entry.get("pw"), entry.get("as")
    if not isinstance(pw, int) or not isinstance(assist, int):
        raise columnsim.SimulationError(f"{path}: corner {corner} needs integer pw and as")
    return pw, assist


def main():
    try:
        corner = columnsim.environment("SIGNOFF_CORNER")
        pw, assist = trimmed_codes(CODES, corner)
        values = columnsim.simulate(pw, assist, "trimmed")
    except columnsim.SimulationError as error:
        print(f"write_trimmed: {error}", file=sys.stderr)
        return 1
    print(f"write_fails = {values['write_fails']:g}")
    print(f"margin_mv = {values['margin_mv']:.2f}")
    print(f"wwlb_min_mv = {values['wwlb_min_mv']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
