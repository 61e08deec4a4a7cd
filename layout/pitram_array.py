#!/usr/bin/env python3
"""Draws the PITRAM bitcell array with its four partition headers as GDS."""

import argparse
import math
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
GRID = 0.005

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25), "nwell": (31, 0)}
VIAS = {"via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4"), "via4": ("m4", "m5")}

ROWS, COLUMNS, ROWS_PER_PARTITION = 16, 16, 4
PARTITIONS = ROWS // ROWS_PER_PARTITION

# BITCELL
# Column edge at x = 0 (VSS line), wordline edge at y = 0 (bitline contacts), supply edge at y = CELL_H
# (VSS and VCELL contacts). Contacts on an edge are shared with the mirrored neighbour.
# The nMOS strip keeps 0.48 um from the column edge, since a tie's pSD must stay 0.30 um from an nMOS gate.
N_X = 0.63                    # bitline, storage and VSS contacts of the nMOS strip
WELL_EDGE = N_X + 0.66        # n-well stripe from here to CELL_W - WELL_EDGE
P_X = WELL_EDGE + 0.465       # pMOS strip
GATE_PAD_X = WELL_EDGE        # gate contact of the near inverter, between the strips
CELL_W = 2 * P_X + 1.25
CELL_H = 1.36
Q_Y = 0.74            # storage node contacts
GATE_Y = 1.05         # centre of the inverter gate line
WL_Y = 0.255          # wordline poly and Metal3 line


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """Shapes of one cell, in um."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def square(self, layer, x, y, half_x, half_y=None):
        half_y = half_x if half_y is None else half_y
        self.box(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def contact(self, x, y, pad="v"):
        """A contact with its Metal1 pad; the pad's end caps point along pad ("v" or "h")."""
        self.square("cont", x, y, 0.08)
        self.square("m1", x, y, *((0.08, 0.13) if pad == "v" else (0.13, 0.08)))

    def via(self, name, x, y, lower="v", upper="v"):
        """A via with pads on both metals; each pad's end caps point along its letter."""
        self.square(name, x, y, 0.095)
        for metal, along in zip(VIAS[name], (lower, upper)):
            self.square(metal, x, y, *((0.105, 0.145) if along == "v" else (0.145, 0.105)))

    def stack(self, x, y, top, first="via1", along="v"):
        """Vias from the metal below first up to the metal top, on one spot. The pads between are squares
        large enough for the minimum area of a lone piece of metal."""
        names = list(VIAS)
        for name in names[names.index(first):]:
            self.via(name, x, y, along, along)
            if VIAS[name][1] == top:
                break
            self.square(VIAS[name][1], x, y, 0.19)

    def label(self, metal, text, x, y):
        number, datatype = TEXT[metal]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))


