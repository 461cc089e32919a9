import sys
from pathlib import Path

import klayout.db as db

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# ROWS OF THE CELL (um)
# Every contact row and gate row of the cell sits on one of five tracks, 0.46 um apart, so
# that a via pad on one track keeps met1 spacing to a wire on the next.
EDGE = 0.14
TRACK = 0.46
NEAR = 0.22             # gate centre to a contact row drawn as close as the rules allow
BOTTOM, GATE_A, MIDDLE, GATE_B, TOP = (EDGE + 0.145 + n * TRACK for n in range(5))
HEIGHT = TOP + 0.145 + EDGE
# The bitline side of the pass gate is kept short, because its junction repeats 16 times on BL.
BITLINE_ROW = GATE_B - NEAR
GAP_TO_PAD = 0.275      # diffusion edge to the centre of a poly contact beside it
GAP_TO_PAD_P = 0.33     # the same beside P diffusion (licon.9 with psdm.5a)
RAIL = 0.3
WORDLINE = 0.33

# STRIPS OF THE CELL, LEFT TO RIGHT: (name, width, gap before it)
STRIPS = [
    ("ptap", 0.41, 0.30),
    ("nf", 0.42, 0.60),     # NF: X, gate QB, WWLB
    ("pdr", 3.00, 0.50),    # PDR2 and PDR1: VSS, gate Q, X, gate Q, QB
    ("pdl", 2.40, 0.60),    # PDL2 and PDL1: VSS, gate WWLB, n2, gate QB, Q
    ("pg", 1.80, 0.80),     # PG: BL, gate WL, Q
    ("pul", 0.84, 0.80),    # PUL1 and PUL2: VDD, gate QB, n1, gate WWLA, Q
    ("pur", 0.84, 0.60),    # PUR: VDD, gate Q, QB
    ("ntap", 0.41, 0.65),
]
X = {}
edge = 0.0
for name, width, gap in STRIPS:
    X[name] = (edge + gap, edge + gap + width)
    edge += gap + width
WELL_RIGHT = X["ntap"][1] + 0.18
WIDTH = WELL_RIGHT + 0.40
# Each tap's implant, from 0.125 um outside the tap to halfway to the next diffusion.
PTAP_IMPLANT = (X["ptap"][0] - 0.125, (X["ptap"][1] + X["nf"][0]) / 2)
NTAP_IMPLANT = ((X["pur"][1] + X["ntap"][0]) / 2, X["ntap"][1] + 0.125)
WORDS = 16

layout = db.Layout()
layout.dbu = 0.001


def nm(value):
    return int(round(value * 1000))


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def centre(name):
    return sum(X[name]) / 2


def contacts(cell, x1, x2, y, count=None):
    """A row of licons across a diffusion from x1 to x2, under one li bar, or count of them from x1."""
    if count:
        first = x1 + 0.06 + 0.085
    else:
        count = int((x2 - x1 - 0.12 - 0.17) / 0.34 + 1e-6) + 1
        first = (x1 + x2) / 2 - (count - 1) * 0.17
    for n in range(count):
        square(cell, LICON, first + n * 0.34, y, 0.17)
    box(cell, LI, first - 0.165, y - 0.085, first + (count - 1) * 0.34 + 0.165, y + 0.085)


