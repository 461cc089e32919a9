#!/usr/bin/env python3
import argparse
import re
import sys

ROW = re.compile(
    r"^(?P<endpoint>\S+) \((?P<cell>[^)]+)\)\s+(?P<required>-?\d+\.\d+)\s+"
    r"(?P<actual>-?\d+\.\d+)\s+(?P<slack>-?\d+\.\d+) \((?P<state>MET|VIOLATED)\)$")
SECTION = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)$")
LIBERTY_KEYS = {"slow": "__ss_", "fast": "__ff_"}
TOLERANCE = 2e-4


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")


# ROUTING

def route_violations(log_text, drc_text=None):
    """Final DRC count of detailed routing, from the last completed run in the log."""
    if re.search(r"^\[ERROR", log_text, re.M):
        raise ReportError("the routing log holds an error")
    completions = [m.start() for m in re.finditer(r"^\[INFO DRT-0198\] Complete detail routing\.$",
                                                  log_text, re.M)]
    if not completions:
        raise ReportError("detailed routing did not complete")
    counts = [m for m in re.finditer(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$",
                                     log_text, re.M) if m.start() < completions[-1]]
    if not counts:
        raise ReportError("no violation count before the end of detailed routing")
    count = int(counts[-1].group(1))

    if drc_text is not None:
        listed = len(re.findall(r"^\s*violation type:", drc_text, re.M))
        if listed != count:
            raise ReportError(f"the log counts {count} violations and the DRC report lists {listed}")
    return count


# TIMING

def worst_slacks(text, corner):
    """Worst setup and hold slack in one corner's report, recovery and removal included."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("liberty "):
        raise ReportError(f"{corner}: the report does not name its Liberty file")
    liberty = lines[0].split(None, 1)[1]
    key = LIBERTY_KEYS.get(corner)
    if key is None:
        raise ReportError(f"unknown corner {corner}")
    if key not in liberty:
        raise ReportError(f"{corner}: timed with {liberty}")

    slacks = {"max_delay/setup": [], "min_delay/hold": []}
    section = None
    in_check = False
    check_lines = []
    for number, line in enumerate(lines[1:], start=2):
        stripped = line.strip()
        if stripped == "check_setup":
            in_check, section = True, None
            continue
        if stripped == "end check_setup":
            if not in_check:
                raise ReportError(f"{corner}, line {number}: unopened check_setup section")
            in_check = False
            continue
        if in_check:
            if stripped:
                check_lines.append(stripped)
            continue

        header = SECTION.match(stripped)
        if header:
            section = header.group(1)
            continue
        if not stripped or stripped.startswith("-") or stripped.startswith("Endpoint") \
                or re.fullmatch(r"Required\s+Actual", stripped):
            continue
        row = ROW.match(stripped)
        if row is None or section is None:
            raise ReportError(f"{corner}, line {number}: unparsed line: {stripped}")

        required, actual, slack = (float(row.group(k)) for k in ("required", "actual", "slack"))
        expected = required - actual if section == "max_delay/setup" else actual - required
        if abs(expected - slack) > TOLERANCE + 1e-6 * abs(required):
            raise ReportError(f"{corner}, line {number}: slack {slack} does not follow from "
                              f"{required} and {actual}")
        if (slack < 0) != (row.group("state") == "VIOLATED"):
            raise ReportError(f"{corner}, line {number}: slack {slack} marked {row.group('state')}")
        slacks[section].append(slack)

    if in_check:
        raise ReportError(f"{corner}: the check_setup section is not closed")
    if "check_setup" not in (line.strip() for line in lines):
        raise ReportError(f"{corner}: the report has no check_setup section")
    if check_lines:
        raise ReportError(f"{corner}: check_setup: {check_lines[0]}")
    if not slacks["max_delay/setup"]:
        raise ReportError(f"{corner}: no setup paths")
    if not slacks["min_delay/hold"]:
        raise ReportError(f"{corner}: no hold paths")
    return min(slacks["max_delay/setup"]), min(slacks["min_delay/hold"])


# SIZE

def cell_usage(text):
    """Cells other than fill and tap cells, and their area, from the final report."""
    totals = {}
    for name in ("Fill cell", "Tap cell", "Total"):
        match = re.search(rf"^\s+{name}\s+(\d+)\s+(\d+\.\d+)$", text, re.M)
        if match is None:
            raise ReportError(f"the final report has no '{name}' row")
        totals[name] = (int(match.group(1)), float(match.group(2)))
    cells = totals["Total"][0] - totals["Fill cell"][0] - totals["Tap cell"][0]
    area = totals["Total"][1] - totals["Fill cell"][1] - totals["Tap cell"][1]
    if cells <= 0:
        raise ReportError("the final report counts no logic cells")
    return cells, area


def die_area(def_text):
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", def_text, re.M)
    box = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", def_text, re.M)
    if units is None or box is None:
        raise ReportError("the final DEF has no units or die area")
    scale = int(units.group(1))
    x0, y0, x1, y1 = (int(value) / scale for value in box.groups())
    return (x1 - x0) * (y1 - y0)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--route-drc", required=True)
    parser.add_argument("--timing", action="append", required=True, metavar="CORNER=REPORT")
    parser.add_argument("--final-log", required=True)
    parser.add_argument("--final-def", required=True)
    args = parser.parse_args(argv)

    try:
        figures = [("route_violations", route_violations(read(args.route_log), read(args.route_drc)))]
        corners = dict(item.split("=", 1) for item in args.timing if "=" in item)
        if sorted(corners) != ["fast", "slow"] or len(args.timing) != 2:
            raise ReportError("give exactly one report for slow and one for fast")
        for corner in ("slow", "fast"):
            setup, hold = worst_slacks(read(corners[corner]), corner)
            figures.append((f"setup_slack_{corner}_ns", setup))
            figures.append((f"hold_slack_{corner}_ns", hold))
        cells, area = cell_usage(read(args.final_log))
        figures += [("cells", cells), ("cell_area_um2", area),
                    ("die_area_um2", die_area(read(args.final_def)))]
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
