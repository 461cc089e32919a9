#!/usr/bin/env python3
"""Types out the whole-macro testbenches in bench/ from their cycle programs."""
import pathlib

import gen_top

ROOT = pathlib.Path(__file__).resolve().parent.parent
BITS = 16
PERIOD = 200e-9
FIRST_RISE = 200e-9
EDGE = 2e-9
SETUP = 40e-9
CHECKER = 0x5555


class Program:
    """A list of cycles, one per CLK rise after the first, and what each samples."""

    def __init__(self):
        self.cycles = []

    def cycle(self, ce=1, we=0, address=0, data=0):
        self.cycles.append({"ce": ce, "we": we, "address": address, "data": data})

    def write(self, address, data):
        self.cycle(we=1, address=address, data=data)

    def read(self, address):
        self.cycle(we=0, address=address, data=0)

    def idle(self, count=1):
        for _ in range(count):
            self.cycle(ce=0)

    def expected_reads(self):
        """(check time, word) for every read: Q is taken at the rise that ends the read."""
        memory = {}
        checks = []
        awake = False
        previous_ce = 0
        for index, cycle in enumerate(self.cycles):
            active = cycle["ce"] and previous_ce
            previous_ce = cycle["ce"]
            if not active:
                continue
            if cycle["we"]:
                memory[cycle["address"]] = cycle["data"]
            else:
                if cycle["address"] not in memory:
                    raise ValueError(f"cycle {index} reads word {cycle['address']} before any write")
                checks.append((rise(index + 1) + 0.6 * PERIOD, memory[cycle["address"]]))
            awake = True
        if not awake:
            raise ValueError("the program never wakes the macro")
        return checks


def rise(index):
    return FIRST_RISE + index * PERIOD


def clock_source(end):
    points = [(0.0, 1)]
    time = FIRST_RISE - PERIOD / 2
    level = 1
    while time < end:
        points.append((time, level))
        level = 1 - level
        points.append((time + EDGE, level))
        time += PERIOD / 2
    return points


def pin_source(values, scheme):
    """Edges of one input pin, one value per cycle.

    In the scheme "limits" the pin takes the inverse of the coming value at exactly the
    CLK rise and the coming value only SETUP before the rise that samples it, so both the
    zero hold time and the setup time at the pins are exercised. In "early" the pin moves
    5 ns after the rise before the one that samples it, and in "mid" half a period before.
    """
    points = [(0.0, values[0])]
    level = values[0]
    for index, value in enumerate(values):
        if index == 0:
            continue
        sample = rise(index)
        if scheme == "limits":
            moves = [(sample - PERIOD, 1 - value), (sample - SETUP, value)]
        elif scheme == "early":
            moves = [(sample - PERIOD + 5e-9, value)]
        else:
            moves = [(sample - PERIOD / 2, value)]
        for time, new in moves:
            if new != level:
                points.append((time, level))
                points.append((time + EDGE, new))
                level = new
    return points


def pwl(points):
    return " ".join(f"{time * 1e9:.3f}n {{{level}*vdd}}" for time, level in points)


