#!/usr/bin/env python3
"""Types out the column write testbenches: write_default and half_select in bench/,
and the body that tools/write_trimmed.py and trim/trim.py simulate at their own codes."""
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEFAULT_PW = 4
DEFAULT_AS = 2
LONGEST_PW = 7
DEEPEST_AS = 3

# Two write cycles with the phase timing of the first build's ctrl at ss, 0.75 V,
# 0 C, which is later than the present ctrl's (12.9 ns): WLEN from 17.6 ns after
# CLK fall to 6 ns after CLK rise, PRE_N high from 10 ns before
# WLEN until 54 ns after it, WBOOST and WSTART 15 and 14 ns after WLEN. The first
# cycle writes 1 into cell 0 and the second writes 0. Each write is judged SETTLE
# after it ends, so that a cell left near its trip point has fallen to one side.
SETTLE = 1000
ACCESS = ((20, 108), (20 + SETTLE + 200, 108 + SETTLE + 200))
CHECKS = (ACCESS[1][0] - 5, ACCESS[1][1] + SETTLE + 107)
# Longest time step, ns. A cell that a write leaves near its trip point resolves in the
# quiet time after it, and a longer step can tip it: at fs, 0 C, mismatch sample 89 stood
# at 0.54 V 90 ns after its write of 1 and reached 0.75 V with 4 ns steps, but 0 V with
# 20 ns steps and the lumped WP load.
MAX_STEP = 4
PRECHARGE_LEAD = 10
PRECHARGE_LAG = 54
BOOST_DELAY = 15
START_DELAY = 14


def ramp(events):
    """PWL text for a signal given (time ns, level 0/1) steps with 2 ns edges."""
    points = [f"0 {{{events[0][1]}*vdd}}"]
    level = events[0][1]
    for time, new in events[1:]:
        points.append(f"{time}n {{{level}*vdd}}")
        points.append(f"{time + 2}n {{{new}*vdd}}")
        level = new
    return " ".join(points)


def wp_load(drivers=range(1, 16), rails=("VDD", "0")):
    """The WP load of write drivers that a testbench leaves out: each one's local WP buffer
    (XWIP and XWIN, then XWPP and XWPN), copied from spice/wdrv.spice. The gates that its
    output drives are left out."""
    names = ("XWIP", "XWIN", "XWPP", "XWPN")
    devices = [line.split() for line in (ROOT / "spice" / "wdrv.spice").read_text().splitlines()
               if line.split()[:1] and line.split()[0] in names]
    if [fields[0] for fields in devices] != list(names) or devices[0][2] != "WP":
        raise ValueError("spice/wdrv.spice: the local WP buffer is not XWIP, XWIN, XWPP and XWPN on WP")
    lines = []
    for driver in drivers:
        nodes = {"VDD": rails[0], "VSS": rails[1], "WP": "WP", "wp_n": f"wpb{driver}",
                 "wp_local": f"wpl{driver}"}
        for fields in devices:
            terminals = [nodes[node] for node in fields[1:5]]
            lines.append(" ".join([f"{fields[0]}{driver}"] + terminals + fields[5:]))
    return lines


def lumped_wp_load(count=15):
    """The local WP buffers of count write drivers as one buffer whose devices have count
    times the fingers, width, junction areas and perimeters of wdrv's: the same gate load
    and drive on WP at a quarter of the devices' simulation cost, with one mismatch draw
    for each summed device (count separate draws average to the same spread)."""
    lines = []
    for fields in (line.split() for line in wp_load(drivers=[0])):
        params = dict(field.split("=") for field in fields[6:])
        params.setdefault("nf", "1")
        for key in ("w", "nf", "ad", "as", "pd", "ps"):
            params[key] = f"{float(params[key]) * count:g}"
        terminals = [node[:-1] + "L" if node.startswith("wp") else node for node in fields[1:5]]
        lines.append(" ".join([fields[0][:-1] + "L"] + terminals + [fields[5]] +
                              [f"{key}={params[key]}" for key in ("w", "l", "nf", "ad", "as", "pd", "ps")]))
    return lines


def wp_load_file():
    """bench/wp_load.spice: the delay line's whole load, for testbenches without write drivers."""
    lines = ["* WP load of the 16 write drivers' local buffers and the wire of spice/wires.spice,",
             "* typed out by tools/gen_write.py from spice/wdrv.spice",
             ".subckt wp_load WP VDD VSS"]
    lines += wp_load(range(16), ("VDD", "VSS"))
    lines += ["CW WP VSS 15f", ".ends wp_load"]
    return "\n".join(lines) + "\n"


