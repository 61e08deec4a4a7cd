#!/usr/bin/env python3
"""Measures two of the kit's rules on a GDS: LU.b and the spacing beside wide metal."""

import argparse
import bisect
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
ACTIV, PSD, NWELL, GATPOLY = (1, 0), (14, 0), (31, 0), (5, 0)
TIE_REACH = 20.0      # LU.b
SAMPLE = 0.25         # points of each N+ area are taken this far apart


@dataclass(frozen=True)
class WideRule:
    figure: str
    layer: str
    number: int
    width: float      # a line wider than this
    run: float        # over a parallel run longer than this
    space: float


WIDE_RULES = [
    WideRule("metal1_wide_space_um", "Metal1", 8, 0.30, 1.0, 0.22),
    WideRule("metal1_wide10_space_um", "Metal1", 8, 10.0, 10.0, 0.60),
    *[rule for name, number in (("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67))
      for rule in (WideRule(f"{name.lower()}_wide_space_um", name, number, 0.39, 1.0, 0.24),
                   WideRule(f"{name.lower()}_wide10_space_um", name, number, 10.0, 10.0, 0.60))],
    WideRule("topmetal2_wide_space_um", "TopMetal2", 134, 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


# LAYOUT

def read(path, top):
    if not Path(path).is_file():
        raise RuleError(f"{path} does not exist")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises plain errors on a file that is no GDS
        raise RuleError(f"{path} is not a readable GDS file: {error}") from None
    cells = {cell.name: cell for cell in library.cells}
    if top not in cells:
        raise RuleError(f"{path} holds no cell {top}")
    flat = cells[top].copy(top + "_flat").flatten()
    shapes = {}
    for polygon in flat.polygons:
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return shapes


def merged(polygons):
    return gdstk.boolean(polygons, [], "or") if polygons else []


def subtract(polygons, cut):
    if not polygons:
        return []
    return gdstk.boolean(polygons, cut, "not") if cut else merged(polygons)


def intersect(polygons, other):
    if not polygons or not other:
        return []
    return gdstk.boolean(polygons, other, "and")


# LU.b

def point_distance(x, y, polygon):
    """Distance from a point to a polygon, zero inside it."""
    if polygon.contain(x, y):
        return 0.0
    points = polygon.points
    best = math.inf
    for (x0, y0), (x1, y1) in zip(points, list(points[1:]) + [points[0]]):
        dx, dy = x1 - x0, y1 - y0
        length = dx * dx + dy * dy
        t = 0.0 if length == 0 else max(0.0, min(1.0, ((x - x0) * dx + (y - y0) * dy) / length))
        best = min(best, math.hypot(x - x0 - t * dx, y - y0 - t * dy))
    return best


def sample_points(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    points = [tuple(point) for point in polygon.points]
    steps_x, steps_y = max(1, math.ceil((x1 - x0) / SAMPLE)), max(1, math.ceil((y1 - y0) / SAMPLE))
    for i in range(steps_x + 1):
        for j in range(steps_y + 1):
            x, y = x0 + (x1 - x0) * i / steps_x, y0 + (y1 - y0) * j / steps_y
            if polygon.contain(x, y):
                points.append((x, y))
    return points


def n_plus_and_ties(shapes):
    active, implant = shapes.get(ACTIV, []), shapes.get(PSD, [])
    well, poly = shapes.get(NWELL, []), shapes.get(GATPOLY, [])
    outside = subtract(active, well)
    n_plus = subtract(outside, implant)
    ties = subtract(intersect(outside, implant), poly)
    return n_plus, ties


def tie_reach(shapes):
    """(largest distance from any part of N+ outside the n-well to a substrate tie in um, or None with no
    such N+; N+ areas beyond the reach). The distance is taken over points SAMPLE apart, and the areas
    beyond come from the ties grown by TIE_REACH."""
    n_plus, ties = n_plus_and_ties(shapes)
    if not n_plus:
        return None, []
    if not ties:
        return math.inf, n_plus
    boxes = [tie.bounding_box() for tie in ties]
    worst = 0.0
    for area in n_plus:
        for x, y in sample_points(area):
            nearest = math.inf
            for bound, k in sorted((box_distance(x, y, box), k) for k, box in enumerate(boxes)):
                if bound >= nearest:
                    break
                nearest = min(nearest, point_distance(x, y, ties[k]))
            worst = max(worst, nearest)
    reach = gdstk.offset(ties, TIE_REACH, join="round", tolerance=1e-3)
    beyond = [piece for piece in subtract(n_plus, reach) if piece.area() > 1e-6]
    return worst, beyond


def box_distance(x, y, box):
    (x0, y0), (x1, y1) = box
    return math.hypot(max(x0 - x, 0, x - x1), max(y0 - y, 0, y - y1))


# WIDE METAL

@dataclass
class Edge:
    horizontal: bool
    level: float      # y of a horizontal edge, x of a vertical one
    low: float
    high: float
    outward: int      # +1 or -1 across the edge


def edges(polygons):
    found = []
    for polygon in polygons:
        points = polygon.points
        clockwise = signed_area(points) < 0
        for (x0, y0), (x1, y1) in zip(points, list(points[1:]) + [points[0]]):
            if abs(y1 - y0) < 1e-9 and abs(x1 - x0) > 1e-9:
                # Counter-clockwise: the outside lies to the right of each edge.
                outward = -1 if x1 > x0 else 1
                found.append(Edge(True, y0, min(x0, x1), max(x0, x1), -outward if clockwise else outward))
            elif abs(x1 - x0) < 1e-9 and abs(y1 - y0) > 1e-9:
                outward = 1 if y1 > y0 else -1
                found.append(Edge(False, x0, min(y0, y1), max(y0, y1), -outward if clockwise else outward))
            elif abs(x1 - x0) > 1e-9 and abs(y1 - y0) > 1e-9:
                raise RuleError("an edge is neither horizontal nor vertical, and the spacing check takes "
                                "Manhattan shapes only")
    return found


def signed_area(points):
    return 0.5 * sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, list(points[1:]) + [points[0]]))


def on_boundary(edge, boundary):
    return any(other.horizontal == edge.horizontal and abs(other.level - edge.level) < 1e-6
               and other.low <= edge.low + 1e-6 and other.high >= edge.high - 1e-6 and other.outward == edge.outward
               for other in boundary)


def wide_spaces(polygons, rule):
    """Smallest space beside a line wider than rule.width over a run above rule.run, or None when there is
    no such pair, and the places where it is under rule.space: [(space, x, y)]."""
    metal = merged(polygons)
    if not metal:
        return None, []
    core = gdstk.offset(metal, -(rule.width / 2 + 1e-4), join="miter")
    wide = gdstk.offset(core, rule.width / 2 + 1e-4, join="miter") if core else []
    if not wide:
        return None, []
    boundary = edges(metal)
    wide_edges = [edge for edge in edges(wide) if on_boundary(edge, boundary)]
    smallest, faults = None, []
    for horizontal in (True, False):
        others = sorted((edge for edge in boundary if edge.horizontal == horizontal), key=lambda edge: edge.level)
        levels = [edge.level for edge in others]
        reach = max(rule.space, 1.0) * 2
        for edge in (edge for edge in wide_edges if edge.horizontal == horizontal):
            start = bisect.bisect_left(levels, edge.level - reach)
            stop = bisect.bisect_right(levels, edge.level + reach)
            for other in others[start:stop]:
                gap = (other.level - edge.level) * edge.outward
                if gap <= 1e-9 or other.outward != -edge.outward:
                    continue
                run = min(edge.high, other.high) - max(edge.low, other.low)
                if run <= rule.run:
                    continue
                smallest = gap if smallest is None else min(smallest, gap)
                if gap < rule.space - 1e-6:
                    middle = (max(edge.low, other.low) + min(edge.high, other.high)) / 2
                    where = (middle, edge.level) if horizontal else (edge.level, middle)
                    faults.append((gap, *where))
    return smallest, faults


# REPORT

def check(path, top):
    """Prints the figures; returns the number of violations."""
    shapes = read(path, top)
    violations = 0

    worst, beyond = tie_reach(shapes)
    print(f"lu_b_um = {worst:.2f}" if worst is not None else "lu_b_um: no N+ area outside the n-well")
    for area in beyond:
        (x0, y0), (x1, y1) = area.bounding_box()
        print(f"LU.b: N+ area at ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) lies over {TIE_REACH:g} um "
              "from a substrate tie")
    violations += len(beyond)
    if not beyond and worst is not None and worst > TIE_REACH:
        violations += 1

    for rule in WIDE_RULES:
        smallest, faults = wide_spaces(shapes.get((rule.number, 0), []), rule)
        name = rule.figure
        print(f"{name} = {smallest:.3f}" if smallest is not None else f"{name}: no line wider than {rule.width:g} um "
              f"with a neighbour over a run above {rule.run:g} um")
        for gap, x, y in faults:
            print(f"{rule.layer} wide-metal space: {gap:.3f} um at ({x:.3f}, {y:.3f}), "
                  f"at least {rule.space:g} um needed")
        violations += len(faults)
    print(f"violations = {violations}")
    return violations


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", type=Path, default=ROOT / "build" / "layout" / "pitram_array.gds")
    parser.add_argument("--cell", default="pitram_array")
    args = parser.parse_args(argv)
    try:
        return 1 if check(args.gds, args.cell) else 0
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