def deck(title, program, scheme, pw=7, assist=3, windows=(), extra=(), contents=None, saves=()):
    """A whole-macro deck. With windows, each block is fed from its own rail source
    and the deck prints each block's average current over every window. contents gives
    the power-up value of each word (power_up_word by default), and saves adds vectors."""
    cycles = program.cycles
    checks = program.expected_reads()
    end = rise(len(cycles)) + PERIOD if checks else rise(len(cycles))
    end = max([end] + [stop for _, _, stop in windows])
    split = bool(windows)
    signals = gen_top.signal_pins()
    lines = [title, "", "* SUPPLY"]
    if split:
        lines.append("* one source for each block, all at the same voltage")
        for rail in gen_top.RAILS:
            lines.append(f"V{rail} {rail} 0 {{vdd}}")
        lines += ["", "* MACRO", "XRAM " + " ".join(signals + list(gen_top.RAILS) + ["0"]) + " ram16x16_core"]
        prefix = "xram"
    else:
        lines += ["VDD VDD 0 {vdd}", "", "* MACRO", "XRAM " + " ".join(signals + ["VDD", "0"]) + " ram16x16"]
        prefix = "xram.xcore"
    lines += ["", "* CLOCK AND INPUTS", "* 1 kOhm sources with 2 ns edges"]
    sources = {"CLK": clock_source(end)}
    sources["CE"] = pin_source([c["ce"] for c in cycles] + [cycles[-1]["ce"]], "early")
    sources["WE"] = pin_source([c["we"] for c in cycles] + [0], scheme)
    for bit in range(4):
        sources[f"A{bit}"] = pin_source([(c["address"] >> bit) & 1 for c in cycles] + [0], scheme)
    for bit in range(BITS):
        sources[f"D{bit}"] = pin_source([(c["data"] >> bit) & 1 for c in cycles] + [0], scheme)
    for name, points in sources.items():
        lines.append(f"V{name} {name}_SRC 0 pwl({pwl(points)})")
        lines.append(f"R{name} {name}_SRC {name} 1k")
    lines += ["", "* TRIM PINS"]
    for bit in range(3):
        lines.append(f"VPW{bit} PW{bit} 0 {{{(pw >> bit) & 1}*vdd}}")
    for bit in range(2):
        lines.append(f"VAS{bit} AS{bit} 0 {{{(assist >> bit) & 1}*vdd}}")
    lines += ["", "* OUTPUT LOAD"]
    for bit in range(BITS):
        lines.append(f"CQ{bit} Q{bit} 0 20f")
    lines += ["", ".include spice/wires.spice", ".include spice/rowdec.spice", ".include spice/ram16x16.spice", ""]
    contents = contents or power_up_word
    lines += initial_contents(prefix, contents)
    lines += [".option method=gear", ".csparam half={vdd/2}",
              "* The cells' values at the operating point are counted among the bit errors below.", ""]
    outputs = " ".join(f"v(Q{bit})" for bit in range(BITS))
    currents = " ".join(f"i(V{rail})" for rail in gen_top.RAILS) if split else "i(VDD)"
    starts = start_states(prefix, contents)
    cells = " ".join(node for node, _ in starts)
    lines.append(" ".join([f".save {outputs} {currents}"] + list(saves) + [cells]))
    lines.append(f".tran 0.5n {end * 1e9:.1f}n 0 4n")
    lines += ["", ".control", "set num_threads=1", "run"]
    for name, start, stop in windows:
        lines += window_measures(name, start, stop)
    lines += list(extra)
    lines.append("let errors = 0")
    lines.append("* each cell that does not start at its power-up contents")
    for node, value in starts:
        lines.append(f"let errors = errors + abs(({node}[0] gt $&half) - {value})")
    lines.append("* each bit read wrong")
    for number, (time, word) in enumerate(checks):
        for bit in range(BITS):
            lines.append(f"meas tran c{number}_{bit} find v(Q{bit}) at={time * 1e9:.1f}n")
            lines.append(f"let errors = errors + abs((c{number}_{bit} gt $&half) - {(word >> bit) & 1})")
    lines.append("echo \"bit_errors = $&errors\"")
    lines.append(f"echo \"bits_read = {len(checks) * BITS}\"")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def window_measures(name, start, stop):
    """Average current of each block over one window, in uA, their sum, and for
    windows of whole write-and-read pairs each block's charge per pair in pC."""
    lines = []
    total = []
    pair_us = (stop - start) / round((stop - start) / (2 * PERIOD)) * 1e6
    for rail in gen_top.RAILS:
        block = gen_top.BLOCK_OF_RAIL[rail]
        lines.append(f"meas tran {name}_{block}_a avg i(V{rail}) from={start * 1e9:.1f}n to={stop * 1e9:.1f}n")
        lines.append(f"let i_{name}_{block}_ua = -{name}_{block}_a*1e6")
        lines.append(f"echo \"i_{name}_{block}_ua = $&i_{name}_{block}_ua\"")
        if name != "standby":
            charge = f"q_{name}_{block}_pc"
            lines.append(f"let {charge} = i_{name}_{block}_ua*{pair_us:.4g}")
            lines.append(f"echo \"{charge} = $&{charge}\"")
        total.append(f"i_{name}_{block}_ua")
    lines.append(f"let i_{name}_ua = {' + '.join(total)}")
    lines.append(f"echo \"i_{name}_ua = $&i_{name}_ua\"")
    if name != "standby":
        lines.append(f"let q_{name}_pc = i_{name}_ua*{pair_us:.4g}")
        lines.append(f"echo \"q_{name}_pc = $&q_{name}_pc\"")
    return lines