def bitcell():
    draw = Drawing("pitram_bitcell")
    width, height = CELL_W, CELL_H
    middle = width / 2
    inner_pad = width - P_X - 0.385      # far gate's inner pad, which Q reaches

    def mirrored(layer, x0, y0, x1, y1):
        draw.box(layer, x0, y0, x1, y1)
        draw.box(layer, width - x0, y0, width - x1, y1)

    # WELL AND IMPLANT
    draw.box("nwell", WELL_EDGE, -0.30, width - WELL_EDGE, height + 0.50)
    draw.box("psd", WELL_EDGE, 0.30, width - WELL_EDGE, height + 0.33)

    # ACTIVE
    # The access device is 0.30 wide up to 0.07 past the wordline, then the strip widens inward to the
    # 0.50 pull-down. The pull-up strip widens to 0.30 only at its contacts.
    mirrored("activ", N_X - 0.15, -0.15, N_X + 0.15, 0.39)
    mirrored("activ", N_X - 0.15, 0.39, N_X + 0.35, height + 0.15)
    mirrored("activ", P_X - 0.15, Q_Y - 0.15, P_X + 0.15, GATE_Y - 0.16)
    mirrored("activ", P_X - 0.075, GATE_Y - 0.16, P_X + 0.075, GATE_Y + 0.16)
    mirrored("activ", P_X - 0.15, GATE_Y + 0.16, P_X + 0.15, height + 0.15)

    # SUBSTRATE TIES
    # One tie on each column edge at the supply edge, shared by four cells.
    for x in (0, width):
        draw.square("activ", x, height, 0.15, 0.21)
        draw.square("psd", x, height, 0.18, 0.35)
        draw.square("cont", x, height, 0.08)

    # GATES
    # Both inverter gates carry a pad in the gap and one at the inner end, so the poly of the two halves
    # is alike although each gate is contacted at a different pad.
    draw.box("poly", 0, WL_Y - 0.065, width, WL_Y + 0.065)
    draw.square("poly", middle, WL_Y, 0.15)
    mirrored("poly", N_X - 0.33, GATE_Y - 0.065, GATE_PAD_X + 0.15, GATE_Y + 0.065)
    mirrored("poly", GATE_PAD_X - 0.15, GATE_Y - 0.15, GATE_PAD_X + 0.15, GATE_Y + 0.15)
    mirrored("poly", GATE_PAD_X + 0.15, GATE_Y - 0.09, P_X + 0.255, GATE_Y + 0.09)
    mirrored("poly", P_X + 0.235, GATE_Y - 0.15, P_X + 0.535, GATE_Y + 0.15)

    # CONTACTS
    for x in (N_X, width - N_X):
        draw.square("cont", x, 0, 0.08)
        draw.contact(x, Q_Y)
        draw.square("cont", x, height, 0.08)
    for x in (P_X, width - P_X):
        draw.contact(x, Q_Y)
        draw.square("cont", x, height, 0.08)
    draw.square("cont", middle, WL_Y, 0.08)
    draw.square("cont", GATE_PAD_X, GATE_Y, 0.08)
    draw.contact(inner_pad, GATE_Y)

    # VSS
    for x in (0, width):
        draw.box("m1", x - 0.08, 0, x + 0.08, height + 0.13)
    mirrored("m1", 0, height - 0.08, N_X + 0.13, height + 0.08)

    # STORAGE NODES
    # Q reaches the far gate's inner pad in Metal1 below the gate line, and QB reaches the near gate's
    # pad in Metal2, so the two crossings never meet.
    draw.box("m1", N_X - 0.08, Q_Y - 0.14, inner_pad + 0.08, Q_Y + 0.02)
    draw.box("m1", inner_pad - 0.08, Q_Y - 0.14, inner_pad + 0.08, GATE_Y + 0.13)
    draw.box("m1", width - P_X - 0.105, Q_Y - 0.14, width - N_X + 0.08, Q_Y + 0.02)
    draw.via("via1", width - P_X, Q_Y, "v", "h")
    draw.via("via1", GATE_PAD_X, GATE_Y, "h", "v")
    draw.box("m1", GATE_PAD_X - 0.30, GATE_Y - 0.105, GATE_PAD_X, GATE_Y + 0.105)
    draw.box("m2", GATE_PAD_X - 0.105, Q_Y - 0.105, GATE_PAD_X + 0.105, GATE_Y)
    draw.box("m2", GATE_PAD_X - 0.105, Q_Y - 0.105, width - P_X + 0.145, Q_Y + 0.105)

    # BITLINES
    for x in (N_X, width - N_X):
        draw.via("via1", x, 0, "v", "v")
        draw.square("m1", x, 0, 0.105, 0.215)
        draw.box("m2", x - 0.105, -0.145, x + 0.105, height + 0.145)

    # WORDLINE
    draw.via("via1", middle, WL_Y, "h", "v")
    draw.square("m1", middle, WL_Y, 0.215, 0.105)
    draw.via("via2", middle, WL_Y, "v", "h")
    draw.square("m2", middle, WL_Y, 0.36, 0.145)
    draw.box("m3", 0, WL_Y - 0.105, width, WL_Y + 0.105)

    # CELL SUPPLY
    for x in (P_X, width - P_X):
        draw.via("via1", x, height, "v", "h")
        draw.square("m1", x, height, 0.105, 0.215)
    draw.box("m2", P_X - 0.145, height - 0.105, width - P_X + 0.145, height + 0.105)
    draw.via("via2", middle, height, "h", "v")
    draw.via("via3", middle, height, "v", "v")
    draw.square("m3", middle, height, 0.36, 0.145)
    draw.square("m4", middle, height, 0.36, 0.145)
    return draw