def poly_contact(cell, x, y, npc=True):
    square(cell, LICON, x, y, 0.17)
    box(cell, POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    box(cell, LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    if npc:
        square(cell, NPC, x, y, 0.37)


def gate(cell, x1, x2, y):
    box(cell, POLY, x1, y - 0.075, x2, y + 0.075)


def mcon(cell, x, y):
    square(cell, MCON, x, y, 0.17)
    square(cell, MET1, x, y, 0.29)


def via1(cell, x, y, pad=True):
    square(cell, VIA1, x, y, 0.15)
    box(cell, MET1, x - 0.145, y - 0.16, x + 0.145, y + 0.16)
    if pad:
        box(cell, MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)


def via2(cell, x, y):
    square(cell, VIA2, x, y, 0.2)
    box(cell, MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)


def wire(cell, layer, points, width=0.23):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box(cell, layer, min(x1, x2) - width / 2, min(y1, y2) - width / 2, max(x1, x2) + width / 2, max(y1, y2) + width / 2)


def rail(cell, x, y1, y2):
    box(cell, MET2, x - RAIL / 2, y1, x + RAIL / 2, y2)


def label(cell, layer, text, x, y):
    cell.shapes(layout.layer(*LABEL[layer])).insert(db.Text(text, nm(x), nm(y)))


# RAILS
RAILS = {
    "VSS": centre("ptap"),
    "WWLB": centre("nf"),
    "BL": X["pg"][0] + 0.30,
    "WWLA": X["pul"][1] + GAP_TO_PAD_P,
    "VDD": centre("ntap"),
}
# WWLB has a second rail beside the PDL2 gate contacts, because a met1 run from there to the NF
# rail added about 18 fF to WWLB. It keeps 1.7 um from BL, and the two rails join above the
# last word.
WWLB_INNER = X["pdl"][1] - 0.60


def bit(cell):
    """One cell of the column, drawn between y = 0 and HEIGHT."""
    ptap, nf, pdr, pdl, pg, pul, pur, ntap = (X[name] for name, *_ in STRIPS)

    # WELLS, TAPS AND IMPLANTS
    box(cell, NWELL, pul[0] - 0.18, 0, WELL_RIGHT, HEIGHT)
    box(cell, TAP, ptap[0], 0, ptap[1], HEIGHT)
    box(cell, TAP, ntap[0], 0, ntap[1], HEIGHT)
    box(cell, PSDM, PTAP_IMPLANT[0], 0, PTAP_IMPLANT[1], HEIGHT)
    box(cell, NSDM, (ptap[1] + nf[0]) / 2, 0, pg[1] + 0.125, HEIGHT)
    box(cell, PSDM, pul[0] - 0.125, 0, (pur[1] + ntap[0]) / 2, HEIGHT)
    box(cell, NSDM, NTAP_IMPLANT[0], 0, NTAP_IMPLANT[1], HEIGHT)

    # DIFFUSION
    low, high = EDGE, HEIGHT - EDGE
    for strip in (pdr, pdl, pul):
        box(cell, DIFF, strip[0], low, strip[1], high)
    box(cell, DIFF, nf[0], MIDDLE - 0.145, nf[1], high)
    box(cell, DIFF, pg[0], BITLINE_ROW - 0.145, pg[1], high)
    box(cell, DIFF, pur[0], low, pur[1], MIDDLE + 0.145)

    # CONTACT ROWS
    for strip, y in ((ptap, BOTTOM), (pdr, BOTTOM), (pdl, BOTTOM), (pdr, MIDDLE), (nf, MIDDLE), (pdr, TOP), (nf, TOP),
                     (pdl, TOP), (pg, TOP), (pul, BOTTOM), (pul, TOP), (pur, BOTTOM), (pur, MIDDLE), (ntap, BOTTOM)):
        contacts(cell, *strip, y)

    # Two contacts under the rail keep the bitline's li short beside the wordline gate.
    contacts(cell, *pg, BITLINE_ROW, count=2)

    # GATES
    q_bar = pdr[1] + 0.075
    gate(cell, pdr[0] - 0.13, q_bar + 0.15, GATE_A)                  # PDR2
    gate(cell, pdr[0] - 0.13, q_bar + 0.15, GATE_B)                  # PDR1
    box(cell, POLY, q_bar, GATE_A - 0.075, q_bar + 0.15, GATE_B + 0.075)
    q_pad = pdr[1] + GAP_TO_PAD + 0.025
    poly_contact(cell, q_pad, MIDDLE)
    nf_pad = nf[0] - GAP_TO_PAD
    gate(cell, nf_pad, nf[1] + 0.13, GATE_B)                         # NF
    poly_contact(cell, nf_pad, GATE_B)
    pdl_pad = pdl[1] + GAP_TO_PAD
    gate(cell, pdl[0] - 0.13, pdl_pad, GATE_A)                       # PDL2
    gate(cell, pdl[0] - 0.13, pdl_pad, GATE_B)                       # PDL1
    poly_contact(cell, pdl_pad, GATE_A, npc=False)
    poly_contact(cell, pdl_pad, GATE_B, npc=False)
    box(cell, NPC, pdl_pad - 0.185, GATE_A - 0.185, pdl_pad + 0.185, GATE_B + 0.185)
    wl_pad = pg[1] + GAP_TO_PAD
    gate(cell, pg[0] - 0.13, wl_pad, GATE_B)                         # PG
    pul_pad = pul[0] - GAP_TO_PAD_P
    gate(cell, pul_pad, pul[1] + 0.13, GATE_A)                       # PUL1
    poly_contact(cell, wl_pad, GATE_B, npc=False)
    poly_contact(cell, pul_pad, GATE_A, npc=False)
    box(cell, NPC, wl_pad - 0.185, GATE_A - 0.185, pul_pad + 0.185, GATE_B + 0.185)
    wwla_pad = pul[1] + GAP_TO_PAD_P
    gate(cell, pul[0] - 0.13, wwla_pad, GATE_B)                      # PUL2
    poly_contact(cell, wwla_pad, GATE_B)
    pur_pad = pur[1] + GAP_TO_PAD_P
    gate(cell, pur[0] - 0.13, pur_pad, GATE_A)                       # PUR
    poly_contact(cell, pur_pad, GATE_A)

    # LOCAL INTERCONNECT
    box(cell, LI, centre("ptap") - 0.165, BOTTOM - 0.085, pdl[1] - 0.1, BOTTOM + 0.085)        # VSS
    box(cell, LI, centre("nf"), MIDDLE - 0.085, pdr[0] + 0.2, MIDDLE + 0.085)                  # X
    wire(cell, LI, [(q_pad, MIDDLE), (q_pad, TOP), (pur_pad, TOP), (pur_pad, GATE_A)], 0.17)   # Q
    box(cell, LI, pul[0] + 0.1, BOTTOM - 0.085, centre("ntap") + 0.165, BOTTOM + 0.085)       # VDD

    # MET1
    mcon(cell, centre("ptap"), BOTTOM)
    via1(cell, RAILS["VSS"], BOTTOM, pad=False)
    mcon(cell, centre("nf"), TOP)
    via1(cell, RAILS["WWLB"], TOP, pad=False)
    mcon(cell, pdl_pad, GATE_A)
    wire(cell, MET1, [(pdl_pad, GATE_A), (WWLB_INNER, GATE_A)])
    via1(cell, WWLB_INNER, GATE_A, pad=False)
    turn_pdr, turn_pg = pdr[1] - 0.4, pg[1] - 0.3
    for x, y in ((nf_pad, GATE_B), (turn_pdr, TOP), (pdl_pad, GATE_B), (pul_pad, GATE_A), (centre("pur"), MIDDLE)):
        mcon(cell, x, y)
    wire(cell, MET1, [(nf_pad, GATE_B), (turn_pdr, GATE_B), (turn_pdr, TOP), (turn_pg, TOP), (turn_pg, GATE_A),
                      (centre("pur"), GATE_A), (centre("pur"), MIDDLE)])                                # QB
    wire(cell, MET1, [(pdl_pad, TOP), (pdl_pad, GATE_B)])
    mcon(cell, RAILS["BL"], BITLINE_ROW)
    via1(cell, RAILS["BL"], BITLINE_ROW, pad=False)
    mcon(cell, wl_pad, GATE_B)
    via1(cell, wl_pad, GATE_B)
    via2(cell, wl_pad, GATE_B)
    mcon(cell, RAILS["WWLA"], GATE_B)
    via1(cell, RAILS["WWLA"], GATE_B, pad=False)
    mcon(cell, centre("ntap"), BOTTOM)
    via1(cell, RAILS["VDD"], BOTTOM, pad=False)

    # RAILS AND WORDLINE
    for x in (*RAILS.values(), WWLB_INNER):
        rail(cell, x, 0, HEIGHT)
    box(cell, MET3, 0, GATE_B - WORDLINE / 2, WIDTH, GATE_B + WORDLINE / 2)


# FOOT OF THE BITLINE
# The precharge and the sense PMOS are six 1 um fingers each on one diffusion with vertical
# gates, as their schematic gives them (nf=6): drawn as one 6 um finger, the sense PMOS is
# binned as a wide device and the read at ss takes about 5 ns longer. The keeper sits beside
# them in the well and the sense NMOS outside it. The bitline reaches the sense gates on met2.
FINGERS = 6             # per device, even so that VDD is at both ends
FINGER = 1.0
PITCH = 0.44            # contact region 0.29, gate 0.15
F_TOP = -0.60           # top of the PMOS diffusion
F_LOW = F_TOP - FINGER
F_PAD_HIGH = F_TOP + 0.40
F_PAD_LOW = F_LOW - 0.40
F_OUT = F_TOP - 0.20     # met1 row of SO and BL on the diffusion
F_SUPPLY = F_LOW + 0.20  # met1 row of VDD
FOOT_EDGE = F_PAD_LOW - 0.45
SENSE_N = 2.00           # left edge of the sense NMOS: VSS, gate BL, SO
KEEPER = 3.40            # left edge of the keeper: BL, gate SO (L 0.5), VDD
SHARED = 5.20            # left edge of the finger diffusion
# SO reset, in a band below the foot: XRS at the left under SO, and the local inverter of
# PRE_N at the right, its PMOS in the well beside the fingers on the precharge gate line and
# its NMOS below the well on the same gate.
R_TOP = FOOT_EDGE - 0.30   # top of the NMOS diffusions of the band
R_LOW = R_TOP - 1.0        # bottom of XRS and XRN
R_PAD = R_LOW - 0.40       # poly contact of XRS and the met1 row of RST
R_VSS = R_TOP - 0.21       # met2 strap of VSS
BAND_EDGE = R_PAD - 0.45
RESET_N = 2.40             # left edge of XRS: VSS, gate RST, SO
RESET_P = 11.20            # left edge of XRP (VDD, PRE_N, RST, PRE_N, VDD) and of XRN below it


def stripe(cell, x, y1, y2):
    """A column of licons across a diffusion from y1 to y2 at x, under an li strip."""
    count = int((y2 - y1 - 0.12 - 0.17) / 0.34 + 1e-6) + 1
    first = (y1 + y2) / 2 - (count - 1) * 0.17
    for n in range(count):
        square(cell, LICON, x, first + n * 0.34, 0.17)
    box(cell, LI, x - 0.085, first - 0.165, x + 0.085, first + (count - 1) * 0.34 + 0.165)


def single(cell, x, width, y1, y2):
    """A one-gate device: its diffusion from x, with a contact stripe at each end."""
    box(cell, DIFF, x, y1, x + width, y2)
    stripe(cell, x + 0.145, y1, y2)
    stripe(cell, x + width - 0.145, y1, y2)


def foot(cell):
    well_left = KEEPER - 0.18
    narrow_low = F_TOP - 0.42    # bottom of the 0.42 um devices

    # WELLS, TAPS AND IMPLANTS
    box(cell, NWELL, well_left, F_LOW - 0.18, WELL_RIGHT, -0.20)
    box(cell, NWELL, X["pul"][0] - 0.18, -0.20, WELL_RIGHT, 0)
    box(cell, TAP, X["ptap"][0], FOOT_EDGE, X["ptap"][1], 0)
    box(cell, PSDM, PTAP_IMPLANT[0], FOOT_EDGE, PTAP_IMPLANT[1], 0)
    box(cell, NSDM, (X["ptap"][1] + X["nf"][0]) / 2, narrow_low - 0.125, SENSE_N + 0.73 + 0.125, 0)
    end = SHARED + 2 * FINGERS * PITCH + 0.29
    box(cell, PSDM, KEEPER - 0.125, F_LOW - 0.125, end + 0.125, F_TOP + 0.125)

    # SENSE NMOS AND KEEPER
    single(cell, SENSE_N, 0.73, narrow_low, F_TOP)
    box(cell, POLY, SENSE_N + 0.29, F_PAD_LOW, SENSE_N + 0.44, F_TOP + 0.13)
    poly_contact(cell, SENSE_N + 0.365, F_PAD_LOW)
    single(cell, KEEPER, 1.08, narrow_low, F_TOP)
    box(cell, POLY, KEEPER + 0.29, narrow_low - 0.13, KEEPER + 0.79, F_PAD_HIGH)
    poly_contact(cell, KEEPER + 0.54, F_PAD_HIGH)

    # FINGERS
    # Regions alternate VDD and the drain, SO under the sense gates and BL under the precharge
    # gates. The sense gates join below the diffusion, the precharge gates above it.
    box(cell, DIFF, SHARED, F_LOW, end, F_TOP)
    drains = {"SO": [], "BL": []}
    for region in range(2 * FINGERS + 1):
        x = SHARED + region * PITCH + 0.145
        stripe(cell, x, F_LOW, F_TOP)
        if region % 2:
            drains["SO" if region < FINGERS else "BL"].append(x)
            mcon(cell, x, F_OUT)
        else:
            mcon(cell, x, F_SUPPLY)
    for finger in range(1, 2 * FINGERS + 1):
        x = SHARED + finger * PITCH - 0.15
        sense = finger <= FINGERS
        box(cell, POLY, x, F_LOW - (0.28 if sense else 0.13), x + 0.15, F_TOP + (0.13 if sense else 0.28))
    sense_end = SHARED + FINGERS * PITCH
    box(cell, POLY, SHARED + PITCH - 0.15, F_LOW - 0.28, sense_end, F_LOW - 0.13)
    box(cell, POLY, sense_end + PITCH - 0.15, F_TOP + 0.13, end - 0.29, F_TOP + 0.28)
    sense_pad = SHARED + FINGERS * PITCH / 2 + 0.07
    pre_pad = sense_end + FINGERS * PITCH / 2 + 0.07
    poly_contact(cell, sense_pad, F_PAD_LOW)
    poly_contact(cell, pre_pad, F_PAD_HIGH)

    # LOCAL INTERCONNECT
    wire(cell, LI, [(KEEPER + 0.145, F_TOP - 0.21), (KEEPER + 0.145, F_PAD_LOW)], 0.17)       # BL
    wire(cell, LI, [(KEEPER + 0.935, F_TOP - 0.21), (KEEPER + 0.935, F_SUPPLY)], 0.17)       # VDD

    # MET1
    so_right, bl_left, bl_right = drains["SO"][-1], drains["BL"][0], drains["BL"][-1]
    wire(cell, MET1, [(SENSE_N + 0.585, F_OUT), (so_right, F_OUT)])                          # SO
    mcon(cell, SENSE_N + 0.585, F_OUT)
    mcon(cell, KEEPER + 0.54, F_PAD_HIGH)
    wire(cell, MET1, [(KEEPER + 0.54, F_PAD_HIGH), (KEEPER + 0.54, F_OUT)])
    label(cell, MET1, "SO", (KEEPER + SHARED) / 2, F_OUT)
    wire(cell, MET1, [(bl_left, F_OUT), (bl_right, F_OUT)])                                  # BL
    via1(cell, RAILS["BL"], F_OUT, pad=False)
    mcon(cell, KEEPER + 0.935, F_SUPPLY)
    wire(cell, MET1, [(KEEPER + 0.935, F_SUPPLY), (RAILS["VDD"], F_SUPPLY)])                  # VDD
    via1(cell, RAILS["VDD"], F_SUPPLY, pad=False)
    mcon(cell, SENSE_N + 0.145, F_OUT)
    contacts(cell, *X["ptap"], F_OUT)
    mcon(cell, centre("ptap"), F_OUT)
    wire(cell, MET1, [(centre("ptap"), F_OUT), (SENSE_N + 0.145, F_OUT)])                      # VSS
    via1(cell, RAILS["VSS"], F_OUT, pad=False)
    mcon(cell, pre_pad, F_PAD_HIGH)
    label(cell, MET1, "PRE_N", pre_pad, F_PAD_HIGH)

    # MET2 BRANCH OF THE BITLINE TO THE SENSE GATES
    for x in (SENSE_N + 0.365, KEEPER + 0.145, sense_pad):
        mcon(cell, x, F_PAD_LOW)
        via1(cell, x, F_PAD_LOW)
    wire(cell, MET2, [(SENSE_N + 0.365, F_PAD_LOW), (RAILS["BL"], F_PAD_LOW)], RAIL)

    for x in RAILS.values():
        rail(cell, x, FOOT_EDGE, 0)
    reset(cell)


def reset(cell):
    # TAP AND IMPLANTS
    box(cell, TAP, X["ptap"][0], BAND_EDGE + 0.125, X["ptap"][1], FOOT_EDGE)     # 0.125 inside its implant (psd.5a)
    box(cell, PSDM, PTAP_IMPLANT[0], BAND_EDGE, PTAP_IMPLANT[1], FOOT_EDGE)
    box(cell, NSDM, RESET_N - 0.125, R_LOW - 0.125, RESET_N + 0.855, R_TOP + 0.125)
    box(cell, NSDM, RESET_P - 0.125, R_LOW - 0.125, RESET_P + 0.855, R_TOP + 0.125)
    box(cell, PSDM, SHARED + 2 * FINGERS * PITCH + 0.29, F_LOW - 0.125, RESET_P + 1.295, F_TOP + 0.125)

    # XRS: SO TO VSS, GATE RST
    single(cell, RESET_N, 0.73, R_LOW, R_TOP)
    box(cell, POLY, RESET_N + 0.29, R_PAD, RESET_N + 0.44, R_TOP + 0.13)
    poly_contact(cell, RESET_N + 0.365, R_PAD)

    # INVERTER OF PRE_N: XRP IN THE WELL, XRN BELOW IT, ONE GATE FROM THE PRECHARGE LINE
    box(cell, DIFF, RESET_P, F_LOW, RESET_P + 1.17, F_TOP)
    stripe(cell, RESET_P + 0.145, F_LOW, F_TOP)
    stripe(cell, RESET_P + 0.585, F_LOW, F_TOP)
    stripe(cell, RESET_P + 1.025, F_LOW, F_TOP)
    box(cell, POLY, RESET_P + 0.73, F_LOW - 0.13, RESET_P + 0.88, F_TOP + 0.28)
    single(cell, RESET_P, 0.73, R_LOW, R_TOP)
    box(cell, POLY, RESET_P + 0.29, R_LOW - 0.13, RESET_P + 0.44, F_TOP + 0.28)
    box(cell, POLY, SHARED + 2 * FINGERS * PITCH - 0.15, F_TOP + 0.13, RESET_P + 0.88, F_TOP + 0.28)

    # LOCAL INTERCONNECT OF RST
    wire(cell, LI, [(RESET_P + 0.585, F_LOW + 0.2), (RESET_P + 0.585, R_PAD)], 0.17)

    # MET1
    mcon(cell, RESET_P + 0.145, F_SUPPLY)                                                     # VDD
    mcon(cell, RESET_P + 1.025, F_SUPPLY)
    wire(cell, MET1, [(RESET_N + 0.585, F_OUT), (RESET_N + 0.585, R_LOW + 0.25)])            # SO
    mcon(cell, RESET_N + 0.585, R_LOW + 0.25)
    wire(cell, MET1, [(RESET_N + 0.365, R_PAD), (RESET_P + 0.585, R_PAD)])                   # RST
    mcon(cell, RESET_N + 0.365, R_PAD)
    mcon(cell, RESET_P + 0.585, R_PAD)

    # MET2 STRAP OF VSS
    rail(cell, RAILS["VSS"], BAND_EDGE, FOOT_EDGE)
    wire(cell, MET2, [(RAILS["VSS"], R_VSS), (RESET_P + 0.145, R_VSS)], RAIL)
    for x in (RESET_N + 0.145, RESET_P + 0.145):
        mcon(cell, x, R_VSS)
        via1(cell, x, R_VSS)


def column(path):
    top = layout.create_cell("column")
    cell = layout.create_cell("column_bit")
    bit(cell)
    for word in range(WORDS):
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, nm(word * HEIGHT))))
        label(top, MET3, f"WL{word}", WIDTH / 2, word * HEIGHT + GATE_B)
    foot(top)
    box(top, NWELL, X["pul"][0] - 0.18, WORDS * HEIGHT, WELL_RIGHT, WORDS * HEIGHT + 0.20)
    # The taps run to the cell's edges, so their implants go on 0.125 um past the top word
    # (psd.5a, nsd.5a); the ntap's also below word 0, where the foot has no ntap.
    box(top, PSDM, PTAP_IMPLANT[0], WORDS * HEIGHT, PTAP_IMPLANT[1], WORDS * HEIGHT + 0.125)
    box(top, NSDM, NTAP_IMPLANT[0], WORDS * HEIGHT, NTAP_IMPLANT[1], WORDS * HEIGHT + 0.125)
    box(top, NSDM, NTAP_IMPLANT[0], -0.125, NTAP_IMPLANT[1], 0)
    box(top, MET2, RAILS["WWLB"] - RAIL / 2, WORDS * HEIGHT, WWLB_INNER + RAIL / 2, WORDS * HEIGHT + RAIL)
    for name, x in RAILS.items():
        label(top, MET2, name, x, FOOT_EDGE + 0.3)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    width, height = WIDTH, WORDS * HEIGHT + RAIL - BAND_EDGE
    print(f"wrote {path}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2, cell pitch {HEIGHT:.2f} um")


if __name__ == "__main__":
    column(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/column.gds"))
