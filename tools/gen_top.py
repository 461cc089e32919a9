#!/usr/bin/env python3
"""Types out spice/ram16x16.spice and spice/wires.spice, the regular top-level netlists."""
import pathlib

BITS = 16
WORDS = 16
ROOT = pathlib.Path(__file__).resolve().parent.parent

# Each block has its own rail in ram16x16_core, so that the power and standby
# testbenches can feed each one from its own source. ram16x16 ties them to VDD.
BLOCK_OF_RAIL = {"VDDCOL": "column", "VDDROW": "rowdec", "VDDWD": "wdrv",
                 "VDDDL": "dline", "VDDCT": "ctrl"}
RAILS = tuple(BLOCK_OF_RAIL)


# Wire estimates in fF, about 0.15 fF/um of metal over the planned lengths.
# Wordlines, bitlines and write wordlines run inside the drawn column, whose
# extraction carries their wire, so they have no entry here.
WIRE_FF = {
    "SO": 8,       # column foot to the output register
    "PRE_N": 14,   # across 16 columns
    "WLEN": 30,    # to the decoder, 16 write drivers and the delay line
    "WP": 15,      # delay line to 16 write drivers
    "WEQ": 15,
    "DQ": 8,
    "AQ": 8,
    "SHORT": 5,    # CEQ, WBOOST, WSTART
}


def words(names):
    return " ".join(names)


def signal_pins():
    """The macro's signal pins in port order, ahead of its supplies."""
    return (["CLK", "CE", "WE"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(BITS)]
            + [f"Q{i}" for i in range(BITS)] + ["PW0", "PW1", "PW2", "AS0", "AS1"])


def core():
    a = [f"A{i}" for i in range(4)]
    d = [f"D{i}" for i in range(BITS)]
    q = [f"Q{i}" for i in range(BITS)]
    so = [f"SO{i}" for i in range(BITS)]
    aq = [f"AQ{i}" for i in range(4)]
    dq = [f"D{i}Q" for i in range(BITS)]
    wl = [f"WL{i}" for i in range(WORDS)]
    pins = signal_pins() + list(RAILS) + ["VSS"]
    lines = [
        f".subckt ram16x16_core {words(pins)}",
        "",
        "* CONTROL",
        f"XCTRL CLK CE WE {words(a)} {words(d)} {words(so)} {words(aq)} WEQ {words(dq)} "
        f"CEQ PRE_N WLEN WBOOST WSTART {words(q)} VDDCT VSS ctrl",
        "",
        "* ROW DECODER",
        f"XROW {words(aq)} WLEN WBOOST {words(wl)} VDDROW VSS rowdec",
        "",
        "* PULSE DELAY LINE",
        "XDLINE WSTART WLEN PW0 PW1 PW2 WEQ WP VDDDL VSS dline",
        "",
        "* WRITE DRIVERS AND COLUMNS",
    ]
    for bit in range(BITS):
        lines.append(f"XWD{bit} D{bit}Q WEQ WLEN WP AS0 AS1 BL{bit} WWLA{bit} WWLB{bit} VDDWD VSS wdrv")
        lines.append(f"XCOL{bit} BL{bit} {words(wl)} WWLA{bit} WWLB{bit} PRE_N SO{bit} VDDCOL VSS column")
    lines += [
        "",
        "* WIRE LOADS",
        f"XWIRES {words(wire_ports())} VSS wires",
        ".ends ram16x16_core",
    ]
    return lines


def top():
    signals = signal_pins()
    lines = ["* ram16x16 top level, typed out by tools/gen_top.py", ""]
    lines += core()
    lines += [
        "",
        f".subckt ram16x16 {words(signals)} VDD VSS",
        f"XCORE {words(signals)} {words(['VDD'] * len(RAILS))} VSS ram16x16_core",
        ".ends ram16x16",
        "",
    ]
    return "\n".join(lines)


def wire_nets():
    nets = []
    for bit in range(BITS):
        nets.append((f"SO{bit}", WIRE_FF["SO"]))
        nets.append((f"D{bit}Q", WIRE_FF["DQ"]))
    for index in range(4):
        nets.append((f"AQ{index}", WIRE_FF["AQ"]))
    for name in ("PRE_N", "WLEN", "WP", "WEQ"):
        nets.append((name, WIRE_FF[name]))
    for name in ("CEQ", "WBOOST", "WSTART"):
        nets.append((name, WIRE_FF["SHORT"]))
    return nets


def wire_ports():
    return [net for net, _ in wire_nets()]


def wires():
    lines = [
        "* estimated wire loads of the top level, typed out by tools/gen_top.py",
        f".subckt wires {words(wire_ports())} VSS",
    ]
    for net, farad in wire_nets():
        lines.append(f"CW_{net} {net} VSS {farad}f")
    lines += [".ends wires", ""]
    return "\n".join(lines)


def outputs():
    return {"spice/ram16x16.spice": top(), "spice/wires.spice": wires()}


def main():
    for path, text in outputs().items():
        (ROOT / path).write_text(text)


if __name__ == "__main__":
    main()
