#!/usr/bin/env python3
"""Draws the PITRAM write driver, one column slice, as GDS."""

import argparse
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

# SLICE
WIDTH = 4.76
AXIS = WIDTH / 2
BL_X = 0.63
HEIGHT = 4.52

# PULL-DOWN ROW
# One active across the axis: BL, DB gate, PULL, WPULSE gate, VSS on the axis, and the mirror image out
# to BLB. Gates run along y, so the row's height is the device width.
PITCH = 0.255         # contact to gate centre
ROW = (0.52, 1.52)
ROW_CONTACTS = (0.68, 1.02, 1.36)
STRAP_Y = 1.02        # via1 of the drain and PULL straps
WPULSE_Y = 0.25       # WPULSE poly pad, its stack and the Metal3 line
TIE_X = 0.85          # substrate ties beside the row

# RAILS AND INVERTER
VSS_RAIL = (1.68, 1.98)
N_Y = 2.27            # inverter nMOS, 0.15 wide
GATE_Y = 2.67         # inverter gate contact, D and DB crossings
P_Y = 3.19            # inverter pMOS, 0.30 wide
VDD_Y = 3.82          # n-well ties under the VDD rail
INVERTER_OFFSET = 0.40    # inverter contacts from its gate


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


def writedrv():
    draw = Drawing("pitram_writedrv")

    def mirrored(layer, x0, y0, x1, y1):
        draw.box(layer, x0, y0, x1, y1)
        draw.box(layer, WIDTH - x0, y0, WIDTH - x1, y1)

    drain_x, data_x, pull_x, pulse_x = (AXIS - k * PITCH for k in (4, 3, 2, 1))
    low, high = ROW

    # PULL-DOWN ROW
    draw.box("activ", drain_x - 0.15, low, WIDTH - drain_x + 0.15, high)
    for x in (drain_x, pull_x, AXIS, WIDTH - pull_x, WIDTH - drain_x):
        for y in ROW_CONTACTS:
            draw.square("cont", x, y, 0.08)
        draw.box("m1", x - 0.08, ROW_CONTACTS[0] - 0.13, x + 0.08, ROW_CONTACTS[-1] + 0.13)

    # SUBSTRATE TIES
    # The ties stay 0.18 clear of the row's N+ active, and their pSD 0.30 clear of its gates.
    mirrored("activ", TIE_X - 0.15, low, TIE_X + 0.15, high)
    mirrored("psd", TIE_X - 0.18, low - 0.03, TIE_X + 0.18, high + 0.03)
    for y in ROW_CONTACTS:
        draw.square("cont", TIE_X, y, 0.08)
        draw.square("cont", WIDTH - TIE_X, y, 0.08)
    mirrored("m1", TIE_X - 0.08, ROW_CONTACTS[0] - 0.13, TIE_X + 0.08, VSS_RAIL[0])

    # WPULSE GATES
    # Both pulse fingers hang from one poly bar below the row, contacted on the axis.
    for x in (pulse_x, WIDTH - pulse_x):
        draw.box("poly", x - 0.065, WPULSE_Y, x + 0.065, high + 0.18)
    draw.box("poly", pulse_x - 0.065, WPULSE_Y - 0.15, WIDTH - pulse_x + 0.065, WPULSE_Y + 0.15)

    # WPULSE STACK
    # The pads here are lone pieces of metal, so they are stretched along x to the minimum area.
    draw.square("cont", AXIS, WPULSE_Y, 0.08)
    draw.via("via1", AXIS, WPULSE_Y, "h", "h")
    draw.square("m1", AXIS, WPULSE_Y, 0.225, 0.105)
    draw.square("m2", AXIS, WPULSE_Y, 0.35, 0.105)
    draw.via("via2", AXIS, WPULSE_Y, "h", "h")
    draw.box("m3", 0, WPULSE_Y - 0.105, WIDTH, WPULSE_Y + 0.105)

    # DATA GATES
    # DB on the BL side and D on the BLB side run up under the VSS rail to pads beside the inverter.
    mirrored("poly", data_x - 0.065, low - 0.18, data_x + 0.065, GATE_Y)
    mirrored("poly", data_x - 0.15, GATE_Y - 0.15, data_x + 0.15, GATE_Y + 0.15)
    draw.contact(data_x, GATE_Y, "h")
    draw.contact(WIDTH - data_x, GATE_Y, "h")

    # BITLINES AND PULL
    for near, far in ((BL_X, drain_x), (WIDTH - BL_X, WIDTH - drain_x)):
        draw.box("m2", near - 0.105, 0, near + 0.105, HEIGHT)
        draw.via("via1", far, STRAP_Y, "v", "h")
        draw.box("m2", min(near, far) - 0.105, STRAP_Y - 0.105, max(near, far) + 0.105, STRAP_Y + 0.105)
    for x in (pull_x, WIDTH - pull_x):
        draw.via("via1", x, STRAP_Y, "v", "h")
    draw.box("m2", pull_x - 0.145, STRAP_Y - 0.105, WIDTH - pull_x + 0.145, STRAP_Y + 0.105)

    # INVERTER
    # The 0.15 nMOS widens to 0.30 at its contacts, which sit 0.40 from the gate so the widened
    # active keeps clear of the gate's end cap.
    drain, source = AXIS - INVERTER_OFFSET, AXIS + INVERTER_OFFSET
    draw.box("activ", drain - 0.15, N_Y - 0.075, source + 0.15, N_Y + 0.075)
    draw.box("activ", drain - 0.15, P_Y - 0.15, source + 0.15, P_Y + 0.15)
    for x in (drain, source):
        draw.square("activ", x, N_Y, 0.15)
        draw.contact(x, N_Y, "h")
        draw.contact(x, P_Y, "h")
    draw.box("poly", AXIS - 0.065, N_Y - 0.075 - 0.18, AXIS + 0.065, P_Y + 0.15 + 0.18)
    draw.square("poly", AXIS, GATE_Y, 0.15)
    draw.contact(AXIS, GATE_Y)
    draw.box("m1", drain - 0.08, N_Y - 0.08, drain + 0.08, P_Y + 0.08)
    draw.box("m1", source - 0.08, VSS_RAIL[1], source + 0.08, N_Y)
    draw.box("m1", source - 0.08, P_Y, source + 0.08, VDD_Y)

    # PMOS WELL AND IMPLANT
    draw.box("psd", drain - 0.33, P_Y - 0.48, source + 0.33, P_Y + 0.45)
    draw.box("nwell", drain - 0.46, P_Y - 0.46, source + 0.46, VDD_Y + 0.39)

    # D AND DB
    draw.stack(AXIS, GATE_Y, "m4")
    draw.box("m1", AXIS, GATE_Y - 0.08, WIDTH - data_x + 0.13, GATE_Y + 0.08)
    draw.box("m1", data_x - 0.13, GATE_Y - 0.08, drain + 0.08, GATE_Y + 0.08)
    draw.box("m4", AXIS - 0.105, 0, AXIS + 0.105, HEIGHT)

    # N-WELL TIES
    draw.box("activ", drain - 0.15, VDD_Y - 0.15, source + 0.15, VDD_Y + 0.15)
    for x in (AXIS - 0.34, AXIS, AXIS + 0.34):
        draw.square("cont", x, VDD_Y, 0.08)

    # RAILS
    draw.box("m1", 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
    draw.box("m1", 0, VDD_Y - 0.15, WIDTH, VDD_Y + 0.15)
    draw.box("m1", AXIS - 0.08, ROW_CONTACTS[-1], AXIS + 0.08, VSS_RAIL[0])

    # PORTS
    draw.label("m2", "BL", BL_X, HEIGHT / 2)
    draw.label("m2", "BLB", WIDTH - BL_X, HEIGHT / 2)
    draw.label("m3", "WPULSE", 0.10, WPULSE_Y)
    draw.label("m4", "D", AXIS, HEIGHT / 2)
    draw.label("m1", "VSS", 0.10, sum(VSS_RAIL) / 2)
    draw.label("m1", "VDD", 0.10, VDD_Y)
    return draw.cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "layout" / "pitram_writedrv.gds")
    args = parser.parse_args()
    top = writedrv()
    library = gdstk.Library("pitram", unit=1e-6, precision=1e-9)
    library.add(top)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)


if __name__ == "__main__":
    main()