def body(pw, assist, others, figures):
    """The deck between its title line and .end, at codes pw and assist.

    others gives the stored value of cells 1 to 15. figures selects the measures:
    "write" counts failed writes into cell 0, "half" counts flips of the other cells.
    """
    lines = ["* SUPPLY", "VDD VDD 0 {vdd}", ""]
    lines.append("* PHASE SIGNALS")
    (start1, stop1), (start2, stop2) = ACCESS
    pre = [(0, 0), (start1 - PRECHARGE_LEAD, 1), (stop1 + PRECHARGE_LAG, 0),
           (start2 - PRECHARGE_LEAD, 1), (stop2 + PRECHARGE_LAG, 0)]
    enable = [(0, 0), (start1, 1), (stop1, 0), (start2, 1), (stop2, 0)]
    boost = [(0, 0), (start1 + BOOST_DELAY, 1), (stop1, 0), (start2 + BOOST_DELAY, 1), (stop2, 0)]
    begin = [(0, 0), (start1 + START_DELAY, 1), (stop1, 0), (start2 + START_DELAY, 1), (stop2, 0)]
    data = [(0, 1), (stop1 + 50, 0)]
    for name, events in (("PRE_N", pre), ("WLEN", enable), ("WBOOST", boost),
                         ("WSTART", begin), ("D", data)):
        lines.append(f"V{name} {name}_SRC 0 pwl({ramp(events)})")
        lines.append(f"R{name} {name}_SRC {name} 1k")
    lines.append("VWE WE 0 {vdd}")
    lines.append("VCE CE 0 {vdd}")
    lines.append("")
    lines.append("* TRIM CODES")
    for bit in range(3):
        lines.append(f"VPW{bit} PW{bit} 0 {{{(pw >> bit) & 1}*vdd}}")
    for bit in range(2):
        lines.append(f"VAS{bit} AS{bit} 0 {{{(assist >> bit) & 1}*vdd}}")
    lines.append("")
    group = " ".join(f"WL{index}" for index in range(4))
    wordlines = group + " 0" * 12
    lines += [
        "* WRITE PATH",
        "* the wordline group of word 0, whose rail the boost lifts, and the other",
        "* twelve wordlines held low",
        f"XROW VDD 0 0 0 VDD WLEN WBOOST {group} VDD 0 wlgroup",
        "XDLINE WSTART WLEN PW0 PW1 PW2 CE WP VDD 0 dline",
        "XWD D WE WLEN WP AS0 AS1 BL WWLA WWLB VDD 0 wdrv",
        f"XCOL BL {wordlines} WWLA WWLB PRE_N SO VDD 0 column",
        "",
        "* LOADS",
        "* the other 15 columns on word 0: 44 fF of pass gates and 35 fF of drawn",
        "* wordline. The column's own wires are in its extraction.",
        "CWL0 WL0 0 79f",
        "CSO SO 0 10f",
        "* WP: the local WP buffers of the other 15 write drivers, as one buffer of",
        "* 15 times the width, and the wire of spice/wires.spice",
    ] + lumped_wp_load(15) + [
        "CWP WP 0 15f",
        "",
        "* STORED DATA",
    ]
    states = ["v(xcol.x0.q)=0 v(xcol.x0.qb)={vdd}"]
    for index, value in enumerate(others, start=1):
        high, low = ("{vdd}", "0") if value else ("0", "{vdd}")
        states.append(f"v(xcol.x{index}.q)={high} v(xcol.x{index}.qb)={low}")
    lines.append(".ic " + states[0])
    for state in states[1:]:
        lines.append("+ " + state)
    lines.append("")
    lines.append(".option method=gear")
    saves = ["v(xcol.x0.q)"] + [f"v(xcol.x{index}.q)" for index in range(1, 16)]
    lines.append(".save " + " ".join(saves) + " v(wwlb)")
    lines.append(f".tran 0.5n {CHECKS[1]}n 0 {MAX_STEP}n")
    lines.append(f".meas tran q_one find v(xcol.x0.q) at={CHECKS[0]}n")
    lines.append(f".meas tran q_zero find v(xcol.x0.q) at={CHECKS[1]}n")
    (start1, stop1), _ = ACCESS
    lines.append(f".meas tran wwlb_low min v(wwlb) from={start1}n to={stop1}n")
    lines.append(".meas tran wwlb_min_mv param='wwlb_low*1e3'")
    if figures == "write":
        lines.append(".meas tran write_fails param='(q_one < vdd/2) + (q_zero > vdd/2)'")
        lines.append(".meas tran margin_mv param='min(q_one - vdd/2, vdd/2 - q_zero)*1e3'")
    else:
        terms = []
        swings = []
        for index, value in enumerate(others, start=1):
            node = f"v(xcol.x{index}.q)"
            lines.append(f".meas tran h{index} find {node} at={CHECKS[1]}n")
            terms.append(f"(h{index} < vdd/2)" if value else f"(h{index} > vdd/2)")
            if value:
                lines.append(f".meas tran d{index} min {node} from={start1}n to={CHECKS[1]}n")
                swings.append(f"vdd - d{index}")
            else:
                lines.append(f".meas tran d{index} max {node} from={start1}n to={CHECKS[1]}n")
                swings.append(f"d{index}")
        lines.append(".meas tran flips param='" + " + ".join(terms) + "'")
        expression = swings[0]
        for swing in swings[1:]:
            expression = f"max({expression}, {swing})"
        lines.append(f".meas tran disturb_mv param='({expression})*1e3'")
    lines += ["", ".control", "set num_threads=1", ".endc"]
    return "\n".join(lines) + "\n"


def write_deck(pw, assist, title):
    return title + "\n\n" + body(pw, assist, [0] * 15, "write") + ".end\n"


def outputs():
    return {"bench/wp_load.spice": wp_load_file(),
            "bench/write_default.sp": write_deck(
        DEFAULT_PW, DEFAULT_AS,
        f"column write of 1 then 0 at the default codes PW {DEFAULT_PW} and AS {DEFAULT_AS}, "
        "typed out by tools/gen_write.py"),
        "bench/half_select.sp":
        f"half-selected cells of a written column at PW {LONGEST_PW} and AS {DEEPEST_AS}, "
        "typed out by tools/gen_write.py\n\n"
        + body(LONGEST_PW, DEEPEST_AS, [index % 2 for index in range(1, 16)], "half") + ".end\n"}


def main():
    for path, text in outputs().items():
        (ROOT / path).write_text(text)


if __name__ == "__main__":
    main()
