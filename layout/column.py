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
WORDLINE = 0.4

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


def contacts(cell, x1, x2, y):
    """A row of licons across a diffusion from x1 to x2, under one li bar."""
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


def gate(cell, x1, x2, y, length=0.15):
    box(cell, POLY, x1, y - length / 2, x2, y + length / 2)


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


def bit(cell):
    """One cell of the column, drawn between y = 0 and HEIGHT."""
    ptap, nf, pdr, pdl, pg, pul, pur, ntap = (X[name] for name, *_ in STRIPS)

    # WELLS, TAPS AND IMPLANTS
    box(cell, NWELL, pul[0] - 0.18, 0, WELL_RIGHT, HEIGHT)
    box(cell, TAP, *ptap[:1], 0, ptap[1], HEIGHT)
    box(cell, TAP, ntap[0], 0, ntap[1], HEIGHT)
    box(cell, PSDM, ptap[0] - 0.125, 0, (ptap[1] + nf[0]) / 2, HEIGHT)
    box(cell, NSDM, (ptap[1] + nf[0]) / 2, 0, pg[1] + 0.125, HEIGHT)
    box(cell, PSDM, pul[0] - 0.125, 0, (pur[1] + ntap[0]) / 2, HEIGHT)
    box(cell, NSDM, (pur[1] + ntap[0]) / 2, 0, ntap[1] + 0.125, HEIGHT)

    # DIFFUSION
    low, high = EDGE, HEIGHT - EDGE
    for strip in (pdr, pdl, pul):
        box(cell, DIFF, strip[0], low, strip[1], high)
    box(cell, DIFF, nf[0], MIDDLE - 0.145, nf[1], high)
    box(cell, DIFF, pg[0], BITLINE_ROW - 0.145, pg[1], high)
    box(cell, DIFF, pur[0], low, pur[1], MIDDLE + 0.145)

    # CONTACT ROWS
    for strip, y in ((ptap, BOTTOM), (pdr, BOTTOM), (pdl, BOTTOM), (pdr, MIDDLE), (nf, MIDDLE), (pdr, TOP), (nf, TOP),
                     (pdl, TOP), (pg, BITLINE_ROW), (pg, TOP), (pul, BOTTOM), (pul, TOP), (pur, BOTTOM), (pur, MIDDLE), (ntap, BOTTOM)):
        contacts(cell, *strip, y)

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
    wire(cell, MET1, [(pdl_pad, GATE_A), (RAILS["WWLB"], GATE_A)])
    via1(cell, RAILS["WWLB"], GATE_A, pad=False)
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
    for x in RAILS.values():
        rail(cell, x, 0, HEIGHT)
    box(cell, MET3, 0, GATE_B - WORDLINE / 2, WIDTH, GATE_B + WORDLINE / 2)


# FOOT OF THE BITLINE
# Precharge and sense PMOS share one diffusion under the bitline, with the keeper beside them
# and the sense NMOS outside the well. The rows repeat the cell's five tracks below y = 0.
FOOT_TOP = -0.50
F_TOP, F_GATE_B, F_MIDDLE, F_GATE_A = (FOOT_TOP - 0.145 - n * TRACK for n in range(4))
F_BITLINE = F_GATE_B + NEAR
F_SENSE = F_GATE_A - NEAR
FOOT_LOW = F_SENSE - 0.145
FOOT_EDGE = FOOT_LOW - 0.18 - 0.20
SENSE_N = (2.30, 2.72)
KEEPER = (3.50, 3.92)
SHARED = (4.52, 10.52)


