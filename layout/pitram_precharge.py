#!/usr/bin/env python3
"""Draws the PITRAM bitline precharge, one column slice, as GDS."""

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
BL_X, BLB_X = 0.63, WIDTH - 0.63
HEIGHT = 2.40

# Rows, bottom to top: VDD rail over the well tie, pMOS strip, gate bar with PRE_N on Metal3.
VDD_Y = 0.70
WELL = (0.31, 2.09)
IMPLANT = (VDD_Y + 0.18, 2.08)
STRIP = (1.18, 1.78)          # pull-ups, 0.60 wide
EQ_STRIP = (1.33, 1.63)       # equaliser, 0.30 wide, on the strip's centre line
ROW_Y = sum(STRIP) / 2
BAR = (1.85, 1.98)
PRE_Y = 2.00

# Columns from the centre line outwards: equaliser gate, bitline contact, pull-up gate, VDD contact.
PITCH = 0.255
GATES = (MIDDLE - 2 * PITCH, MIDDLE, MIDDLE + 2 * PITCH)
BL_CONTACT, BLB_CONTACT = MIDDLE - PITCH, MIDDLE + PITCH
VDD_CONTACTS = (MIDDLE - 3 * PITCH, MIDDLE + 3 * PITCH)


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


def precharge():
    draw = Drawing("pitram_precharge")

    # WELL AND IMPLANT
    # Both run edge to edge and merge with the neighbouring columns.
    draw.box("nwell", 0, WELL[0], WIDTH, WELL[1])
    draw.box("psd", 0, IMPLANT[0], WIDTH, IMPLANT[1])

    # WELL TIE
    # Kept 0.24 inside the column, since the well's edge at the column edge counts in a column alone.
    draw.box("activ", 0.25, VDD_Y - 0.15, WIDTH - 0.25, VDD_Y + 0.15)
    for k in range(-4, 5):
        draw.square("cont", MIDDLE + k * 0.495, VDD_Y, 0.08)

    # ACTIVE
    # The strip narrows to the equaliser's 0.30 inside the bitline contacts, so every gate sits on a
    # rectangle of its own width. The pull-up's full width runs 0.23 past its gate (Act.c).
    left, right = VDD_CONTACTS[0] - 0.15, VDD_CONTACTS[1] + 0.15
    step = GATES[0] + 0.065 + 0.23
    draw.box("activ", left, STRIP[0], step, STRIP[1])
    draw.box("activ", WIDTH - step, STRIP[0], right, STRIP[1])
    draw.box("activ", step, EQ_STRIP[0], WIDTH - step, EQ_STRIP[1])
    for x in (*VDD_CONTACTS, BL_CONTACT, BLB_CONTACT):
        draw.square("cont", x, ROW_Y, 0.08)

    # GATES
    for x in GATES:
        low = (EQ_STRIP if x == MIDDLE else STRIP)[0] - 0.18
        draw.box("poly", x - 0.065, low, x + 0.065, BAR[1])
    draw.box("poly", GATES[0] - 0.065, BAR[0], GATES[-1] + 0.065, BAR[1])
    draw.square("poly", MIDDLE, PRE_Y, 0.15)
    draw.square("cont", MIDDLE, PRE_Y, 0.08)
    draw.square("m1", MIDDLE, PRE_Y, 0.155)
    draw.stack(MIDDLE, PRE_Y, "m3", along="h")
    draw.box("m3", 0, PRE_Y - 0.105, WIDTH, PRE_Y + 0.105)

    # VDD
    draw.box("m1", 0, VDD_Y - 0.20, WIDTH, VDD_Y + 0.20)
    for x in VDD_CONTACTS:
        draw.box("m1", x - 0.08, VDD_Y, x + 0.08, ROW_Y + 0.13)

    # BITLINES
    # Each bitline contact carries its via, and a Metal2 spur joins the through-line.
    for contact, line in ((BL_CONTACT, BL_X), (BLB_CONTACT, BLB_X)):
        draw.via("via1", contact, ROW_Y, "v", "h")
        draw.box("m1", contact - 0.105, ROW_Y - 0.305, contact + 0.105, ROW_Y + 0.145)
        draw.box("m2", contact, ROW_Y - 0.105, line, ROW_Y + 0.105)
        draw.box("m2", line - 0.105, 0, line + 0.105, HEIGHT)

    # PORTS
    draw.label("m2", "BL", BL_X, HEIGHT / 2)
    draw.label("m2", "BLB", BLB_X, HEIGHT / 2)
    draw.label("m3", "PRE_N", 0.10, PRE_Y)
    draw.label("m1", "VDD", 0.10, VDD_Y)
    return draw.cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "layout" / "pitram_precharge.gds")
    args = parser.parse_args()
    top = precharge()
    library = gdstk.Library("pitram", unit=1e-6, precision=1e-9)
    library.add(top)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)


if __name__ == "__main__":
    main()
