#!/usr/bin/env python3
"""Plots a drawn PITRAM layout as a PNG: one cell, or the array with its column periphery."""

import argparse
import math
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# Drawn bottom to top
STYLE = [
    ((31, 0), "NWell", "#e8d8a0", 1.0),
    ((1, 0), "Activ", "#3a9a3a", 0.8),
    ((14, 0), "pSD", "#c8a0c8", 0.25),
    ((5, 0), "GatPoly", "#d03030", 0.8),
    ((8, 0), "Metal1", "#3060d0", 0.45),
    ((10, 0), "Metal2", "#d09020", 0.45),
    ((30, 0), "Metal3", "#20a0a0", 0.40),
    ((50, 0), "Metal4", "#808080", 0.25),
]


# The column leaves from the array down, each drawn for column 0 at the 4.76 um pitch. Odd columns are
# mirrored, as the array's columns are, so BL and BLB meet their slices.
COLUMN_LEAVES = ["pitram_precharge", "pitram_writedrv", "pitram_sa", "pitram_dout"]
COLUMNS, CELL_W, BITLINE_END = 16, 4.76, -1.80


def read_cell(gds, name):
    cells = {cell.name: cell for cell in gdstk.read_gds(str(gds)).cells}
    if name not in cells:
        raise SystemExit(f"{gds} holds no cell {name}")
    return cells[name]


def with_columns(array_gds):
    """The array with the 16 column stacks below it, placed for the picture only (no GDS is written)."""
    top = gdstk.Cell("pitram_array_columns")
    top.add(gdstk.Reference(read_cell(array_gds, "pitram_array")))
    y = BITLINE_END
    for leaf in COLUMN_LEAVES:
        cell = read_cell(array_gds.with_name(leaf + ".gds"), leaf)
        (_, y0), (_, y1) = cell.bounding_box()
        y -= y1 - y0
        for column in range(COLUMNS):
            if column % 2:
                top.add(gdstk.Reference(cell, ((column + 1) * CELL_W, y - y0), rotation=math.pi, x_reflection=True))
            else:
                top.add(gdstk.Reference(cell, (column * CELL_W, y - y0)))
    return top


def plot(gds, png, top, window=None, dpi=110, columns=False):
    cell = with_columns(gds) if columns else read_cell(gds, top)
    cell = cell.copy(top + "_flat").flatten()
    (x0, y0), (x1, y1) = window or cell.bounding_box()
    figure, axes = plt.subplots(figsize=(min(14, 3 + (x1 - x0) / 8), min(9, 2 + (y1 - y0) / 8)))
    for (layer, datatype), name, colour, alpha in STYLE:
        shapes = [polygon.points for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=dpi)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "layout" / "pitram_array.gds")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "layout.png")
    parser.add_argument("--cell", default="pitram_array")
    parser.add_argument("--window", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"))
    parser.add_argument("--dpi", type=int, default=110)
    parser.add_argument("--columns", action="store_true",
                        help="place the drawn column leaves below the array (from the GDS files beside it)")
    args = parser.parse_args()
    window = ((args.window[0], args.window[1]), (args.window[2], args.window[3])) if args.window else None
    plot(args.gds, args.out, args.cell, window, args.dpi, args.columns)


if __name__ == "__main__":
    main()
