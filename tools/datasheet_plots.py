#!/usr/bin/env python3
"""Draws the datasheet's curves from signoff run folders."""
import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import write_shmoo  # noqa: E402

FOLDER = re.compile(r"^(tt|ss|ff|sf|fs)(?:_temp_(-?[\d.]+))?(?:_vdd_([\d.]+))?$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)
BLOCKS = ("column", "rowdec", "wdrv", "dline", "ctrl")


def run_point(name):
    """(corner, temp, vdd) from a run folder's name; temp and vdd may be None."""
    match = FOLDER.match(name)
    if not match:
        raise ValueError(f"not a run folder name: {name}")
    corner, temp, vdd = match.groups()
    return corner, (float(temp) if temp else None), (float(vdd) if vdd else None)


def figures(text):
    """Every "name = number" line of a run log, with None where a measure failed."""
    values = {}
    for name, value in FIGURE.findall(text):
        try:
            number = None if value == "failed" else float(value)
        except ValueError:
            continue
        if name in values and values[name] != number:
            raise ValueError(f"{name} printed twice with different values")
        values[name] = number
    return values


def bench_runs(root, bench, wanted):
    """{(corner, temp, vdd): figure} for every run of a bench under a signoff output folder.

    A figure whose measure failed is None (at 0.65 V and 0 C the bitline may not reach
    the sense trip within the testbench's window)."""
    folder = pathlib.Path(root) / "spec" / bench
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder} is missing")
    points = {}
    for run in sorted(folder.iterdir()):
        log = run / "run.log"
        if not log.is_file():
            raise FileNotFoundError(f"{log} is missing")
        values = figures(log.read_text())
        if wanted not in values:
            raise ValueError(f"{log} prints no {wanted}")
        points[run_point(run.name)] = values[wanted]
    if not points:
        raise ValueError(f"{folder} holds no runs")
    return points


def block_figures(root, bench, pattern):
    """{block: value} from the one run of the power or standby bench."""
    runs = sorted((pathlib.Path(root) / "spec" / bench).glob("*/run.log"))
    if len(runs) != 1:
        raise ValueError(f"expected one {bench} run under {root}, found {len(runs)}")
    values = figures(runs[0].read_text())
    missing = [block for block in BLOCKS if values.get(pattern.format(block=block)) is None]
    if missing:
        raise ValueError(f"{runs[0]} lacks {', '.join(missing)}")
    return {block: values[pattern.format(block=block)] for block in BLOCKS}


# PLOTS
def plot_access(root, output, pyplot):
    points = bench_runs(root, "read_access", "t_access_ns")
    colours = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}
    figure, axes = pyplot.subplots(figsize=(6, 4))
    for corner, colour in colours.items():
        for temp, style in ((0.0, "-"), (27.0, "--")):
            curve = sorted((vdd, value) for (name, t, vdd), value in points.items()
                           if name == corner and t == temp and value is not None)
            if curve:
                axes.plot(*zip(*curve), style, color=colour, marker="o", markersize=3,
                          label=f"{corner} {temp:g} C")
    unread = sorted(f"{name} {vdd:g} V {temp:g} C" for (name, temp, vdd), value in points.items()
                    if value is None)
    if unread:
        axes.text(0.98, 0.97, "no read in the window:\n" + "\n".join(unread), transform=axes.transAxes,
                  fontsize=7, ha="right", va="top")
    axes.axhline(60, color="grey", linewidth=0.8)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("WL to SO access (ns)")
    axes.set_yscale("log")
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def plot_shmoo(root, output, pyplot):
    folder = pathlib.Path(root) / "spec" / "write_shmoo"
    runs = {run_point(path.parent.name): path for path in folder.glob("*/shmoo.csv")}
    if not runs:
        raise FileNotFoundError(f"no shmoo.csv under {folder}")
    supplies = sorted({vdd for _, _, vdd in runs}, reverse=True)
    corners = sorted({(corner, temp) for corner, temp, _ in runs})
    figure, panels = pyplot.subplots(len(supplies), len(corners), squeeze=False,
                                     figsize=(2.6 * len(corners), 2.4 * len(supplies)))
    for row, vdd in enumerate(supplies):
        for column, (corner, temp) in enumerate(corners):
            axes = panels[row][column]
            path = runs.get((corner, temp, vdd))
            axes.set_xlim(-0.5, 7.5)
            axes.set_ylim(-0.5, 3.5)
            axes.set_xlabel("PW code", fontsize=8)
            axes.set_ylabel("AS code", fontsize=8)
            axes.set_title(f"{corner} {vdd:g} V {temp:g} C", fontsize=9)
            if path is None:
                axes.text(3.5, 1.5, "not run", ha="center", va="center")
                continue
            for (pw, assist), (passed, margin) in write_shmoo.read_shmoo(path.read_text()).items():
                axes.add_patch(pyplot.Rectangle((pw - 0.45, assist - 0.45), 0.9, 0.9,
                                                color="#6a6" if passed else "#d55"))
                axes.text(pw, assist, f"{margin:.0f}", ha="center", va="center", fontsize=6)
    figure.suptitle("write of 1 then 0: pass (green), fail (red), least margin to VDD/2 in mV", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def plot_power(root, output, pyplot):
    charge = block_figures(root, "power", "q_ones_{block}_pc")
    standby = block_figures(root, "standby", "i_standby_{block}_ua")
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(7, 3))
    left.bar(BLOCKS, [charge[block] for block in BLOCKS], color="#47a")
    left.set_ylabel("charge per write and read (pC)")
    left.set_title("tt 0.8 V 27 C, 0xFFFF", fontsize=9)
    left.tick_params(axis="x", labelsize=8)
    right.tick_params(axis="x", labelsize=8)
    right.bar(BLOCKS, [standby[block] for block in BLOCKS], color="#a74")
    right.set_ylabel("standby current (uA)")
    right.set_title("ff 0.85 V 70 C", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--access", help="signoff output folder of the read access sweep")
    parser.add_argument("--shmoo", help="signoff output folder of the write shmoo")
    parser.add_argument("--power", help="signoff output folder holding the power and standby runs")
    parser.add_argument("--out", default="doc/img")
    arguments = parser.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    if arguments.access:
        plot_access(arguments.access, out / "read_access_vdd.png", pyplot)
    if arguments.shmoo:
        plot_shmoo(arguments.shmoo, out / "write_shmoo.png", pyplot)
    if arguments.power:
        plot_power(arguments.power, out / "power_blocks.png", pyplot)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