def woken():
    """A program that starts in standby and spends one cycle waking the macro."""
    program = Program()
    program.idle()
    program.cycle(ce=1)
    return program


def power_up_word(word):
    """Fixed power-up contents, so that no cell starts at its metastable point."""
    return 0x0F0F if word % 2 else 0xF0F0


def start_states(prefix, contents):
    """(vector of each cell's q, the bit that it starts with)."""
    return [(f"v({prefix}.xcol{bit}.x{word}_q)", (contents(word) >> bit) & 1)
            for word in range(16) for bit in range(BITS)]


def initial_contents(prefix, contents):
    """The power-up state: each cell's q, by its name in the extracted column, which is flat,
    and ctrl's registers as in bench/ctrl_timing.sp.

    ngspice holds each .ic node through the operating point, and each held node costs time
    in every iteration of it. With q and qb of every cell and ctrl left free, the whole macro
    needed gmin stepping and about 460 s at ss; with q alone and ctrl's state, Newton's
    method converges in about 90 iterations and 46 s at tt. The cell sets qb itself."""
    lines = ["* POWER-UP CONTENTS"]
    for word in range(16):
        value = contents(word)
        states = [f"v({prefix}.xcol{bit}.x{word}_q)={'{vdd}' if (value >> bit) & 1 else 0}"
                  for bit in range(BITS)]
        lines.append(".ic " + " ".join(states))
    ctrl = f"{prefix}.xctrl"
    lines.append("* ctrl in standby: the CE, ACT and WE registers low, each output bit high")
    lines.append(".ic " + " ".join(f"v({ctrl}.{flop}.m)=0 v({ctrl}.{flop}.s)={{vdd}}"
                                   for flop in ("xrac", "xrce", "xrwe")))
    for bit in range(BITS):
        lines.append(f".ic v({ctrl}.xq{bit}.x)={{vdd}} v({ctrl}.xq{bit}.xb)=0")
    lines.append("")
    return lines


def pattern():
    program = woken()
    for word in range(16):
        program.write(word, CHECKER if word % 2 == 0 else CHECKER ^ 0xFFFF)
    for word in range(16):
        program.read(word)
    inverted = (0, 5, 10, 15)
    for word in inverted:
        program.write(word, CHECKER ^ 0xFFFF if word % 2 == 0 else CHECKER)
    for word in inverted:
        program.read(word)
    return program


def corners():
    program = woken()
    program.write(12, 0xFFFF)
    program.write(3, 0x0000)
    program.read(12)
    program.read(3)
    program.write(3, CHECKER)
    program.read(3)
    program.write(12, CHECKER ^ 0xFFFF)
    program.read(3)
    program.read(12)
    return program


def standby():
    program = woken()
    program.write(10, 0xFFFF)
    program.read(10)
    program.write(5, 0x0000)
    program.idle(6)
    program.cycle(ce=1)
    program.read(5)
    program.read(10)
    return program


def power():
    program = woken()
    windows = []
    for name, data in (("ones", 0xFFFF), ("zeros", 0x0000), ("checker", CHECKER)):
        program.write(1, data)
        start = rise(len(program.cycles))
        for _ in range(2):
            program.read(1)
            program.write(2, data)
        windows.append((name, start, rise(len(program.cycles))))
    program.read(2)
    return program, windows


# Lowest WWLB that counts as a kick, on a column whose cells store 0: the write driver's
# budget asks that the trimmed AS code reach it within WP at ss, sf and fs, 0 C.
KICK_FLOOR = -0.060
ASSIST_WORDS = (0, 1, 2, 3)


def assist_program():
    """Writes of 0xFFFF into words 0, 1 and 2 back to back, a read, a write of 0xFFFF into
    word 3 right after it, and the reads of all four."""
    program = woken()
    for word in ASSIST_WORDS[:3]:
        program.write(word, 0xFFFF)
    program.read(0)
    program.write(3, 0xFFFF)
    for word in ASSIST_WORDS[1:]:
        program.read(word)
    return program