def foot(cell):
    well_left = KEEPER[0] - 0.18

    # WELLS, TAPS AND IMPLANTS
    box(cell, NWELL, well_left, FOOT_LOW - 0.18, WELL_RIGHT, -0.20)
    box(cell, NWELL, X["pul"][0] - 0.18, -0.20, WELL_RIGHT, 0)
    box(cell, TAP, X["ptap"][0], FOOT_EDGE, X["ptap"][1], 0)
    box(cell, PSDM, X["ptap"][0] - 0.125, FOOT_EDGE, (X["ptap"][1] + X["nf"][0]) / 2, 0)
    box(cell, NSDM, (X["ptap"][1] + X["nf"][0]) / 2, FOOT_LOW - 0.125, SENSE_N[1] + 0.125, 0)
    box(cell, PSDM, KEEPER[0] - 0.125, FOOT_LOW - 0.125, SHARED[1] + 0.125, FOOT_TOP + 0.125)

    # DIFFUSION AND CONTACTS
    box(cell, DIFF, SHARED[0], FOOT_LOW, SHARED[1], F_BITLINE + 0.145)
    box(cell, DIFF, KEEPER[0], F_MIDDLE - 0.145, KEEPER[1], FOOT_TOP)
    box(cell, DIFF, SENSE_N[0], FOOT_LOW, SENSE_N[1], F_MIDDLE + 0.145)
    for strip, y in ((SHARED, F_BITLINE), (SHARED, F_MIDDLE), (SHARED, F_SENSE), (KEEPER, F_TOP), (KEEPER, F_MIDDLE),
                     (SENSE_N, F_MIDDLE), (SENSE_N, F_SENSE), (X["ptap"], F_MIDDLE)):
        contacts(cell, *strip, y)

    # GATES
    pre_pad = SHARED[1] + GAP_TO_PAD_P
    gate(cell, SHARED[0] - 0.13, pre_pad, F_GATE_B)                           # precharge
    gate(cell, SHARED[0] - 0.13, pre_pad, F_GATE_A)                           # sense PMOS
    poly_contact(cell, pre_pad, F_GATE_B, npc=False)
    poly_contact(cell, pre_pad, F_GATE_A, npc=False)
    box(cell, NPC, pre_pad - 0.185, F_GATE_A - 0.185, pre_pad + 0.185, F_GATE_B + 0.185)
    sense_pad = SENSE_N[0] - GAP_TO_PAD
    gate(cell, sense_pad, SENSE_N[1] + 0.13, F_GATE_A)                        # sense NMOS
    poly_contact(cell, sense_pad, F_GATE_A)
    keeper_pad = KEEPER[0] - GAP_TO_PAD - 0.06
    gate(cell, keeper_pad - 0.135, KEEPER[1] + 0.13, F_GATE_B, length=0.5)    # keeper
    poly_contact(cell, keeper_pad, F_GATE_B)

    # LOCAL INTERCONNECT
    box(cell, LI, KEEPER[1] - 0.1, F_BITLINE - 0.085, SHARED[0] + 0.2, F_TOP + 0.085)           # BL
    box(cell, LI, KEEPER[0] + 0.1, F_MIDDLE - 0.085, SHARED[0] + 0.2, F_MIDDLE + 0.085)         # VDD
    box(cell, LI, centre("ptap"), F_MIDDLE - 0.085, SENSE_N[0] + 0.2, F_MIDDLE + 0.085)        # VSS
    wire(cell, LI, [(keeper_pad, F_GATE_B), (keeper_pad, F_SENSE)], 0.17)                       # SO
    box(cell, LI, SENSE_N[0] + 0.1, F_SENSE - 0.085, SHARED[0] + 0.2, F_SENSE + 0.085)

    # MET1
    mcon(cell, RAILS["BL"], F_BITLINE)
    via1(cell, RAILS["BL"], F_BITLINE, pad=False)
    mcon(cell, pre_pad, F_GATE_A)
    wire(cell, MET1, [(RAILS["BL"], F_GATE_A), (pre_pad, F_GATE_A)])
    via1(cell, RAILS["BL"], F_GATE_A, pad=False)
    # The sense NMOS gate reaches the bitline on met2, under which the SO contact has room.
    mcon(cell, sense_pad, F_GATE_A)
    via1(cell, sense_pad, F_GATE_A)
    wire(cell, MET2, [(sense_pad, F_GATE_A), (RAILS["BL"], F_GATE_A)], RAIL)
    via1(cell, RAILS["BL"], F_GATE_A, pad=False)
    vdd_tap = SHARED[1] - 0.3
    mcon(cell, vdd_tap, F_MIDDLE)
    wire(cell, MET1, [(vdd_tap, F_MIDDLE), (RAILS["VDD"], F_MIDDLE)])
    via1(cell, RAILS["VDD"], F_MIDDLE, pad=False)
    mcon(cell, centre("ptap"), F_MIDDLE)
    via1(cell, RAILS["VSS"], F_MIDDLE, pad=False)
    mcon(cell, pre_pad, F_GATE_B)
    label(cell, MET1, "PRE_N", pre_pad, F_GATE_B)
    mcon(cell, keeper_pad, F_SENSE)
    label(cell, MET1, "SO", keeper_pad, F_SENSE)

    for x in RAILS.values():
        rail(cell, x, FOOT_EDGE, 0)


def column(path):
    top = layout.create_cell("column")
    cell = layout.create_cell("column_bit")
    bit(cell)
    for word in range(WORDS):
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, nm(word * HEIGHT))))
        label(top, MET3, f"WL{word}", WIDTH / 2, word * HEIGHT + GATE_B)
    foot(top)
    box(top, NWELL, X["pul"][0] - 0.18, WORDS * HEIGHT, WELL_RIGHT, WORDS * HEIGHT + 0.20)
    for name, x in RAILS.items():
        label(top, MET2, name, x, FOOT_EDGE + 0.3)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    width, height = WIDTH, WORDS * HEIGHT + 0.20 - FOOT_EDGE
    print(f"wrote {path}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2, cell pitch {HEIGHT:.2f} um")


if __name__ == "__main__":
    column(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/column.gds"))
