#!/usr/bin/env python3
"""model testbench: block simulations give the parameters of model/ram16x16_model.sv at the
corner that signoff sets, Icarus runs the model with them, and the transistor read and the
column write grid at the same corner are compared with its predictions."""
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import columnsim  # noqa: E402
import gen_write  # noqa: E402
import modelfit  # noqa: E402

MODEL = ROOT / "model" / "ram16x16_model.sv"
TESTBENCH = ROOT / "bench" / "model_tb.sv"
READ_DECK = ROOT / "bench" / "read_access.sp"
GENERATOR = "tools/model_bench.py"
SO_LOAD = "10f"          # the load on SO in bench/read_access.sp
WORDLINE_WIRE = 2.35e-15  # F per column, from the extracted column
DLINE_LOAD = ROOT / "bench" / "wp_load.spice"  # the 16 local WP buffers and the wire, as in bench/dline_range.sp
TIMEOUT = 900


class BenchError(RuntimeError):
    pass


# RUNS

class Corner:
    def __init__(self):
        self.folder = pathlib.Path(columnsim.environment("SIGNOFF_DIR"))
        self.header = columnsim.environment("SIGNOFF_HEADER")
        self.netlist = columnsim.environment("SIGNOFF_NETLIST")
        self.vdd = float(columnsim.environment("SIGNOFF_VDD"))
        self.temp = float(columnsim.environment("SIGNOFF_TEMP"))
        self.extracted = "extracted by Magic" in pathlib.Path(self.netlist).read_text()
        (self.folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")

    def names(self, text):
        """Cell nodes of the column under their flat names when it is extracted."""
        return columnsim.extracted_names(text) if self.extracted else text

    def run(self, name, title, body):
        """Runs one deck; returns ngspice's output."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"{title}\n.include {self.header}\n.include {self.netlist}\n\n"
                        + self.names(body) + ".end\n")
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True,
                                    text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise BenchError(f"ngspice timed out on {deck.name}") from None
        output = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(output)
        if result.returncode != 0 or re.search(r"^\s*error|\berror:", output, re.I | re.M):
            raise BenchError(f"ngspice failed on {deck.name}: see {name}.log")
        return output

    def table(self, name, columns):
        return modelfit.read_table(self.folder / name, columns)


def control(*lines):
    return "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n" + "\n".join(lines) + "\nquit\n.endc\n"


# READ CURRENT OF ONE CELL

def cell_current(corner):
    vdd = corner.vdd
    body = f"""VDD VDD 0 {vdd}
VBL BL 0 {vdd}
VWL WL 0 0
VWA WWLA 0 0
VWB WWLB 0 {vdd}
XCELL BL WL WWLA WWLB VDD 0 bitcell
.nodeset v(xcell.q)=0 v(xcell.qb)={vdd}
""" + control(
        f"dc VWL 0 {vdd} 0.005",
        "let gate = v(wl)", "let current = i(vbl)",
        "wrdata cell_gate.txt gate current",
        f"alter VWL dc = {vdd}",
        f"dc VBL {vdd} 0 -0.005",
        "let drain = v(bl)", "let current = i(vbl)",
        "wrdata cell_drain.txt drain current")
    corner.run("cell", "read current of one cell storing 0", body)
    gate = corner.table("cell_gate.txt", ["gate", "current"])
    drain = corner.table("cell_drain.txt", ["drain", "current"])
    i_read, v_t, v_n = modelfit.fit_ekv(gate["gate"], gate["current"], vdd)
    early = modelfit.early_voltage(drain["drain"], drain["current"], vdd)
    # the share of the current that the drain level leaves once the Early slope is taken out
    residual = abs(drain["current"]) / (i_read * (1.0 + (drain["drain"] - vdd) / early))
    return {"i_read": i_read, "v_t_read": v_t, "v_n_read": v_n, "v_early_read": early,
            "v_ds_read": modelfit.saturation_voltage(drain["drain"], residual)}


# KEEPER AND SENSE INVERTER

def column_nodesets(instance, vdd):
    states = " ".join(f"v({instance}.x{index}.q)={vdd} v({instance}.x{index}.qb)=0" for index in range(16))
    return f".nodeset {states}\n"


def sense_stage(corner):
    """Keeper and sense devices of the column, with every wordline low and BL and SO forced."""
    vdd = corner.vdd
    ground = " ".join(["0"] * 16)
    body = f"""VDD VDD 0 {vdd}
VBL BL 0 {vdd}
VSO SO 0 0
VPRE PRE_N 0 {vdd}
VWB WWLB 0 {vdd}
XCOL BL {ground} 0 WWLB PRE_N SO VDD 0 column
CSO SO 0 {SO_LOAD}
{column_nodesets("xcol", vdd)}""" + control(
        f"dc VBL 0 {vdd} 0.005",
        "let level = v(bl)", "let keeper = i(vbl)", "let pull_up = i(vso)",
        "wrdata sense_low.txt level keeper pull_up",
        f"alter VSO dc = {vdd}",
        f"dc VBL 0 {vdd} 0.005",
        "let level = v(bl)", "let pull_down = -i(vso)",
        "wrdata sense_high.txt level pull_down",
        "alter VBL dc = 0",
        f"dc VSO 0 {vdd} 0.005",
        "let output = v(so)", "let pull_up = i(vso)",
        "wrdata sense_output.txt output pull_up")
    corner.run("sense", "keeper and sense inverter of the column", body)
    low = corner.table("sense_low.txt", ["level", "keeper", "pull_up"])
    high = corner.table("sense_high.txt", ["level", "pull_down"])
    i_keep = abs(modelfit.value_at(low["level"], low["keeper"], vdd / 2))
    v_ds_keep = modelfit.saturation_voltage(vdd - low["level"], low["keeper"])
    i_p, v_t_p, v_n_p = modelfit.fit_ekv(vdd - low["level"], low["pull_up"], vdd)
    i_n, v_t_n, v_n_n = modelfit.fit_ekv(high["level"], high["pull_down"], vdd)
    output = corner.table("sense_output.txt", ["output", "pull_up"])
    dibl = modelfit.decay_voltage(output["output"], output["pull_up"], vdd / 2)
    return {"i_keep": i_keep, "v_ds_keep": v_ds_keep,
            "i_sense_p": i_p, "v_t_sense_p": v_t_p, "v_n_sense_p": v_n_p, "v_dibl_sense_p": dibl,
            "i_sense_n": i_n, "v_t_sense_n": v_t_n, "v_n_sense_n": v_n_n}


def capacitances(corner):
    """Bitline, SO and their couplings from the charge that the sources deliver over 5 ps ramps,
    each short enough that the device currents add little charge. The stored 0 of cell 0 and its
    wordline rise first (coupling into BL), then BL falls with the wordline high (bitline, and
    coupling into SO), then SO rises with BL at ground."""
    vdd = corner.vdd
    ground = " ".join(["0"] * 15)
    states = column_nodesets("xcol", vdd).replace(".nodeset ", "").replace(
        f"v(xcol.x0.q)={vdd} v(xcol.x0.qb)=0", f"v(xcol.x0.q)=0 v(xcol.x0.qb)={vdd}")
    body = f"""VDD VDD 0 {vdd}
VWL WL0 0 pwl(0 0 1n 0 1.005n {vdd})
VBL BL 0 pwl(0 {vdd} 3n {vdd} 3.005n 0)
VSO SO 0 pwl(0 0 5n 0 5.005n {vdd})
VPRE PRE_N 0 {vdd}
VWB WWLB 0 {vdd}
XCOL BL WL0 {ground} 0 WWLB PRE_N SO VDD 0 column
CSO SO 0 {SO_LOAD}
.ic {states}
.option method=gear
.tran 0.5p 5.1n
.meas tran charge_wl_bl integ i(VBL) from=0.999n to=1.015n
.meas tran charge_bl integ i(VBL) from=2.999n to=3.015n
.meas tran charge_bl_so integ i(VSO) from=2.999n to=3.015n
.meas tran charge_so integ i(VSO) from=4.999n to=5.015n
""" + control("run")
    output = corner.run("capacitance", "bitline and SO capacitance of the column", body)
    charges = modelfit.parse_measures(output, ("charge_wl_bl", "charge_bl", "charge_bl_so", "charge_so"))
    return {name: abs(charges["charge_" + name[2:]]) / vdd for name in ("c_bl", "c_so", "c_wl_bl", "c_bl_so")}


# WORDLINE

def wordline(corner):
    """Decoder driving a wordline of 16 cells and their wire: a read cycle, then a write with the boost."""
    vdd = corner.vdd
    loads = "\n".join(f"XL{index} VDD WL0 0 VDD VDD 0 bitcell" for index in range(16))
    outputs = " ".join(f"WL{index}" for index in range(16))
    body = f"""VDD VDD 0 {vdd}
VEN EN_SRC 0 pwl(0 0 14n 0 16n {vdd} 114n {vdd} 116n 0 214n 0 216n {vdd} 314n {vdd} 316n 0)
REN EN_SRC WLEN 1k
VBST BST_SRC 0 pwl(0 0 229n 0 231n {vdd} 314n {vdd} 316n 0)
RBST BST_SRC WBOOST 1k
.include {ROOT / "spice" / "rowdec.spice"}
XROW 0 0 0 0 WLEN WBOOST {outputs} VDD 0 rowdec
{loads}
CWL WL0 0 {16 * WORDLINE_WIRE:.4g}
.option method=gear
.save v(wlen) v(wl0)
.tran 0.2n 320n
.meas tran enable when v(wlen)={vdd / 2} rise=1
.meas tran rise50 when v(wl0)={0.5 * vdd} rise=1
.meas tran rise80 when v(wl0)={0.8 * vdd} rise=1
.meas tran rise95 when v(wl0)={0.95 * vdd} rise=1
.meas tran boosted max v(wl0) from=240n to=314n
""" + control("run")
    output = corner.run("wordline", "wordline of a read and of a write", body)
    edges = modelfit.parse_measures(output, ("enable", "rise50", "rise80", "rise95", "boosted"))
    return {"t_wlen_wl": edges["rise50"] - edges["enable"],
            "t_wl_rise": edges["rise80"] - edges["rise50"],
            "t_wl_settle": edges["rise95"] - edges["rise80"]}, edges["boosted"]


# WRITE PULSE AND ASSIST

def pulse_widths(corner):
    vdd = corner.vdd
    lines = [f".include {DLINE_LOAD}", f"VDD VDD 0 {vdd}", f"VHI HI 0 {vdd}", "VLO LO 0 0",
             f"VCE CES 0 {vdd}", "RCE CES CE 1k",
             f"VWL WLS 0 pwl(0 0 98n 0 100n {vdd} 290n {vdd} 292n 0)", "RWL WLS WLEN 1k",
             f"VWS WSS 0 pwl(0 0 128n 0 130n {vdd} 290n {vdd} 292n 0)", "RWS WSS WSTART 1k"]
    for code in range(8):
        bits = " ".join("HI" if (code >> bit) & 1 else "LO" for bit in range(3))
        lines.append(f"X{code} WSTART WLEN {bits} CE WP{code} VDD 0 dline")
        lines.append(f"XL{code} WP{code} VDD 0 wp_load")
    lines += [".save v(wstart) " + " ".join(f"v(wp{code})" for code in range(8)), ".tran 0.5n 290n"]
    for code in range(8):
        lines.append(f".meas tran width{code} trig v(wp{code}) val={vdd / 2} rise=1 "
                     f"targ v(wp{code}) val={vdd / 2} fall=1")
    lines.append(f".meas tran delay trig v(wstart) val={vdd / 2} rise=1 targ v(wp0) val={vdd / 2} rise=1")
    output = corner.run("pulse", "write pulse width of every code", "\n".join(lines) + "\n" + control("run"))
    widths = modelfit.parse_measures(output, tuple(f"width{code}" for code in range(8)) + ("delay",))
    return {f"t_pw{code}": widths[f"width{code}"] for code in range(8)}, widths["delay"]


def assist_depths(corner, pulses, start_delay):
    """Lowest WWLB of each AS code on a column of 1s and a column of 0s, one write cycle per code
    with the phase timing of the column write testbench (tools/gen_write.py) and the longest pulse."""
    vdd = corner.vdd
    (begin, end), _ = gen_write.ACCESS
    pulse_start = begin + gen_write.START_DELAY + start_delay * 1e9
    pulse_end = min(pulse_start + pulses["t_pw7"] * 1e9, end)
    enable, pulse, code0, code1 = ["0 0"], ["0 0"], ["0 0"], ["0 0"]
    for code in range(4):
        start = 200 * code
        enable += [f"{start + begin}n 0", f"{start + begin + 2}n {vdd}", f"{start + end}n {vdd}",
                   f"{start + end + 2}n 0"]
        pulse += [f"{start + pulse_start:.3f}n 0", f"{start + pulse_start + 2:.3f}n {vdd}",
                  f"{start + pulse_end:.3f}n {vdd}", f"{start + pulse_end + 2:.3f}n 0"]
        for bits, bit in ((code0, 0), (code1, 1)):
            level = vdd if (code >> bit) & 1 else 0
            bits += [f"{start + 2}n {bits[-1].split()[1]}", f"{start + 4}n {level}"]
    ground = " ".join(["0"] * 16)
    ones = " ".join(f"v(xcolone.x{index}.q)={vdd} v(xcolone.x{index}.qb)=0" for index in range(16))
    zeros = " ".join(f"v(xcolzero.x{index}.q)=0 v(xcolzero.x{index}.qb)={vdd}" for index in range(16))
    measures = []
    for code in range(4):
        start = 200 * code
        for data in ("one", "zero"):
            measures.append(f".meas tran depth{code}_{data} min v(wwlb_{data}) from={start + begin}n "
                            f"to={start + 200}n")
    body = f"""VDD VDD 0 {vdd}
VD D_SRC 0 {vdd}
RD D_SRC D 1k
VWE WE 0 {vdd}
VPRE PRE_N 0 {vdd}
VLEN LEN_SRC 0 pwl({" ".join(enable)})
RLEN LEN_SRC WLEN 1k
VWP WP_SRC 0 pwl({" ".join(pulse)})
RWP WP_SRC WP 1k
VA0 AS0_SRC 0 pwl({" ".join(code0)})
RA0 AS0_SRC AS0 1k
VA1 AS1_SRC 0 pwl({" ".join(code1)})
RA1 AS1_SRC AS1 1k
XWONE D WE WLEN WP AS0 AS1 BL_ONE WWLA_ONE WWLB_ONE VDD 0 wdrv
XCOLONE BL_ONE {ground} WWLA_ONE WWLB_ONE PRE_N SO_ONE VDD 0 column
CSO_ONE SO_ONE 0 {SO_LOAD}
XWZERO D WE WLEN WP AS0 AS1 BL_ZERO WWLA_ZERO WWLB_ZERO VDD 0 wdrv
XCOLZERO BL_ZERO {ground} WWLA_ZERO WWLB_ZERO PRE_N SO_ZERO VDD 0 column
CSO_ZERO SO_ZERO 0 {SO_LOAD}
.ic {ones}
.ic {zeros}
.option method=gear
.save v(wwlb_one) v(wwlb_zero)
.tran 0.5n 800n
""" + "\n".join(measures) + "\n" + control("run")
    output = corner.run("assist", "assist depth of every code, column of 1s and column of 0s", body)
    names = tuple(f"depth{code}_{data}" for code in range(4) for data in ("one", "zero"))
    depths = modelfit.parse_measures(output, names)
    parameters = {}
    for code in range(4):
        parameters[f"v_as{code}_ones"] = depths[f"depth{code}_one"]
    for code in range(4):
        parameters[f"v_as{code}_zeros"] = depths[f"depth{code}_zero"]
    return parameters


# WRITE THRESHOLDS OF ONE CELL

def cell_scan(corner, name, title, boosted, cases, write_one):
    """One bit cell per case, each with its own write pulse. cases are (width s, WWLB level V);
    write_one selects a write of 1 (WWLB taken to the level for the width) against a write of 0
    (WWLA high for the width). Returns whether each cell took the new value."""
    vdd = corner.vdd
    lines = [f"VDD VDD 0 {vdd}",
             f"VWL WL_SRC 0 pwl(0 0 5n 0 7n {vdd} 10n {vdd} 12n {boosted:.4f} 150n {boosted:.4f} 152n 0)",
             f"VBL BL_SRC 0 {vdd if write_one else 0}"]
    states = []
    for index, (width, level) in enumerate(cases):
        end = 22 + width * 1e9
        if write_one:
            lines.append(f"VA{index} WWLA{index} 0 0")
            lines.append(f"VB{index} WB{index} 0 pwl(0 {vdd} 20n {vdd} 22n {level:.4f} {end:.3f}n {level:.4f} "
                         f"{end + 2:.3f}n {vdd})")
            lines.append(f"RB{index} WB{index} WWLB{index} 1k")
            states.append(f"v(xc{index}.q)=0 v(xc{index}.qb)={vdd}")
        else:
            lines.append(f"VA{index} WA{index} 0 pwl(0 0 20n 0 22n {vdd} {end:.3f}n {vdd} {end + 2:.3f}n 0)")
            lines.append(f"RA{index} WA{index} WWLA{index} 1k")
            lines.append(f"VB{index} WWLB{index} 0 {vdd}")
            states.append(f"v(xc{index}.q)={vdd} v(xc{index}.qb)=0")
        lines.append(f"RW{index} WL_SRC WL{index} 1k")
        lines.append(f"RL{index} BL_SRC BL{index} 1k")
        lines.append(f"XC{index} BL{index} WL{index} WWLA{index} WWLB{index} VDD 0 bitcell")
        lines.append(f".meas tran q{index} find v(xc{index}.q) at=200n")
    lines.append(".ic " + " ".join(states))
    lines += [".option method=gear", ".save " + " ".join(f"v(xc{index}.q)" for index in range(len(cases))),
              ".tran 0.2n 201n"]
    output = corner.run(name, title, "\n".join(lines) + "\n" + control("run"))
    levels = modelfit.parse_measures(output, tuple(f"q{index}" for index in range(len(cases))))
    if write_one:
        return [levels[f"q{index}"] > vdd / 2 for index in range(len(cases))]
    return [levels[f"q{index}"] < vdd / 2 for index in range(len(cases))]


def refine(corner, name, title, boosted, values, make_case, write_one, passing_above):
    """A coarse scan, then a fine one across its boundary. Returns the first passing value of
    the fine scan, the least demanding value when every point passes, or None when none does."""
    passes = cell_scan(corner, name + "_coarse", title, boosted, [make_case(v) for v in values], write_one)
    if all(passes):
        return min(values) if passing_above else max(values)
    if not any(passes):
        return None
    failing, passing = modelfit.threshold(values, passes, passing_above)
    fine = [failing + (passing - failing) * (step + 1) / 12 for step in range(12)]
    passes = cell_scan(corner, name + "_fine", title, boosted, [make_case(v) for v in fine], write_one)
    if all(passes):
        return fine[0]
    return modelfit.threshold(fine + [failing], passes + [False], passing_above)[1]


def write_thresholds(corner, boosted, pulses, depths):
    vdd = corner.vdd
    widths = [2e-9 * 1.2 ** step for step in range(22)]
    write0 = refine(corner, "write0", "shortest WWLA pulse that writes 0 into one cell", boosted,
                    widths, lambda width: (width, vdd), False, True)
    levels = [0.35 - 0.035 * step for step in range(22)]
    write1 = refine(corner, "write1_depth", "shallowest WWLB that writes 1 into one cell at the shortest pulse",
                    boosted, levels, lambda level: (pulses["t_pw0"], level), True, False)
    deepest = depths["v_as3_zeros"]
    write1_width = refine(corner, "write1_width", "shortest assist pulse that writes 1 into one cell at the "
                          "deepest code", boosted, widths, lambda width: (width, deepest), True, True)
    # a write that never passes gets a threshold no code reaches
    return {"t_write0_min": 1.0 if write0 is None else write0,
            "v_write1_max": -vdd if write1 is None else write1,
            "t_write1_min": 1.0 if write1_width is None else write1_width}


# CONTROL TIMING

SO_LEADS = (20, 8, 0, -6, -12, -18, -24, -30, -36, -42, -48, -54, -60, -70, -80, -90)  # ns before the CLK rise


def control_timing(corner):
    """ctrl through a wake cycle and a read: CLK fall to WLEN, CLK rise to Q, and the latest SO that
    the output latch takes, from one SO per bit rising at its own lead before the rise that ends
    the read."""
    vdd = corner.vdd
    ports = ("CLK CE 0 0 0 0 0 " + " ".join(["0"] * 16) + " " + " ".join(f"SO{bit}" for bit in range(16))
             + " AQ0 AQ1 AQ2 AQ3 WEQ " + " ".join(f"D{bit}Q" for bit in range(16))
             + " CEQ PRE_N WLEN WBOOST WSTART " + " ".join(f"Q{bit}" for bit in range(16)) + " VDD 0 ctrl")
    lines = [f"VDD VDD 0 {vdd}",
             f"VCLK CLKS 0 pulse({vdd} 0 99n 2n 2n 98n 200n)", "RCLK CLKS CLK 1k",
             f"VCE CES 0 pwl(0 0 299n 0 301n {vdd})", "RCE CES CE 1k",
             "XDUT " + ports,
             "* loads as in bench/ctrl_timing.sp",
             "CWLEN WLEN 0 300f", "CPRE PRE_N 0 150f", "CWEQ WEQ 0 210f", "CCEQ CEQ 0 10f",
             "CWB WBOOST 0 15f", "CWS WSTART 0 10f"]
    lines += [f"CA{bit} AQ{bit} 0 15f" for bit in range(4)]
    lines += [f"CD{bit} D{bit}Q 0 10f" for bit in range(16)]
    lines += [f"CQ{bit} Q{bit} 0 20f" for bit in range(16)]
    lines.append("* SO rises ahead of the rise at 800 ns and falls with PRE_N, as a column's would")
    for bit, lead in enumerate(SO_LEADS):
        rise = 800 - lead
        lines.append(f"VS{bit} SOS{bit} 0 pwl(0 0 {rise - 1}n 0 {rise + 1}n {vdd})")
        lines.append(f"BS{bit} SOG{bit} 0 v=v(sos{bit})*0.5*(1+tanh((v(pre_n)-{vdd / 2})/0.02))")
        lines.append(f"RS{bit} SOG{bit} SO{bit} 10k")
    lines.append("* power-up state of bench/ctrl_timing.sp")
    lines.append(".ic v(xdut.xrac.m)=0 v(xdut.xrac.s)={vdd} v(xdut.xrce.m)=0 v(xdut.xrce.s)={vdd}"
                 .replace("{vdd}", str(vdd)))
    lines.append(f".ic v(xdut.xrwe.m)=0 v(xdut.xrwe.s)={vdd}")
    lines += [f".ic v(xdut.xq{bit}.x)={vdd} v(xdut.xq{bit}.xb)=0" for bit in range(16)]
    lines += [".option method=gear",
              ".save v(clk) v(wlen) " + " ".join(f"v(q{bit})" for bit in range(16)),
              ".tran 1n 920n",
              f".meas tran clk_wlen trig v(clk) val={vdd / 2} fall=1 td=650n targ v(wlen) val={vdd / 2} rise=1 td=650n",
              f".meas tran clk_q trig v(clk) val={vdd / 2} rise=1 td=750n targ v(q0) val={vdd / 2} fall=1 td=750n"]
    lines += [f".meas tran taken{bit} find v(q{bit}) at=900n" for bit in range(16)]
    output = corner.run("control", "control timing of a read", "\n".join(lines) + "\n" + control("run"))
    names = ("clk_wlen", "clk_q") + tuple(f"taken{bit}" for bit in range(16))
    values = modelfit.parse_measures(output, names)
    taken = [values[f"taken{bit}"] < vdd / 2 for bit in range(16)]
    setup = modelfit.latch_setup(SO_LEADS, taken)
    return {"t_clk_wlen": values["clk_wlen"], "t_latch_setup": setup * 1e-9, "t_clk_q": values["clk_q"]}


# TRANSISTOR READ AND WRITE GRID

def transistor_read(corner):
    lines = READ_DECK.read_text().splitlines()
    body = "\n".join(lines[1:]).replace(".include spice/rowdec.spice", f".include {ROOT / 'spice' / 'rowdec.spice'}")
    body = body.replace(".end\n", "").rstrip()
    if body.endswith(".end"):
        body = body[:-4]
    output = corner.run("read_access", "transistor read as bench/read_access.sp", body + "\n")
    return modelfit.parse_measures(output, ("t_access_ns",))["t_access_ns"] * 1e-9


def transistor_grid(corner):
    """Write of 1 then 0 on the column write testbench at every PW and AS, in one ngspice run."""
    vdd = corner.vdd
    body = gen_write.body(0, 0, [0] * 15, "write")
    body = body[:body.index(".control")]
    body = "\n".join(line for line in body.splitlines() if not line.startswith(".tran")) + "\n"
    steps = []
    for pw in columnsim.PW_CODES:
        for assist in columnsim.AS_CODES:
            for bit in range(3):
                steps.append(f"alter vpw{bit} dc = {vdd if (pw >> bit) & 1 else 0}")
            for bit in range(2):
                steps.append(f"alter vas{bit} dc = {vdd if (assist >> bit) & 1 else 0}")
            steps += [f"echo \"grid_case = {pw * 4 + assist}\"", f"tran 0.5n {gen_write.CHECKS[1]}n 0 {gen_write.MAX_STEP}n",
                      "destroy all"]
    output = corner.run("write_grid", "column write of 1 then 0 at every PW and AS", body + control(*steps))
    return modelfit.write_grid(output, vdd)


# MODEL IN ICARUS

def run_model(corner, parameter_file):
    binary = corner.folder / "model.vvp"
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(TESTBENCH)],
                                  capture_output=True, text=True, timeout=TIMEOUT)
        if compiled.returncode != 0:
            raise BenchError("iverilog failed: " + compiled.stderr.strip())
        result = subprocess.run(["vvp", "-n", str(binary), f"+params={parameter_file}", f"+vdd={corner.vdd}"],
                                cwd=corner.folder, capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"Icarus: {error}") from None
    (corner.folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError("the model run failed: see model.log")
    values = modelfit.parse_measures(result.stdout, ("t_wl_so_ns", "t_clk_so_ns"))
    return values, modelfit.model_grid(result.stdout)


def main():
    try:
        corner = Corner()
        parameters = {"vdd_char": corner.vdd, "temperature": corner.temp + 273.15}
        timing, boosted = wordline(corner)
        parameters.update(timing)
        parameters.update(control_timing(corner))
        parameters.update(cell_current(corner))
        parameters.update(capacitances(corner))
        parameters.update(sense_stage(corner))
        pulses, start_delay = pulse_widths(corner)
        depths = assist_depths(corner, pulses, start_delay)
        parameters.update(pulses)
        parameters.update(depths)
        parameters.update(write_thresholds(corner, boosted, pulses, depths))
        parameter_file = corner.folder / "model_params.txt"
        parameter_file.write_text(modelfit.parameter_text(parameters, GENERATOR))

        model, model_grid = run_model(corner, parameter_file)
        transistor = transistor_read(corner)
        grid = transistor_grid(corner)
    except (BenchError, modelfit.FitError, columnsim.SimulationError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    model_access = model["t_wl_so_ns"] * 1e-9
    agree = modelfit.agreement(model_grid, grid)
    print(f"access_error_pct = {modelfit.access_error_pct(model_access, transistor):.2f}")
    print(f"model_access_ns = {model_access * 1e9:.3f}")
    print(f"transistor_access_ns = {transistor * 1e9:.3f}")
    print(f"model_clk_to_so_ns = {model['t_clk_so_ns']:.3f}")
    print(f"write_grid_agree = {agree}")
    print(f"write_grid_pass_transistor = {sum(grid.values())}")
    print(f"write_grid_pass_model = {sum(model_grid.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
