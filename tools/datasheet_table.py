#!/usr/bin/env python3
"""Types out the datasheet's electrical table from a signoff report."""
import argparse
import json
import pathlib
import re
import sys
import tomllib

BEGIN = "<!-- electrical table: typed out by tools/datasheet_table.py -->"
END = "<!-- end of electrical table -->"

# Where each bench's figure comes from. The column is simulated from its extraction in
# every testbench that instantiates it.
SOURCE = {
    "macro_pattern": "extracted column, schematic periphery",
    "macro_corners": "extracted column, schematic periphery",
    "macro_assist": "extracted column, schematic periphery",
    "standby": "extracted column, schematic periphery",
    "power": "extracted column, schematic periphery",
    "read_access": "extracted column, schematic decoder",
    "read_margin": "extracted column, schematic decoder",
    "write_trimmed": "extracted column, schematic write path",
    "write_default": "extracted column, schematic write path",
    "half_select": "extracted column, schematic write path",
    "assist": "extracted column, schematic write driver",
    "trim": "extracted column, schematic write path",
    "model": "model against the extracted column",
    "read_snm": "schematic cell",
    "startup": "schematic",
    "cell_write1": "schematic",
    "cell_write0": "schematic",
    "dline_range": "schematic",
    "ctrl_timing": "schematic",
    "ctrl_mismatch": "schematic",
    "rowdec_boost": "schematic",
    "rowdec_select": "schematic",
    "read_recovery": "extracted column, schematic write driver",
    "bist_bench": "logic, Icarus around the model",
    "bist_reset": "logic, Icarus",
    "bist_flow": "OpenROAD, sky130hd",
    "column_read": "extracted column",
}
WHERE = re.compile(r"\bat ((?:tt|ss|ff|sf|fs)\b[^;,]*?)(?:, (?:mean|sigma) of \d+ samples)?(?:;|$)")


class TableError(RuntimeError):
    pass


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g} {unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g} {unit}")
    if not parts:
        raise TableError(f"row {row['name']} has no limit")
    text = " and ".join(parts)
    if row.get("statistic"):
        text += f" ({row['statistic']} of {row.get('samples')})"
    elif row.get("samples"):
        text += f", each of {row['samples']} samples"
    return text


STRETCH = re.compile(r"^stretch row (\w+), (met|not met|missed|unmet)\b[^:]*: (.*)$")


def report_items(spec):
    """Each row's status and text; stretch rows are reported as notes."""
    items = {item["name"]: item for item in spec["items"]}
    for note in spec.get("notes", []):
        match = STRETCH.match(note)
        if match:
            name, verdict, text = match.groups()
            items[name] = {"name": name, "status": "pass" if verdict == "met" else "fail", "text": text}
    return items


def table_rows(rows, report, pending):
    items = report_items(report["checks"]["spec"])
    lines = ["| row | limit | figure | at | source | status |", "|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        item = items.get(name)
        if item is None:
            raise TableError(f"row {name} is not in the report")
        bench = row["figure"].split(".")[0]
        if bench not in SOURCE:
            raise TableError(f"no source is known for bench {bench}")
        figure = report["figures"].get(f"spec.{name}")
        if figure is None:
            value, where = "none", ""
        else:
            value = f"{figure:.4g} {row.get('unit', '')}".strip()
            match = WHERE.search(item["text"])
            if not match:
                raise TableError(f"row {name}: no corner in {item['text']!r}")
            where = match.group(1).strip()
            runs = re.search(r"; (\d+) values from", item["text"])
            if runs:
                where += f", worst of {runs.group(1)} runs"
        status = {"pass": "met", "fail": "unmet"}.get(item["status"], item["status"])
        if status == "unmet" and any(key.endswith(f":spec:{name}") for key in pending):
            status = "unmet, pending"
        # a project key of the row's own name: its testbench passes, and signoff/pending says
        # why the macro does not meet it
        if name in pending:
            status = "unmet, pending"
        if row.get("stretch"):
            status += " (stretch)"
        lines.append(f"| {name} | {limit_text(row)} | {value} | {where} | {SOURCE[bench]} | {status} |")
    return lines


def pending_keys(text):
    return [line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("report", help="report.json of a signoff run")
    parser.add_argument("run", help="name of that run, printed under the table")
    parser.add_argument("--limits", default="signoff/ram16x16.limits.toml")
    parser.add_argument("--own", default="signoff/ram16x16.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    arguments = parser.parse_args(argv)
    report = json.loads(pathlib.Path(arguments.report).read_text())
    rows = tomllib.loads(pathlib.Path(arguments.limits).read_text())["spec"]
    rows += tomllib.loads(pathlib.Path(arguments.own).read_text()).get("spec", [])
    lines = table_rows(rows, report, pending_keys(pathlib.Path(arguments.pending).read_text()))
    lines.append("")
    lines.append(f"Figures from {arguments.run}.")
    datasheet = pathlib.Path(arguments.datasheet)
    text = datasheet.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise TableError(f"{datasheet} needs one pair of table markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    datasheet.write_text(head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (TableError, KeyError, OSError, json.JSONDecodeError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        sys.exit(1)
