#!/usr/bin/env python3
"""Draws the PITRAM sense amplifier's column slice as GDS."""

import argparse
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
GRID = 0.005

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0),
}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25)}
VIAS = {"via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4")}

# SLICE
WIDTH = 4.76
AXIS = WIDTH / 2
BL_X = 0.63
OUTB_X = 1.68
GL_X = 0.21           # Metal2 track of the far skew gate, one on each side
SIDE_X = 1.25         # Metal2 track of SIDEB
HEIGHT = 20.55

# Matched rows, left half. Columns and gates of the right half are mirrored about AXIS.
FINGER_X = 0.57       # first column of the input and skew rows
LATCH_N_X = 0.70      # SIDEB column of the latch nMOS
LATCH_P_X = 1.10      # VDD column of the latch pMOS
RESET_X = 0.66        # SIDEB column of the reset row

VDD_LOW = (0.50, 0.90)
RESET_Y = 1.20
SAE_BAR = (1.57, 1.70)
LATCH_P_Y = 2.15
OUT_PAD_Y = 4.20
CROSS_Y = (4.45, 3.95)    # Metal3 crossings: OUT to the left gates, OUTB to the right gates
LATCH_N_Y = 4.50
GL_PAD_Y = 8.01
SKEW_Y = 8.35
INPUT_Y = 10.15
BL_PAD_Y = 11.87
TAIL_BAR = (12.20, 12.40)
TAIL_Y = 12.65
SAE_Y = 13.12
VSS_MID = (13.50, 13.90)

# Margin logic
CROSS_G = (14.20, 14.65)  # Metal3 crossings: GR to the right, GL to the left
PASS_N_Y = 15.05
PASS_P_Y = 16.00
PASS_PAD_Y = 16.75
VDD_MID = (17.20, 17.60)
DEXP_Y = 17.55            # Metal3 from the left NAND to DR
GUARD_Y = 18.05
NAND_P_Y = 18.30
SEL_JOG_Y = 18.92
NAND_N_Y = 19.25
VSS_TOP = (19.85, 20.25)

PASS_X = 0.72         # BL column of the pass devices
PASS_PITCH = 0.35
NAND_X = 0.70         # first column of the NAND rows
LOGIC_PITCH = 0.42


def snap(value):
    return round(value / GRID) * GRID


def mirror(x):
    return WIDTH - x


class Drawing:
    """Shapes of one cell, in um."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def both(self, layer, x0, y0, x1, y1):
        self.box(layer, x0, y0, x1, y1)
        self.box(layer, mirror(x0), y0, mirror(x1), y1)

    def square(self, layer, x, y, half_x, half_y=None):
        half_y = half_x if half_y is None else half_y
        self.box(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def via(self, name, x, y, lower="v", upper="v"):
        """A via with pads on both metals; each pad's end caps point along its letter."""
        self.square(name, x, y, 0.095)
        for metal, along in zip(VIAS[name], (lower, upper)):
            self.square(metal, x, y, *((0.105, 0.145) if along == "v" else (0.145, 0.105)))

    def gate_contact(self, x, y):
        """A contact on a poly pad, with a Metal1 pad large enough to stand alone."""
        self.square("poly", x, y, 0.15)
        self.square("cont", x, y, 0.08)
        self.square("m1", x, y, 0.105, 0.23)

    def label(self, metal, text, x, y):
        number, datatype = TEXT[metal]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))


