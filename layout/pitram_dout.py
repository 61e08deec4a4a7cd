#!/usr/bin/env python3
"""Draws the PITRAM output latch, one column slice, as GDS."""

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

# COLUMN SLICE
WIDTH = 4.76
MIDDLE = WIDTH / 2
OUTB_X, OUT_X = 1.68, 3.08       # from the sense amplifier above
Q_X, DONE_X = MIDDLE, 3.08       # to the lower edge
VSS_STRAP_X = 0.40               # Metal2 joining the two VSS rails
PITCH = 0.38                     # contact column to gate column

# Rails and rows, relative to the VDD rail in the middle. The latch sits above it with its pMOS row
# next to the rail, and the Q inverter with the DONE gate sits below it, mirrored.
VDD_Y = 4.03
HEIGHT = VDD_Y + 3.80
WELL = (-2.10, 1.90)
IMPLANT = 0.18                   # pSD keeps this far from the rail's centre, off the well tie

# LATCH
LATCH_P = (0.48, 0.78)
LATCH_P_WIDE_TOP = 1.48           # OUTB and OUT pull-ups
LATCH_N = (2.36, 2.76)
QRST_Y, QSET_Y = 1.75, 2.14      # cross-coupling tracks
INPUT_Y = 2.98
LATCH_IMPLANT_TOP = 1.80
LATCH_VSS_Y = 3.465
LATCH_COLUMNS = [MIDDLE + (k - 4) * PITCH for k in range(9)]

# OUTPUT GATES
OUT_P_TOP = -0.48
OUT_P_WIDE, OUT_P_NARROW = 1.20, 0.40      # Q pull-up, DONE pull-ups
OUT_N = (-3.21, -2.61)
GATE_OUT_Y, DONE_Y, GATE_OUTB_Y, GATE_QRST_Y = -1.10, -1.62, -1.84, -2.39
OUT_IMPLANT_BOTTOM = -2.05
OUT_VSS_Y = -3.69
OUT_COLUMNS = [1.18 + k * PITCH for k in range(7)]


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

    def gate_contact(self, x, y, pad="v"):
        self.square("poly", x, y, 0.15)
        self.contact(x, y, pad)

    def label(self, metal, text, x, y):
        number, datatype = TEXT[metal]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))


