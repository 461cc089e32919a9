#!/usr/bin/env python3
"""Trim search for the write codes, on the nominal die of one corner at 0.75 V and 27 C.

Through signoff (the trim testbench) it searches the corner of SIGNOFF_CORNER, prints the
codes it found and whether they differ from trim/codes.toml, and leaves them in
$SIGNOFF_DIR/codes.toml. `trim.py collect FOLDER...` merges those into trim/codes.toml.
"""
import pathlib
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))

import columnsim  # noqa: E402
from write_trimmed import trimmed_codes  # noqa: E402

CODES = pathlib.Path(__file__).resolve().parent / "codes.toml"
CORNERS = ("tt", "ss", "ff", "sf", "fs")


class TrimError(RuntimeError):
    pass


def smallest_passing(codes, passes):
    for code in codes:
        if passes(code):
            return code
    return None


def one_step_above(codes, passes, name):
    """The smallest code that passes, plus one step; fails loudly where that is impossible."""
    codes = list(codes)
    found = smallest_passing(codes, passes)
    if found is None:
        raise TrimError(f"no {name} code passes")
    index = codes.index(found)
    if index + 1 >= len(codes):
        raise TrimError(f"{name} code {found} is the last that passes; one step above it does not exist")
    return codes[index + 1]


def search(write_passes):
    """write_passes(pw, assist) -> bool. The assist is found at the longest pulse, then the pulse."""
    longest = columnsim.PW_CODES[-1]
    assist = one_step_above(columnsim.AS_CODES, lambda code: write_passes(longest, code), "AS")
    pw = one_step_above(columnsim.PW_CODES, lambda code: write_passes(code, assist), "PW")
    return pw, assist


def table_text(entries, failed=()):
    """The committed table. A corner whose search failed is listed under failed, with no codes."""
    lines = ["# Write trim codes per corner, written by trim/trim.py collect from the trim testbench",
             "# at 0.75 V and 27 C on each corner's nominal die.", ""]
    for corner in CORNERS:
        if corner in failed:
            continue
        if corner not in entries:
            raise TrimError(f"no trim result for corner {corner}")
        pw, assist = entries[corner]
        lines += [f"[corner.{corner}]", f"pw = {pw}", f"as = {assist}", ""]
    if failed:
        names = ", ".join(f'"{corner}"' for corner in CORNERS if corner in failed)
        lines += ["# The search found no passing code at these corners.", f"failed = [{names}]", ""]
    return "\n".join(lines)


def committed(corner):
    """The committed codes of a corner, or None where the table has none."""
    try:
        return trimmed_codes(CODES, corner)
    except columnsim.SimulationError:
        return None


def run_corner():
    corner = columnsim.environment("SIGNOFF_CORNER")
    folder = pathlib.Path(columnsim.environment("SIGNOFF_DIR"))

    def write_passes(pw, assist):
        return columnsim.simulate(pw, assist, "trim")["write_fails"] == 0

    pw, assist = search(write_passes)
    (folder / "codes.toml").write_text(f'corner = "{corner}"\npw = {pw}\nas = {assist}\n')
    print(f"trim_pw = {pw}")
    print(f"trim_as = {assist}")
    print(f"trim_differs = {0 if committed(corner) == (pw, assist) else 1}")


def collect(folders):
    """Merges the corners' results. A corner without a result is written as failed, and the
    command then exits non-zero."""
    entries = {}
    failed = []
    for folder in folders:
        corner = pathlib.Path(folder).name.split("_")[0]
        if corner not in CORNERS:
            raise TrimError(f"{folder}: no corner in its name")
        path = pathlib.Path(folder) / "codes.toml"
        if not path.is_file():
            failed.append(corner)
            continue
        result = tomllib.loads(path.read_text())
        if result.get("corner") != corner:
            raise TrimError(f"{path} holds corner {result.get('corner')}, not {corner}")
        entries[corner] = (int(result["pw"]), int(result["as"]))
    CODES.write_text(table_text(entries, failed))
    if failed:
        raise TrimError("no passing code at " + ", ".join(failed))


def main(argv):
    try:
        if len(argv) > 1 and argv[1] == "collect":
            collect(argv[2:])
        else:
            run_corner()
    except (TrimError, columnsim.SimulationError, KeyError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