def contact_rows(width):
    return max(1, int((width - 0.14 + 0.18 + 1e-6) // 0.34))


def fingers(draw, x, y0, width, pattern, space=0.11, dummies=True, strap=True):
    """One active strip from its first column at x, with its lower edge at y0. pattern lists columns
    (a net name, or None for a bare gap between series gates) and gate lengths. A strip narrower than a
    contact widens to 0.30 at each column. Returns the columns' and gates' centres and the contact rows."""
    span = max(width, 0.30)
    middle = y0 + width / 2
    rows = contact_rows(width)
    ys = [middle + (k - (rows - 1) / 2) * 0.34 for k in range(rows)]
    columns, gates = [], []
    position = x
    for item in pattern:
        if isinstance(item, float):
            position += 0.08 + space + item / 2
            gates.append(position)
            draw.box("poly", position - item / 2, middle - span / 2 - 0.18, position + item / 2,
                     middle + span / 2 + 0.18)
            position += item / 2 + space + 0.08
            continue
        columns.append(None if item is None else position)
        if item is None:
            continue
        for y in ys:
            draw.square("cont", position, y, 0.08)
        if strap:
            draw.box("m1", position - 0.08, ys[0] - 0.13, position + 0.08, ys[-1] + 0.13)
        if width < 0.30:
            draw.square("activ", position, middle, 0.15)
    left, right = x - 0.15, position + 0.15
    draw.box("activ", left, y0, right, y0 + width)
    if dummies:
        for edge, sign in ((left, -1), (right, 1)):
            near = edge + sign * 0.08
            low = middle - span / 2 - 0.18
            draw.box("poly", near, low, near + sign * 0.13, max(middle + span / 2 + 0.18, low + 0.70))
    return columns, gates, ys


def both_fingers(draw, x, y0, width, left, right=None, **options):
    """A row on the left half and its mirror image on the right half."""
    found = fingers(draw, x, y0, width, left, **options)
    pattern = list(reversed(right or left))
    columns, gates, _ = found
    far = [column for column in columns if column is not None][-1]
    fingers(draw, mirror(far), y0, width, pattern, **options)
    return found


def slice_cell():
    draw = Drawing("pitram_sa")

    # WELLS AND RAILS
    low_well = (0.31, LATCH_P_Y + 1.50 + 0.31)
    logic_well = (PASS_P_Y - 0.31, NAND_P_Y + 0.30 + 0.31)
    for low, high in (low_well, logic_well):
        draw.box("nwell", 0, low, WIDTH, high)
    draw.box("psd", 0, RESET_Y - 0.30, WIDTH, LATCH_P_Y + 1.50 + 0.30)
    draw.box("psd", 0, PASS_P_Y - 0.30, WIDTH, PASS_P_Y + 0.80)
    draw.box("psd", 0, NAND_P_Y - 0.30, WIDTH, NAND_P_Y + 0.60)

    # The ties stop 0.25 short of the column edges, inside the n-well's enclosure.
    contacts = [0.48 + 0.475 * k for k in range(9)]
    for (low, high), well in ((VDD_LOW, True), (VSS_MID, False), (VDD_MID, True), (VSS_TOP, False)):
        draw.box("m1", 0, low, WIDTH, high)
        middle = (low + high) / 2
        draw.box("activ", 0.25, middle - 0.15, WIDTH - 0.25, middle + 0.15)
        if not well:
            draw.box("psd", 0.22, middle - 0.18, WIDTH - 0.22, middle + 0.18)
        for x in contacts:
            draw.square("cont", x, (low + high) / 2, 0.08)

    # RESET ROW
    # SIDEB, SAE, VDD, SAE, OUTB on each side. The SAE gates of both sides meet in one poly bar,
    # contacted on the axis.
    columns, gates, ys = both_fingers(draw, RESET_X, RESET_Y, 0.30, ["SIDEB", 0.13, "VDD", 0.13, "OUTB"])
    reset_vdd = columns[1]
    for x in gates:
        draw.both("poly", x - 0.065, RESET_Y, x + 0.065, SAE_BAR[1])
    draw.box("poly", gates[0] - 0.065, SAE_BAR[0], mirror(gates[0]) + 0.065, SAE_BAR[1])
    sae_low = sum(SAE_BAR) / 2
    draw.gate_contact(AXIS, sae_low)
    draw.via("via1", AXIS, sae_low)
    draw.both("m1", reset_vdd - 0.08, VDD_LOW[1] - 0.05, reset_vdd + 0.08, ys[0])

    # LATCH PMOS
    columns, gates, p_ys = both_fingers(draw, LATCH_P_X, LATCH_P_Y, 1.50, ["VDD", 0.20, "OUTB"])
    latch_p_gate = gates[0]
    draw.both("m1", LATCH_P_X - 0.08, ys[0], reset_vdd + 0.08, p_ys[0])

    # LATCH NMOS
    columns, gates, n_ys = both_fingers(draw, LATCH_N_X, LATCH_N_Y, 3.00, ["SIDEB", 0.60, "OUTB"])
    latch_n_gate = gates[0]
    assert abs(columns[1] - OUTB_X) < 1e-6

    # LATCH GATES
    # The pMOS gate rises to a block that also holds the nMOS gate, and OUT or OUTB lands on it there.
    block_low = LATCH_P_Y + 1.50 + 0.40
    draw.both("poly", latch_p_gate - 0.10, LATCH_P_Y + 1.50, latch_p_gate + 0.10, block_low)
    draw.both("poly", latch_n_gate - 0.30, block_low, latch_n_gate + 0.30, LATCH_N_Y)
    for x in (latch_n_gate, mirror(latch_n_gate)):
        draw.square("poly", x, OUT_PAD_Y, 0.15)
        draw.square("cont", x, OUT_PAD_Y, 0.08)
        draw.square("m1", x, OUT_PAD_Y, 0.105, 0.23)
        draw.via("via1", x, OUT_PAD_Y)

    # SIDEB, OUTB AND VDD STRAPS
    draw.both("m1", RESET_X - 0.08, ys[0], LATCH_N_X + 0.08, n_ys[0])
    draw.both("m1", OUTB_X - 0.08, ys[0], OUTB_X + 0.08, n_ys[0])
    jog = n_ys[1]
    draw.both("m1", LATCH_N_X - 0.08, jog - 0.105, SIDE_X + 0.105, jog + 0.105)
    draw.both("m1", SIDE_X - 0.105, jog - 0.145, SIDE_X + 0.105, jog + 0.145)

    # CROSS-COUPLING
    # Both crossings run on Metal3 beside the gate pads; the left one steps up, the right one down, by
    # the same length of Metal2.
    up, down = CROSS_Y
    left_gate, right_gate = latch_n_gate, mirror(latch_n_gate)
    draw.box("m2", left_gate - 0.105, OUT_PAD_Y - 0.295, left_gate + 0.105, up + 0.145)
    draw.box("m2", right_gate - 0.105, down - 0.145, right_gate + 0.105, OUT_PAD_Y + 0.295)
    draw.via("via2", left_gate, up, "v", "h")
    draw.via("via2", mirror(OUTB_X), up, "v", "h")
    draw.box("m3", left_gate, up - 0.105, mirror(OUTB_X), up + 0.105)
    draw.via("via2", right_gate, down, "v", "h")
    draw.via("via2", OUTB_X, down, "v", "h")
    draw.box("m3", OUTB_X, down - 0.105, right_gate, down + 0.105)

    # SKEW ROW
    pattern = ["TAIL", 0.30, "SIDEB", 0.30, "TAIL"]
    columns, gates, k_ys = both_fingers(draw, FINGER_X, SKEW_Y, 1.25, pattern)
    assert abs(columns[1] - SIDE_X) < 1e-6
    for x in gates:
        draw.both("poly", x - 0.15, GL_PAD_Y - 0.15, x + 0.15, SKEW_Y)
    draw.both("poly", gates[0] - 0.15, GL_PAD_Y - 0.15, gates[1] + 0.15, GL_PAD_Y + 0.15)
    for x in (SIDE_X, mirror(SIDE_X)):
        draw.square("cont", x, GL_PAD_Y, 0.08)
    draw.both("m1", GL_X - 0.105, GL_PAD_Y - 0.08, SIDE_X + 0.08, GL_PAD_Y + 0.08)
    draw.both("m1", SIDE_X - 0.08, GL_PAD_Y - 0.13, SIDE_X + 0.08, GL_PAD_Y + 0.13)
    for x in (GL_X, mirror(GL_X)):
        draw.via("via1", x, GL_PAD_Y)

    # INPUT ROW
    columns, gates, i_ys = both_fingers(draw, FINGER_X, INPUT_Y, 1.50, pattern)
    top = INPUT_Y + 1.50
    for x in gates:
        draw.both("poly", x - 0.15, top, x + 0.15, BL_PAD_Y + 0.15)
    draw.both("poly", gates[0] - 0.15, BL_PAD_Y - 0.15, gates[1] + 0.15, BL_PAD_Y + 0.15)
    for x in (SIDE_X, mirror(SIDE_X)):
        draw.square("cont", x, BL_PAD_Y, 0.08)
        draw.square("m1", x, BL_PAD_Y, 0.30, 0.105)
        draw.via("via1", x, BL_PAD_Y, "h", "h")
    draw.both("m2", BL_X, BL_PAD_Y - 0.105, SIDE_X + 0.145, BL_PAD_Y + 0.105)

    # SIDEB ON METAL2
    side_vias = [jog, k_ys[1], i_ys[2]]
    for y in side_vias:
        for x in (SIDE_X, mirror(SIDE_X)):
            draw.via("via1", x, y)
            draw.square("m1", x, y, 0.105, 0.145)
    draw.both("m2", SIDE_X - 0.105, jog - 0.145, SIDE_X + 0.105, i_ys[2] + 0.145)

    # TAIL
    outer = [columns[0], columns[2]]
    for x in outer:
        draw.both("m1", x - 0.08, k_ys[0] - 0.13, x + 0.08, TAIL_BAR[1])
    draw.box("m1", outer[0] - 0.08, TAIL_BAR[0], mirror(outer[0]) + 0.08, TAIL_BAR[1])
    # The TAIL column's Metal1 stops at its contact, with end caps to the sides, to clear the SAE pad.
    t_columns, t_gates, t_ys = fingers(draw, AXIS - 0.57, TAIL_Y, 0.20, ["VSS", 0.13, "TAIL", 0.13, "VSS"],
                                       space=0.14, strap=False)
    draw.box("m1", AXIS - 0.13, TAIL_BAR[0], AXIS + 0.13, t_ys[0] + 0.08)
    for x in (t_columns[0], t_columns[2]):
        draw.box("m1", x - 0.08, t_ys[0] - 0.13, x + 0.08, VSS_MID[0] + 0.05)
    bar = TAIL_Y + 0.30 - 0.05 + 0.07
    for x in t_gates:
        draw.box("poly", x - 0.065, TAIL_Y, x + 0.065, bar + 0.13)
    draw.box("poly", t_gates[0] - 0.065, bar, t_gates[1] + 0.065, bar + 0.13)
    draw.square("poly", AXIS, SAE_Y, 0.15)
    draw.square("cont", AXIS, SAE_Y, 0.08)
    draw.square("m1", AXIS, SAE_Y, 0.225, 0.105)
    draw.via("via1", AXIS, SAE_Y, "h", "v")
    draw.via("via2", AXIS, SAE_Y, "v", "h")
    draw.box("m2", AXIS - 0.105, sae_low - 0.145, AXIS + 0.105, SAE_Y + 0.145)

    # PASS DEVICES AND DEXP INVERTER
    # The pass devices share their gate line, and so do the inverter's. The inverter is the one device
    # pair that has no mirror image.
    pass_p = fingers(draw, PASS_X, PASS_P_Y, 0.50, ["BL", 0.13, "GR"], space=0.205, dummies=False)
    fingers(draw, mirror(pass_p[0][1]), PASS_P_Y, 0.50, ["GL", 0.13, "BLB"], space=0.205, dummies=False)
    pass_n = fingers(draw, PASS_X, PASS_N_Y, 0.30, ["VSS", 0.13, "GR"], space=0.205, dummies=False)
    fingers(draw, mirror(pass_n[0][1]), PASS_N_Y, 0.30, ["GL", 0.13, "VSS"], space=0.205, dummies=False)
    inv_x = AXIS - LOGIC_PITCH
    inv_space = LOGIC_PITCH - 0.08 - 0.065
    inv_p = fingers(draw, inv_x, PASS_P_Y, 0.30, ["VDD", 0.13, "DEXPB"], space=inv_space, dummies=False)
    inv_n = fingers(draw, inv_x, PASS_N_Y, 0.15, ["VSS", 0.13, "DEXPB"], space=inv_space, dummies=False)
    pass_gate, gr_x = pass_p[1][0], pass_p[0][1]
    for x in (pass_gate, mirror(pass_gate), AXIS):
        draw.box("poly", x - 0.065, PASS_N_Y, x + 0.065, PASS_PAD_Y)
        draw.gate_contact(x, PASS_PAD_Y)
    for x in (gr_x, mirror(gr_x), inv_p[0][1]):
        draw.box("m1", x - 0.08, pass_n[2][0], x + 0.08, pass_p[2][0])
    draw.both("m1", PASS_X - 0.08, VSS_MID[1] - 0.05, PASS_X + 0.08, pass_n[2][0])
    draw.box("m1", inv_x - 0.08, VSS_MID[1] - 0.05, inv_x + 0.08, inv_n[2][0])
    draw.box("m1", inv_x - 0.08, inv_p[2][0], inv_x + 0.08, VDD_MID[0] + 0.05)
    draw.both("m1", PASS_X - 0.105, pass_p[2][0] - 0.30, PASS_X + 0.105, pass_p[2][0] + 0.145)
    draw.via("via1", PASS_X, pass_p[2][0])
    draw.via("via1", mirror(PASS_X), pass_p[2][0])

    # GR AND GL CROSSINGS
    gr_y, gl_y = CROSS_G
    for x, y in ((gr_x, gr_y), (mirror(gr_x), gl_y)):
        draw.via("via1", x, pass_n[2][0])
        draw.square("m1", x, pass_n[2][0], 0.105, 0.145)
        draw.box("m2", x - 0.105, y - 0.145, x + 0.105, pass_n[2][0] + 0.145)
        draw.via("via2", x, y, "v", "h")
    draw.box("m3", gr_x, gr_y - 0.105, mirror(GL_X), gr_y + 0.105)
    draw.box("m3", GL_X, gl_y - 0.105, mirror(gr_x), gl_y + 0.105)
    for x, y in ((mirror(GL_X), gr_y), (GL_X, gl_y)):
        draw.via("via2", x, y)
        draw.box("m2", x - 0.105, GL_PAD_Y - 0.145, x + 0.105, y + 0.145)

    # NAND GATES
    # pMOS: VDD, GUARD, SELRB, DEXP, VDD, and the mirror image with DEXPB and SELLB, on one strip.
    # nMOS: SELRB, GUARD, DEXP, VSS, likewise. The pads sit below the pMOS row.
    space = LOGIC_PITCH - 0.08 - 0.065
    p_cols, p_gates, np_ys = fingers(draw, NAND_X, NAND_P_Y, 0.30,
                                     ["VDD", 0.13, "SELRB", 0.13, "VDD", 0.13, "SELLB", 0.13, "VDD"],
                                     space=space, dummies=False)
    n_pattern = ["SELRB", 0.13, None, 0.13, "VSS", 0.13, None, 0.13, "SELLB"]
    n_cols, n_gates, nn_ys = fingers(draw, NAND_X, NAND_N_Y, 0.30, n_pattern, space=space, dummies=False)
    for x in p_gates:
        draw.box("poly", x - 0.065, GUARD_Y, x + 0.065, NAND_N_Y)
        draw.gate_contact(x, GUARD_Y)
    for x in (p_cols[0], p_cols[2], p_cols[4]):
        draw.box("m1", x - 0.08, VDD_MID[1] - 0.05, x + 0.08, np_ys[0])
    draw.box("m1", AXIS - 0.08, nn_ys[0], AXIS + 0.08, VSS_TOP[0] + 0.05)
    for outside, inside in ((n_cols[0], p_cols[1]), (n_cols[4], p_cols[3])):
        draw.box("m1", outside - 0.08, SEL_JOG_Y - 0.08, outside + 0.08, nn_ys[0])
        draw.box("m1", min(outside, inside) - 0.08, SEL_JOG_Y - 0.08, max(outside, inside) + 0.08, SEL_JOG_Y + 0.08)
        draw.box("m1", inside - 0.08, SEL_JOG_Y - 0.08, inside + 0.08, np_ys[0])

    # SELRB AND SELLB TO THE PASS GATES
    for select, gate in ((p_cols[1], pass_gate), (p_cols[3], mirror(pass_gate))):
        draw.via("via1", select, np_ys[0])
        draw.box("m2", select - 0.105, PASS_PAD_Y - 0.105, select + 0.105, np_ys[0] + 0.145)
        draw.box("m2", min(select, gate) - 0.105, PASS_PAD_Y - 0.105, max(select, gate) + 0.105, PASS_PAD_Y + 0.105)
        draw.via("via1", gate, PASS_PAD_Y)

    # GUARD
    for x in (p_gates[0], p_gates[3]):
        draw.via("via1", x, GUARD_Y)
        draw.via("via2", x, GUARD_Y, "v", "h")
        draw.square("m2", x, GUARD_Y, 0.105, 0.35)
    draw.box("m3", 0, GUARD_Y - 0.105, WIDTH, GUARD_Y + 0.105)

    # DEXP AND DEXPB
    # DR reaches the inverter gate and the left NAND through one Via3 on the axis. DEXPB rises from
    # the inverter's drain to the right NAND on Metal2.
    dexp_gate, dexpb_gate = p_gates[1], p_gates[2]
    draw.via("via1", AXIS, PASS_PAD_Y)
    draw.box("m2", AXIS - 0.105, PASS_PAD_Y - 0.145, AXIS + 0.105, DEXP_Y + 0.145)
    draw.via("via1", dexp_gate, GUARD_Y)
    draw.box("m2", dexp_gate - 0.105, DEXP_Y - 0.145, dexp_gate + 0.105, GUARD_Y + 0.145)
    for x in (dexp_gate, AXIS):
        draw.via("via2", x, DEXP_Y, "v", "h")
    draw.box("m3", dexp_gate, DEXP_Y - 0.105, AXIS, DEXP_Y + 0.105)
    draw.via("via3", AXIS, DEXP_Y, "h", "v")
    drain = inv_p[0][1]
    draw.via("via1", drain, inv_p[2][0])
    draw.square("m1", drain, inv_p[2][0], 0.105, 0.145)
    draw.box("m2", drain - 0.105, inv_p[2][0] - 0.145, drain + 0.105, GUARD_Y + 0.145)
    draw.via("via1", dexpb_gate, GUARD_Y)

    # THROUGH LINES
    for x in (BL_X, mirror(BL_X)):
        draw.box("m2", x - 0.105, 0, x + 0.105, HEIGHT)
    for x in (OUTB_X, mirror(OUTB_X)):
        draw.box("m2", x - 0.105, 0, x + 0.105, n_ys[4])
        draw.via("via1", x, n_ys[4])
        draw.square("m1", x, n_ys[4], 0.105, 0.145)
    draw.box("m3", 0, SAE_Y - 0.105, WIDTH, SAE_Y + 0.105)
    draw.box("m4", AXIS - 0.105, 0, AXIS + 0.105, HEIGHT)

    # PORTS
    draw.label("m2", "BL", BL_X, HEIGHT - 0.3)
    draw.label("m2", "BLB", mirror(BL_X), HEIGHT - 0.3)
    draw.label("m2", "OUTB", OUTB_X, 0.2)
    draw.label("m2", "OUT", mirror(OUTB_X), 0.2)
    draw.label("m3", "SAE", 0.2, SAE_Y)
    draw.label("m3", "GUARD", 0.2, GUARD_Y)
    draw.label("m4", "DEXP", AXIS, HEIGHT - 0.3)
    for name, (low, high) in (("VDD", VDD_LOW), ("VSS", VSS_MID), ("VDD", VDD_MID), ("VSS", VSS_TOP)):
        draw.label("m1", name, 0.1, (low + high) / 2)
    return draw.cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "layout" / "pitram_sa.gds")
    args = parser.parse_args()
    top = slice_cell()
    library = gdstk.Library("pitram", unit=1e-6, precision=1e-9)
    library.add(top)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)


if __name__ == "__main__":
    main()
