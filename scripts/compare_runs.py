#!/usr/bin/env python3
"""Holds a function-bench run at the chosen solver options against the tight reference run."""

import argparse
import re
import sys
from pathlib import Path

EXACT = ["errors", "cal_cycles"]
LEVELS = [f"rail{partition}_v" for partition in range(4)]
CLOSE = ([f"vvdd{partition}_v" for partition in range(4)] + [f"vvdd{partition}_low" for partition in range(4)]
         + ["t_access_ns"])
TOLERANCE = 0.02
# ngspice's meas lines carry the window after the value ("vvdd0_low = 9.8e-01 at= 1.0e-06").
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
                    r"(?:\s+(?:at|from|to)=\s*\S+)*\s*$")


class CompareError(Exception):
    pass


def figures(folder):
    """Every "name = number" line of the run's ngspice log and command log, the last value of each."""
    found = {}
    for name in ("function.log", "command.log"):
        path = Path(folder) / name
        try:
            text = path.read_text()
        except OSError as error:
            raise CompareError(f"cannot read {path}: {error.strerror}")
        for line in text.splitlines():
            match = FIGURE.match(line)
            if match:
                found[match[1]] = float(match[2])
    missing = [name for name in EXACT + LEVELS + CLOSE if name not in found]
    if missing:
        raise CompareError(f"{folder} lacks {' '.join(missing)}")
    return found


def compare(chosen, tight, vdd):
    """Rows of (figure, chosen, tight, relative difference or None, pass)."""
    rows = []
    for name in EXACT:
        rows.append((name, chosen[name], tight[name], None, chosen[name] == tight[name]))
    for name in LEVELS:
        same = (chosen[name] > vdd / 2) == (tight[name] > vdd / 2)
        rows.append((name, chosen[name], tight[name], None, same))
    for name in CLOSE:
        if tight[name] == 0:
            raise CompareError(f"the tight run's {name} is zero")
        difference = (chosen[name] - tight[name]) / tight[name]
        rows.append((name, chosen[name], tight[name], difference, abs(difference) <= TOLERANCE))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("chosen", help="run folder of the chosen options")
    parser.add_argument("tight", help="run folder of the tight reference")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        rows = compare(figures(args.chosen), figures(args.tight), args.vdd)
    except CompareError as error:
        print(f"compare_runs.py: {error}", file=sys.stderr)
        return 1

    print(f"{'figure':<14} {'chosen':>12} {'tight':>12} {'difference':>11}")
    for name, chosen, tight, difference, good in rows:
        shown = "" if difference is None else f"{100 * difference:+.2f} %"
        print(f"{name:<14} {chosen:>12.6g} {tight:>12.6g} {shown:>11}  {'ok' if good else 'MISS'}")
    misses = sum(not row[4] for row in rows)
    print(f"options_misses = {misses}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