def contact_ys(low, high):
    """Contact centres in a column of active from low to high, 0.34 apart."""
    rows = max(1, int((high - low - 0.14 + 0.18 + 1e-6) // 0.34))
    centre = (low + high) / 2
    return [centre + (k - (rows - 1) / 2) * 0.34 for k in range(rows)]


def strap(draw, x, y0, y1):
    draw.box("m1", x - 0.08, min(y0, y1), x + 0.08, max(y0, y1))


def tie_row(draw, y, substrate):
    """A well or substrate tie under a Metal1 rail, edge to edge. The tie's active keeps 0.24 inside the
    column, where the well's edge would otherwise count in a column alone."""
    draw.box("activ", 0.25, y - 0.15, WIDTH - 0.25, y + 0.15)
    for k in range(-4, 5):
        draw.square("cont", MIDDLE + k * 0.495, y, 0.08)
    draw.box("m1", 0, y - 0.20, WIDTH, y + 0.20)
    if substrate:
        draw.box("psd", 0, y - 0.18, WIDTH, y + 0.18)


def latch(draw):
    """SR latch of two NANDs. Columns c0 to c4 hold contacts, g1 to g4 gates. pMOS: VDD, OUTB, QSET,
    QRST, VDD, QSET, QRST, OUT, VDD. nMOS: QSET, OUTB, NS, QRST, VSS, QSET, NR, OUT, QRST."""
    y = lambda offset: VDD_Y + offset
    c0, g1, c1, g2, c2, g3, c3, g4, c4 = LATCH_COLUMNS
    p_row, n_row = [y(v) for v in LATCH_P], [y(v) for v in LATCH_N]
    wide = y(LATCH_P_WIDE_TOP)
    p_y, n_y = sum(p_row) / 2, sum(n_row) / 2
    wide_ys = contact_ys(p_row[0], wide)

    # ACTIVE
    # The pMOS row is 1.00 under g1 and g4 and narrows to 0.30 past the contacts of c1 and c3.
    draw.box("psd", 0, y(IMPLANT), WIDTH, y(LATCH_IMPLANT_TOP))
    draw.box("activ", c0 - 0.15, p_row[0], c4 + 0.15, p_row[1])
    draw.box("activ", c0 - 0.15, p_row[0], c1 + 0.15, wide)
    draw.box("activ", c3 - 0.15, p_row[0], c4 + 0.15, wide)
    draw.box("activ", c0 - 0.15, n_row[0], c4 + 0.15, n_row[1])
    for x in (c0, c1, c3, c4):
        for contact_y in wide_ys:
            draw.contact(x, contact_y)
    draw.contact(c2, p_y)
    for x in (c0, c2, c4):
        draw.contact(x, n_y)

    # GATES
    for x in (g1, g4):
        draw.box("poly", x - 0.065, p_row[0] - 0.18, x + 0.065, y(INPUT_Y))
        draw.gate_contact(x, y(INPUT_Y), "h")
    for x in (g2, g3):
        draw.box("poly", x - 0.065, p_row[0] - 0.18, x + 0.065, n_row[1] + 0.18)
    draw.gate_contact(g2, y(QRST_Y))
    draw.gate_contact(g3, y(QSET_Y), "h")

    # SUPPLIES
    for x in (c0, c4):
        strap(draw, x, max(wide_ys), y(0))
    strap(draw, c2, p_y, y(0))
    strap(draw, c2, n_y, y(LATCH_VSS_Y))

    # CROSS-COUPLING
    # QSET runs on the upper track to the far gate g3, QRST on the lower one to g2.
    strap(draw, c1, min(wide_ys), y(QSET_Y))
    strap(draw, c0, n_y, y(QSET_Y))
    draw.box("m1", c0 - 0.08, y(QSET_Y) - 0.08, g3, y(QSET_Y) + 0.08)
    strap(draw, c3, min(wide_ys), y(QRST_Y))
    strap(draw, c4, n_y, y(QRST_Y))
    draw.box("m1", g2, y(QRST_Y) - 0.105, c4 + 0.08, y(QRST_Y) + 0.105)

    # INPUTS
    for gate, line in ((g1, OUTB_X), (g4, OUT_X)):
        draw.via("via1", line, y(INPUT_Y), "h", "v")
        draw.box("m1", gate, y(INPUT_Y) - 0.08, line, y(INPUT_Y) + 0.08)
    return c2, y(QRST_Y)


def output_gates(draw):
    """Q inverter and the DONE NAND in one row. Columns c0 to c3 hold contacts. pMOS: Q, QRST, VDD, OUTB,
    DONE, OUT, VDD. nMOS: Q, QRST, VSS, OUTB, ND, OUT, DONE."""
    y = lambda offset: VDD_Y + offset
    c0, g_qrst, c1, g_outb, c2, g_out, c3 = OUT_COLUMNS
    top = y(OUT_P_TOP)
    wide, narrow = top - OUT_P_WIDE, top - OUT_P_NARROW
    n_row = [y(v) for v in OUT_N]
    n_y = sum(n_row) / 2

    # ACTIVE
    # The Q pull-up's 1.20 narrows to the DONE pull-ups' 0.40 past the VDD contacts of c1.
    step = c1 + 0.15
    draw.box("psd", 0, y(OUT_IMPLANT_BOTTOM), WIDTH, y(-IMPLANT))
    draw.box("activ", c0 - 0.15, wide, step, top)
    draw.box("activ", step, narrow, c3 + 0.15, top)
    draw.box("activ", c0 - 0.15, n_row[0], c3 + 0.15, n_row[1])
    wide_ys, narrow_ys = contact_ys(wide, top), contact_ys(narrow, top)
    for x, ys in ((c0, wide_ys), (c1, wide_ys), (c2, narrow_ys), (c3, narrow_ys)):
        for contact_y in ys:
            draw.contact(x, contact_y)
    for x in (c0, c1, c3):
        draw.contact(x, n_y)

    # GATES
    for x in (g_qrst, g_outb, g_out):
        draw.box("poly", x - 0.065, n_row[0] - 0.18, x + 0.065, top + 0.18)
    draw.gate_contact(g_out, y(GATE_OUT_Y))
    draw.gate_contact(g_outb, y(GATE_OUTB_Y))
    draw.gate_contact(g_qrst, y(GATE_QRST_Y))

    # SUPPLIES
    strap(draw, c1, min(wide_ys) - 0.13, y(0))
    strap(draw, c3, narrow_ys[0], y(0))
    strap(draw, c1, n_y, y(OUT_VSS_Y))

    # Q
    strap(draw, c0, max(wide_ys) + 0.13, n_y - 0.13)
    draw.via("via1", c0, n_y, "v", "h")
    draw.box("m2", c0, n_y - 0.105, Q_X + 0.105, n_y + 0.105)
    draw.box("m2", Q_X - 0.105, 0, Q_X + 0.105, n_y + 0.105)

    # DONE
    strap(draw, c2, narrow_ys[0], y(DONE_Y))
    strap(draw, c3, n_y, y(DONE_Y))
    draw.box("m1", c2 - 0.08, y(DONE_Y) - 0.105, c3 + 0.08, y(DONE_Y) + 0.105)
    draw.via("via1", DONE_X, y(DONE_Y), "h", "v")
    draw.box("m2", DONE_X - 0.105, 0, DONE_X + 0.105, y(DONE_Y))

    # INPUTS
    # OUT drops onto its gate's contact. OUTB stops short of the QRST via below it and reaches its gate
    # in Metal1.
    draw.via("via1", OUT_X, y(GATE_OUT_Y), "v", "v")
    draw.square("m1", OUT_X, y(GATE_OUT_Y), 0.105, 0.225)
    draw.via("via1", OUTB_X, y(GATE_OUTB_Y), "h", "v")
    draw.box("m1", OUTB_X, y(GATE_OUTB_Y) - 0.08, g_outb, y(GATE_OUTB_Y) + 0.08)
    return g_qrst, y(GATE_QRST_Y)


def dout():
    draw = Drawing("pitram_dout")

    # WELL AND TIES
    draw.box("nwell", 0, VDD_Y + WELL[0], WIDTH, VDD_Y + WELL[1])
    tie_row(draw, VDD_Y, False)
    tie_row(draw, VDD_Y + LATCH_VSS_Y, True)
    tie_row(draw, VDD_Y + OUT_VSS_Y, True)

    qrst_x, qrst_y = latch(draw)
    gate_x, gate_y = output_gates(draw)

    # QRST TO THE Q INVERTER
    # Metal3 carries it past the OUTB and OUT lines.
    draw.stack(qrst_x, qrst_y, "m3", along="h")
    draw.stack(gate_x, gate_y, "m3")
    draw.square("m1", gate_x, gate_y, 0.105, 0.225)
    draw.box("m3", qrst_x - 0.105, gate_y, qrst_x + 0.105, qrst_y)
    draw.box("m3", gate_x, gate_y - 0.105, qrst_x + 0.105, gate_y + 0.105)

    # THROUGH-LINES
    # OUTB and OUT come down from the sense amplifier to their lowest gate contacts. DR passes on Metal4.
    draw.box("m2", OUTB_X - 0.105, VDD_Y + GATE_OUTB_Y, OUTB_X + 0.105, HEIGHT)
    draw.box("m2", OUT_X - 0.105, VDD_Y + GATE_OUT_Y, OUT_X + 0.105, HEIGHT)
    draw.box("m4", MIDDLE - 0.105, 0, MIDDLE + 0.105, HEIGHT)

    # VSS
    for rail in (LATCH_VSS_Y, OUT_VSS_Y):
        draw.via("via1", VSS_STRAP_X, VDD_Y + rail, "h", "v")
    draw.box("m2", VSS_STRAP_X - 0.105, VDD_Y + OUT_VSS_Y, VSS_STRAP_X + 0.105, VDD_Y + LATCH_VSS_Y)

    # PORTS
    draw.label("m2", "OUTB", OUTB_X, HEIGHT - 0.20)
    draw.label("m2", "OUT", OUT_X, HEIGHT - 0.20)
    draw.label("m2", "Q", Q_X, 0.20)
    draw.label("m2", "DONE", DONE_X, 0.20)
    draw.label("m1", "VDD", 0.10, VDD_Y)
    draw.label("m1", "VSS", 0.10, VDD_Y + OUT_VSS_Y)
    return draw.cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "layout" / "pitram_dout.gds")
    args = parser.parse_args()
    top = dout()
    library = gdstk.Library("pitram", unit=1e-6, precision=1e-9)
    library.add(top)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)


if __name__ == "__main__":
    main()