# HEADER
# Local y runs over one partition. Rails and tracks, bottom to top: VSS rail, GL track (T1), GH track
# (T2), nMOS row, gate pads (MIDDLE), pMOS row, GLD track (T3), VDD rail.
HEADER_H = ROWS_PER_PARTITION * CELL_H
VSS_RAIL = (0.10, 0.50)
GL_TRACK, GH_TRACK, GLD_TRACK = 0.90, 1.32, 4.30
SELB_TRACK = 1.95     # Metal3
N_TOP, MIDDLE, P_BOTTOM = 2.55, 2.86, 3.17
VDD_RAIL = (4.65, 5.05)
LOGIC_WELL = (2.86, 5.24)
SWITCH_ACTIVE = (2.15, 4.15)
SWITCH_BAR = 1.87
SWITCH_PITCH = 0.51
SWITCH_FINGERS = 10
DRAIN_VIAS = (2.55, 3.15)
VDDL_VIA = 3.95
COLUMN_PITCH = 1.40
RAIL_X = {"VSS": 0.60, "VDD": 1.90, "VDDL": 3.20}   # Metal3 rails, 1.0 wide, from the header's left edge
SWITCH_L_X = 4.60     # first source column of the VDDL switch
SWITCH_GAP = 0.90
SWITCH_H_X = SWITCH_L_X + SWITCH_FINGERS * SWITCH_PITCH + SWITCH_GAP
SWITCH_WELL_RIGHT = SWITCH_H_X + SWITCH_FINGERS * SWITCH_PITCH + 0.55

# Logic columns as (pMOS width, nMOS width). Gates: SELH, GLD, SELH, GHN, GHI, GHI, GH, GHX, GHD, SELB,
# GLN, GLI, GLI, GL, GLX.
LOGIC_WIDTHS = [(0.60, 0.30), (0.60, 0.60), (0.60, 0.60), (0.60, 0.30), (1.00, 1.00), (1.00, None),
                (0.30, 0.15), (0.30, 0.15), (0.60, 0.60), (0.60, 0.60), (0.60, 0.30), (1.00, 1.00),
                (1.00, None), (0.30, 0.15), (0.30, 0.15)]
NANDS = (1, 8)        # first column of each NAND
DRIVERS = (4, 11)     # first column of each gate driver


def logic_columns():
    return [SWITCH_WELL_RIGHT + 0.90 + k * COLUMN_PITCH for k in range(len(LOGIC_WIDTHS))]