def kick_measures(program):
    """For each write of 1 and each column, the lowest WWLB while that column's write driver
    holds its buffered WP (wp_local) above VDD/2, from the CLK fall that starts the write's
    access phase to the next CLK fall: the kick can only land there. A write whose pulse
    never reaches the driver leaves its column at 0 V, a lost kick. The same lowest level
    while the delay line's own WP is above VDD/2 is printed beside it, with no count."""
    lines = ["let wp_high = v(xram.xcore.wp) gt $&half",
             f"let kick_floor = {KICK_FLOOR}",
             "let kicks_lost = 0",
             "let kick_highest = -1",
             "let shared_highest = -1"]
    for bit in range(BITS):
        lines.append(f"let kick{bit} = v(xram.xcore.wwlb{bit}) * (v(xram.xcore.xwd{bit}.wp_local) gt $&half)")
        lines.append(f"let shared{bit} = v(xram.xcore.wwlb{bit}) * wp_high")
    for index, cycle in enumerate(program.cycles):
        if not (cycle["we"] and cycle["ce"] and cycle["data"]):
            continue
        start, stop = rise(index) + PERIOD / 2, rise(index + 1) + PERIOD / 2
        window = f"from={start * 1e9:.1f}n to={stop * 1e9:.1f}n"
        for bit in range(BITS):
            name, shared = f"k{index}_{bit}", f"s{index}_{bit}"
            lines += [f"meas tran {name} min kick{bit} {window}",
                      f"meas tran {shared} min shared{bit} {window}",
                      f"let kicks_lost = kicks_lost + ({name} gt kick_floor)",
                      f"if {name} > kick_highest",
                      f"let kick_highest = {name}",
                      "end",
                      f"if {shared} > shared_highest",
                      f"let shared_highest = {shared}",
                      "end"]
    lines += ["let kick_highest_mv = kick_highest*1e3",
              "let shared_highest_mv = shared_highest*1e3",
              "echo \"kicks_lost = $&kicks_lost\"",
              "echo \"kick_highest_mv = $&kick_highest_mv\"",
              "echo \"shared_highest_mv = $&shared_highest_mv\""]
    return lines


def assist_deck(pw, assist):
    """The whole macro at codes pw and assist, every cell of the written words starting at 0."""
    program = assist_program()
    saves = ["v(xram.xcore.wp)"] + [f"v(xram.xcore.wwlb{bit}) v(xram.xcore.xwd{bit}.wp_local)"
                                    for bit in range(BITS)]
    return deck(f"whole macro, writes of 0xFFFF back to back and after a read at PW {pw} and AS {assist}, "
                "typed out by tools/gen_macro.py", program, scheme="early", pw=pw, assist=assist,
                extra=kick_measures(program), saves=saves,
                contents=lambda word: 0 if word in ASSIST_WORDS else power_up_word(word))


def outputs():
    texts = {}
    texts["bench/macro_pattern.sp"] = deck(
        "whole macro, checkerboard into 16 words, inverse into 4, typed out by tools/gen_macro.py",
        pattern(), scheme="mid")
    texts["bench/macro_corners.sp"] = deck(
        "whole macro, both data values, reads right after writes of the opposite data, "
        "WE, A and D at the setup and hold limits, typed out by tools/gen_macro.py",
        corners(), scheme="limits")
    program = standby()
    texts["bench/standby.sp"] = deck(
        "whole macro in standby after writes of 0x0000 and 0xFFFF, typed out by tools/gen_macro.py",
        program, scheme="mid", windows=[("standby", rise(6), rise(10))],
        extra=[])
    program, windows = power()
    # the largest of the three data patterns
    extra = ["let i_avg_ua = i_ones_ua",
             "if i_zeros_ua > i_avg_ua",
             "let i_avg_ua = i_zeros_ua",
             "end",
             "if i_checker_ua > i_avg_ua",
             "let i_avg_ua = i_checker_ua",
             "end",
             "echo \"i_avg_ua = $&i_avg_ua\""]
    texts["bench/power.sp"] = deck(
        "whole macro at 5 MHz, alternating read and write of 0xFFFF, 0x0000 and a checkerboard, "
        "deepest assist, typed out by tools/gen_macro.py",
        program, scheme="mid", windows=windows, extra=extra)
    return texts


def main():
    for path, text in outputs().items():
        (ROOT / path).write_text(text)


if __name__ == "__main__":
    main()
