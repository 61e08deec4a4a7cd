#!/usr/bin/env python3
"""Rail levels for a 64 x 64 array in 16 partitions, chosen by dynamic programming on the margin model."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pitram_model as model  # noqa: E402

PARTITIONS = 16
CELLS_PER_PARTITION = 256
STEP_V = 0.01


class LevelError(Exception):
    pass


def partition_curves(fit, temp, rails):
    """Probability that a partition passes at each rail, and its cells' standby current there.

    A partition runs on the lowest level at which it passes, so the pass probability must not fall
    as the rail rises. It is made monotonic by a running maximum.
    """
    passing = np.array([fit.partition_yield(rail, temp, CELLS_PER_PARTITION) for rail in rails])
    current = np.array([CELLS_PER_PARTITION * fit.cell_leak_a(rail, temp) for rail in rails])
    return np.maximum.accumulate(passing), current


def expected_current(levels, rails, passing, current):
    """Expected standby current of one passing partition on the given grid indices (ascending)."""
    total, below = 0.0, 0.0
    for index in levels:
        total += (passing[index] - below) * current[index]
        below = passing[index]
    return total / passing[levels[-1]]


def choose_levels(rails, passing, current, count, target):
    """Grid indices of the levels with the least expected current whose top meets the array yield.

    This is the dynamic programme of "Modeling and Optimization Techniques for Yield-Aware SRAM
    Post-Silicon Tuning", Section III-C: best[j][i] is the least expected current (not yet divided by
    the yield) with j levels and the highest on rail i.
    """
    size = len(rails)
    best = np.full((count + 1, size), np.inf)
    previous = np.full((count + 1, size), -1, dtype=int)
    best[1] = passing * current
    for j in range(2, count + 1):
        for i in range(size):
            for h in range(i):
                cost = best[j - 1][h] + (passing[i] - passing[h]) * current[i]
                if cost < best[j][i]:
                    best[j][i], previous[j][i] = cost, h

    feasible = [i for i in range(size) if passing[i] ** PARTITIONS >= target and np.isfinite(best[count][i])]
    if not feasible:
        raise LevelError(f"no rail up to {rails[-1]:.2f} V reaches an array yield of {target:g}")
    top = min(feasible, key=lambda i: best[count][i] / passing[i])

    levels, j, i = [], count, top
    while i >= 0 and j >= 1:
        levels.append(i)
        i, j = previous[j][i], j - 1
    return sorted(levels)


def uniform_levels(rails, top, count):
    """Evenly spaced levels from the lowest grid rail up to the given top level, snapped to the grid."""
    wanted = rails[0] + (rails[top] - rails[0]) * np.arange(1, count + 1) / count
    return sorted({int(np.argmin(np.abs(rails - value))) for value in wanted})


def describe(name, levels, rails, passing, current):
    volts = ", ".join(f"{rails[i]:.2f}" for i in levels)
    yield_array = passing[levels[-1]] ** PARTITIONS
    standby = PARTITIONS * expected_current(levels, rails, passing, current)
    return f"{name:8s} levels {volts} V, array yield {yield_array:.6f}, cell standby {standby * 1e6:.4f} uA"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="model.json of a model bench run")
    parser.add_argument("--levels", type=int, default=3)
    parser.add_argument("--target", type=float, default=0.999, help="array yield")
    parser.add_argument("--temp", type=float, help="default: the run's corner temperature")
    args = parser.parse_args(argv)

    try:
        fit, record = model.load(args.record)
        temp = args.temp if args.temp is not None else float(record["corner"]["temp"])
        if args.levels < 1:
            raise LevelError("--levels must be at least 1")
        rails = np.arange(model.FIT_RAILS[0], model.FIT_RAILS[-1] + STEP_V / 2, STEP_V)
        passing, current = partition_curves(fit, temp, rails)
        chosen = choose_levels(rails, passing, current, args.levels, args.target)
        uniform = uniform_levels(rails, chosen[-1], args.levels)
    except (model.ModelError, LevelError, KeyError, TypeError, ValueError) as error:
        print(f"rail_levels.py: {error}", file=sys.stderr)
        return 1

    print(f"corner {record['corner']['name']} at {temp:g} C, {PARTITIONS} partitions of {CELLS_PER_PARTITION} "
          f"cells, array yield target {args.target:g}")
    print(describe("chosen", chosen, rails, passing, current))
    print(describe("uniform", uniform, rails, passing, current))
    print(describe("single", [chosen[-1]], rails, passing, current))
    return 0


if __name__ == "__main__":
    sys.exit(main())