def contact_rows(width):
    return max(1, int((width - 0.14 + 0.18 + 1e-6) // 0.34))


def diffusion(draw, x0, x1, width, edge, up, contact_xs):
    """An active strip from x0 to x1 aligned on edge, growing up or down, with contact columns at
    contact_xs. A strip narrower than a contact widens to 0.30 at each column. Returns the contact ys."""
    sign = 1 if up else -1
    span = max(width, 0.30)
    draw.box("activ", x0, edge, x1, edge + sign * width)
    for x in contact_xs:
        draw.box("activ", x - 0.15, edge, x + 0.15, edge + sign * span)
    rows = contact_rows(width)
    centre = edge + sign * span / 2
    ys = [centre + (k - (rows - 1) / 2) * 0.34 for k in range(rows)]
    for x in contact_xs:
        for y in ys:
            draw.square("cont", x, y, 0.08)
    return ys


def header():
    draw = Drawing("pitram_header")
    x_switch_h, well_right = SWITCH_H_X, SWITCH_WELL_RIGHT

    # SWITCHES
    # Two alike 20 um devices side by side. Only their sources differ: the VDD switch reaches the VDD
    # rail in Metal1, the VDDL switch a Metal2 bar.
    draw.box("nwell", SWITCH_L_X - 0.51, 0, well_right, HEADER_H)
    draw.box("psd", SWITCH_L_X - 0.33, SWITCH_ACTIVE[0] - 0.30, well_right - 0.22, SWITCH_ACTIVE[1] + 0.30)
    for x0, gate_track, source in ((SWITCH_L_X, GL_TRACK, "VDDL"), (x_switch_h, GH_TRACK, "VDD")):
        x1 = x0 + SWITCH_FINGERS * SWITCH_PITCH
        low, high = SWITCH_ACTIVE
        draw.box("activ", x0 - 0.15, low, x1 + 0.15, high)
        draw.box("poly", x0, SWITCH_BAR - 0.15, x1, SWITCH_BAR + 0.15)
        for finger in range(SWITCH_FINGERS):
            x = x0 + (finger + 0.5) * SWITCH_PITCH
            draw.box("poly", x - 0.065, SWITCH_BAR, x + 0.065, high + 0.18)
        for finger in range(0, SWITCH_FINGERS, 2):
            draw.square("cont", x0 + (finger + 1) * SWITCH_PITCH, SWITCH_BAR, 0.08)
        draw.box("m1", x0 + SWITCH_PITCH - 0.13, SWITCH_BAR - 0.08, x1 - SWITCH_PITCH + 0.13, SWITCH_BAR + 0.08)
        tap = x0 + SWITCH_PITCH
        draw.via("via1", tap, SWITCH_BAR, "h", "v")
        draw.box("m2", tap - 0.105, gate_track, tap + 0.105, SWITCH_BAR)
        for column in range(SWITCH_FINGERS + 1):
            x = x0 + column * SWITCH_PITCH
            for row in range(6):
                draw.square("cont", x, low + 0.15 + row * 0.34, 0.08)
            top = VDD_RAIL[0] if column % 2 == 0 and source == "VDD" else high - 0.02
            draw.box("m1", x - 0.105, low + 0.02, x + 0.105, top)
            if column % 2:
                for y in DRAIN_VIAS:
                    draw.stack(x, y, "m4")
            elif source == "VDDL":
                draw.via("via1", x, VDDL_VIA, "v", "h")
        if source == "VDDL":
            draw.box("m2", RAIL_X["VDDL"], VDDL_VIA - 0.15, x1 + 0.145, VDDL_VIA + 0.15)
    draw.box("m4", SWITCH_L_X - 0.2, DRAIN_VIAS[0] - 0.3, well_right - 0.3, DRAIN_VIAS[1] + 0.3)

    # WELL TIES
    draw.box("activ", SWITCH_L_X, VDD_RAIL[0] + 0.05, well_right - 0.45, VDD_RAIL[1] - 0.05)
    for k in range(int((well_right - 0.45 - SWITCH_L_X - 0.30) // 0.50) + 1):
        draw.square("cont", SWITCH_L_X + 0.15 + k * 0.50, sum(VDD_RAIL) / 2, 0.08)

    # LOGIC
    xs = logic_columns()
    first, logic_right = xs[0], xs[-1] + 0.55
    draw.box("nwell", well_right - 0.1, LOGIC_WELL[0], logic_right + 0.45, LOGIC_WELL[1])
    draw.box("psd", first - 0.73, P_BOTTOM - 0.30, logic_right + 0.30, P_BOTTOM + 1.30)
    draw.box("activ", first - 0.55, VDD_RAIL[0] + 0.05, logic_right, VDD_RAIL[1] - 0.05)
    draw.box("activ", first - 0.55, VSS_RAIL[0] + 0.05, logic_right, VSS_RAIL[1] - 0.05)
    draw.box("psd", first - 0.58, VSS_RAIL[0] + 0.02, logic_right + 0.03, VSS_RAIL[1] - 0.02)
    for x in [first - 0.40 + k * 0.50 for k in range(int((logic_right - first + 0.10) // 0.50) + 1)]:
        draw.square("cont", x, sum(VDD_RAIL) / 2, 0.08)
        draw.square("cont", x, sum(VSS_RAIL) / 2, 0.08)

    # DEVICES
    # Each column holds one gate over a pMOS and an nMOS, source on the left and drain on the right. A
    # NAND takes two columns and shares one active on each side: pMOS drain, gate, VDD, gate, drain, and
    # nMOS VSS, gate, gate, drain. A driver's second column holds its second pMOS finger only.
    p_rows, n_rows = {}, {}
    for k, (p_width, n_width) in enumerate(LOGIC_WIDTHS):
        x = xs[k]
        if k - 1 in NANDS:
            p_rows[k], n_rows[k] = p_rows[k - 1], n_rows[k - 1]
        elif k in NANDS:
            right = xs[k + 1]
            p_rows[k] = diffusion(draw, x - 0.55, right + 0.55, p_width, P_BOTTOM, True,
                                  [x - 0.40, (x + right) / 2, right + 0.40])
            n_rows[k] = diffusion(draw, x - 0.55, right + 0.55, n_width, N_TOP, False, [x - 0.40, right + 0.40])
        else:
            p_rows[k] = diffusion(draw, x - 0.55, x + 0.55, p_width, P_BOTTOM, True, [x - 0.40, x + 0.40])
            if n_width:
                n_rows[k] = diffusion(draw, x - 0.55, x + 0.55, n_width, N_TOP, False, [x - 0.40, x + 0.40])

    # GATES
    # A driver's two gates meet in poly at the pad level, under the output that crosses there.
    for k, (p_width, n_width) in enumerate(LOGIC_WIDTHS):
        x = xs[k]
        low = N_TOP - n_width - 0.18 if n_width else MIDDLE - 0.15
        draw.box("poly", x - 0.065, low, x + 0.065, P_BOTTOM + p_width + 0.18)
        if k - 1 not in DRIVERS:
            draw.square("poly", x, MIDDLE, 0.15)
            draw.contact(x, MIDDLE)
    for k in DRIVERS:
        draw.box("poly", xs[k], MIDDLE - 0.07, xs[k + 1], MIDDLE + 0.07)

    def strap(x, ys, top=None, bottom=None):
        draw.box("m1", x - 0.08, min(ys) - 0.13 if bottom is None else bottom,
                 x + 0.08, max(ys) + 0.13 if top is None else top)

    # SUPPLY CONNECTIONS
    for k, (p_width, n_width) in enumerate(LOGIC_WIDTHS):
        x = xs[k]
        if k - 1 in NANDS:
            continue
        strap((x + xs[k + 1]) / 2 if k in NANDS else x - 0.40, p_rows[k], top=VDD_RAIL[0] + 0.05)
        if k in n_rows:
            strap(x - 0.40, n_rows[k], bottom=VSS_RAIL[1] - 0.05)

    # OUTPUTS
    # Each output runs from its nMOS drain through the pad level to its pMOS drain, and on to the next
    # gate's pad at that level. SELB and GLD leave on tracks instead.
    for k in range(len(xs)):
        x = xs[k]
        if k in NANDS or k - 1 in DRIVERS:
            continue
        strap(x + 0.40, p_rows[k] + n_rows[k])
        if k in DRIVERS:
            strap(xs[k + 1] + 0.40, p_rows[k + 1], bottom=MIDDLE - 0.08)
        if k not in (0, len(xs) - 1):
            draw.box("m1", x + 0.40, MIDDLE - 0.08, xs[k + 2] if k in DRIVERS else xs[k + 1], MIDDLE + 0.08)

    # NAND OUTPUTS
    # The far pMOS drain joins the output in Metal2 across the pMOS row.
    for k in NANDS:
        x, right = xs[k], xs[k + 1]
        y = p_rows[k][0]
        strap(x - 0.40, p_rows[k])
        draw.via("via1", x - 0.40, y, "v", "h")
        draw.square("m1", x - 0.40, y, 0.105, 0.215)
        draw.via("via1", right + 0.40, y, "v", "h")
        draw.box("m2", x - 0.545, y - 0.105, right + 0.545, y + 0.105)

    # SELH ON METAL2 AT THE PAD LEVEL
    for x in (xs[0], xs[2]):
        draw.via("via1", x, MIDDLE, "v", "h")
        draw.square("m1", x, MIDDLE, 0.105, 0.215)
    draw.box("m2", xs[0] - 0.145, MIDDLE - 0.105, xs[2] + 0.145, MIDDLE + 0.105)

    # SELB ON METAL3 BELOW THE PAD LEVEL
    for x in (xs[0] + 0.40, xs[9]):
        draw.box("m1", x - 0.08, SELB_TRACK, x + 0.08, MIDDLE)
        draw.stack(x, SELB_TRACK, "m3")
    draw.box("m3", xs[0] + 0.40 - 0.145, SELB_TRACK - 0.105, xs[9] + 0.145, SELB_TRACK + 0.105)

    # GLD ABOVE THE PMOS ROW
    for x, start in ((xs[1], MIDDLE), (xs[14] + 0.40, max(p_rows[14]))):
        draw.box("m1", x - 0.08, start, x + 0.08, GLD_TRACK)
        draw.via("via1", x, GLD_TRACK, "h", "h")
    draw.box("m2", xs[1] - 0.145, GLD_TRACK - 0.105, xs[14] + 0.545, GLD_TRACK + 0.105)

    # GH AND GL TO THE SWITCH GATES
    for k, track, gate_tap in ((4, GH_TRACK, x_switch_h + SWITCH_PITCH), (11, GL_TRACK, SWITCH_L_X + SWITCH_PITCH)):
        x = xs[k + 1] + 0.40
        draw.via("via1", x, MIDDLE, "v", "v")
        draw.box("m2", x - 0.105, track, x + 0.105, MIDDLE)
        draw.box("m2", gate_tap - 0.105, track - 0.105, x + 0.105, track + 0.105)

    # RAILS
    draw.box("m1", RAIL_X["VSS"], VSS_RAIL[0], logic_right, VSS_RAIL[1])
    draw.box("m1", RAIL_X["VDD"], VDD_RAIL[0], logic_right, VDD_RAIL[1])
    for name, y in (("VSS", sum(VSS_RAIL) / 2), ("VDD", sum(VDD_RAIL) / 2), ("VDDL", VDDL_VIA)):
        x = RAIL_X[name] + 0.5
        if name != "VDDL":
            draw.via("via1", x, y, "h", "h")
            draw.square("m2", x, y, 0.19)
        draw.via("via2", x, y, "h", "v")
        draw.box("m3", RAIL_X[name], 0, RAIL_X[name] + 1.0, HEADER_H)
    return draw


def header_alone():
    draw = header()
    draw.label("m3", "VSS", RAIL_X["VSS"] + 0.5, 0.2)
    draw.label("m3", "VDD", RAIL_X["VDD"] + 0.5, 0.2)
    draw.label("m3", "VDDL", RAIL_X["VDDL"] + 0.5, 0.2)
    draw.label("m4", "VVDD", SWITCH_L_X + 1.0, sum(DRAIN_VIAS) / 2)
    draw.label("m2", "SELH", logic_columns()[1], MIDDLE)
    return draw.cell


def bitcell_alone():
    """The bitcell as its own top cell with its ports labelled, for checks of the cell by itself."""
    draw = bitcell()
    draw.label("m2", "BL", N_X, CELL_H / 2)
    draw.label("m2", "BLB", CELL_W - N_X, CELL_H / 2)
    draw.label("m3", "WL", 0.1, WL_Y)
    draw.label("m4", "VCELL", CELL_W / 2, CELL_H)
    draw.label("m1", "VSS", 0, CELL_H / 2)
    draw.label("m1", "VSS", CELL_W, CELL_H / 2)
    draw.label("nwell", "VNW", CELL_W / 2, -0.2)
    return draw.cell


# ARRAY
HEADER_X = COLUMNS * CELL_W + 0.20
BAND_TIE = -1.03          # n-well band below row 0, its ties and its VDD rail
TOP_VSS = 0.65            # above row 15: the VSS rail joining the column lines, then the upper band
TOP_TIE = 1.80


def place(top, cell, row, column):
    mirror_x, mirror_y = column % 2, row % 2
    origin = ((column + mirror_x) * CELL_W, (row + mirror_y) * CELL_H)
    rotation = math.pi if mirror_x else 0
    top.add(gdstk.Reference(cell, origin, rotation=rotation, x_reflection=bool(mirror_x) != bool(mirror_y)))


def array(bitcell_cell, header_cell):
    draw = Drawing("pitram_array")
    top = draw.cell
    width, height = COLUMNS * CELL_W, ROWS * CELL_H
    well_right = HEADER_X + SWITCH_WELL_RIGHT
    rail = {name: HEADER_X + x + 0.5 for name, x in RAIL_X.items()}

    for row in range(ROWS):
        for column in range(COLUMNS):
            place(top, bitcell_cell, row, column)
    for partition in range(PARTITIONS):
        top.add(gdstk.Reference(header_cell, (HEADER_X, partition * HEADER_H)))

    # WELL BANDS
    # Every column's n-well stripe meets a band below row 0 and one above row 15, and the switches'
    # well joins both, so the array has one n-well. The ties in the bands feed it from VDD.
    for low, high in ((-1.60, -0.46), (height + 0.46, height + TOP_TIE + 0.57)):
        draw.box("nwell", -0.50, low, well_right, high)
    for column in range(COLUMNS):
        x0, x1 = column * CELL_W + WELL_EDGE, (column + 1) * CELL_W - WELL_EDGE
        draw.box("nwell", x0, -0.46, x1, 0)
        draw.box("nwell", x0, height, x1, height + 0.46)
    draw.box("nwell", HEADER_X + SWITCH_L_X - 0.51, -1.60, well_right, 0)
    draw.box("nwell", HEADER_X + SWITCH_L_X - 0.51, height, well_right, height + 0.46)
    for y in (BAND_TIE, height + TOP_TIE):
        draw.box("activ", -0.20, y - 0.15, well_right - 0.30, y + 0.15)
        draw.box("m1", -0.20, y - 0.20, well_right - 0.30, y + 0.20)
        for k in range(int((well_right - 0.50) // 0.50)):
            draw.square("cont", -0.05 + k * 0.50, y, 0.08)
        draw.stack(rail["VDD"], y, "m3", along="h")
    draw.box("m3", rail["VDD"] - 0.5, BAND_TIE - 0.20, rail["VDD"] + 0.5, 0)
    draw.box("m3", rail["VDD"] - 0.5, height, rail["VDD"] + 0.5, height + TOP_TIE + 0.20)

    # VSS
    for column in range(COLUMNS + 1):
        draw.box("m1", column * CELL_W - 0.08, height, column * CELL_W + 0.08, height + TOP_VSS)
    draw.box("m1", -0.08, height + TOP_VSS - 0.20, rail["VSS"] + 0.5, height + TOP_VSS + 0.20)
    draw.stack(rail["VSS"], height + TOP_VSS, "m3", along="h")
    draw.box("m3", rail["VSS"] - 0.5, height, rail["VSS"] + 0.5, height + TOP_VSS + 0.20)

    # VVDD STRAPS
    # One Metal4 strap a partition, over its rows and its header's switches.
    for partition in range(PARTITIONS):
        y0 = partition * HEADER_H
        draw.box("m4", -0.30, y0 + 0.15, well_right - 0.30, y0 + HEADER_H - 0.15)
        draw.label("m4", f"VVDD{partition}", 0, y0 + HEADER_H / 2)

    # PORTS
    for column in range(COLUMNS):
        near, far = column * CELL_W + N_X, (column + 1) * CELL_W - N_X
        bitline, complement = (near, far) if column % 2 == 0 else (far, near)
        for name, x in ((f"BL{column}", bitline), (f"BLB{column}", complement)):
            draw.box("m2", x - 0.105, -1.80, x + 0.105, 0)
            draw.label("m2", name, x, -1.70)
    for row in range(ROWS):
        y = row * CELL_H + WL_Y if row % 2 == 0 else (row + 1) * CELL_H - WL_Y
        draw.label("m3", f"WL{row}", 0.10, y)
    selh_x = HEADER_X + logic_columns()[1]
    for partition in range(PARTITIONS):
        draw.label("m2", f"SELH{partition}", selh_x, partition * HEADER_H + MIDDLE)
    for name in ("VSS", "VDD", "VDDL"):
        draw.label("m3", name, rail[name], HEADER_H / 2)
    return top


def array_top():
    return array(bitcell().cell, header().cell)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "layout" / "pitram_array.gds")
    parser.add_argument("--cell", choices=["array", "bitcell", "header"], default="array")
    args = parser.parse_args()
    top = {"bitcell": bitcell_alone, "header": header_alone, "array": array_top}[args.cell]()
    library = gdstk.Library("pitram", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)


if __name__ == "__main__":
    main()
