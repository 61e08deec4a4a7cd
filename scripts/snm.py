#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np


class ButterflyError(Exception):
    pass


def read_curve(path):
    """Return (forced, read) arrays from the first two columns of a wrdata file."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ButterflyError(f"{path}: {error.strerror}") from error

    rows = []
    for number, fields in enumerate(lines, start=1):
        if len(fields) < 2:
            raise ButterflyError(f"{path}:{number}: expected two columns")
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError as error:
            raise ButterflyError(f"{path}:{number}: not a number") from error

    data = np.array(rows)
    if len(data) < 3:
        raise ButterflyError(f"{path}: fewer than three points")
    if not np.all(np.isfinite(data)):
        raise ButterflyError(f"{path}: non-finite values")
    return data[:, 0], data[:, 1]


def rotated(q, qb):
    """Sort a curve in the (Q, QB) plane by u = Q - QB and return (u, Q + QB)."""
    u = q - qb
    w = q + qb
    order = np.argsort(u, kind="stable")
    u, w = u[order], w[order]

    # Flat stretches of a measured curve can repeat a u value; keep one of each.
    keep = np.concatenate(([True], np.diff(u) > 0))
    return u[keep], w[keep]


def lobe_squares(sweep_q, sweep_qb):
    """Largest-square sides (volts) of the two lobes of a butterfly.

    sweep_q is (Q forced, QB read) and sweep_qb is (QB forced, Q read). The
    plane is turned by 45 degrees as in Seevinck, List and Lohstroh,
    "Static-Noise Margin Analysis of MOS SRAM Cells" (IEEE JSSC 22(5), 1987),
    Section III: a square's diagonal lies on a line of constant Q - QB, so
    the gap in Q + QB between the curves is twice the side.
    """
    u_a, w_a = rotated(sweep_q[0], sweep_q[1])
    u_b, w_b = rotated(sweep_qb[1], sweep_qb[0])

    low = max(u_a[0], u_b[0])
    high = min(u_a[-1], u_b[-1])
    if not low < high:
        raise ButterflyError("the two curves do not overlap")

    # Both curves are piecewise linear, so the gap peaks on a breakpoint.
    grid = np.union1d(u_a, u_b)
    grid = grid[(grid >= low) & (grid <= high)]
    gap = np.interp(grid, u_a, w_a) - np.interp(grid, u_b, w_b)

    upper = max(0.0, float(gap.max())) / 2
    lower = max(0.0, float(-gap.min())) / 2
    return upper, lower


def snm(sweep_q, sweep_qb):
    """Static noise margin in volts: the smaller lobe, 0 for a monostable cell."""
    return min(lobe_squares(sweep_q, sweep_qb))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Largest-square SNM of a butterfly from two wrdata files.")
    parser.add_argument("sweep_q", help="wrdata file of the sweep that forces Q")
    parser.add_argument("sweep_qb", help="wrdata file of the sweep that forces QB")
    parser.add_argument("--name", default="snm_mv", help="figure name to print")
    args = parser.parse_args(argv)

    # signoff starts post scripts in the project root, and the deck wrote into its run folder
    folder = os.environ.get("SIGNOFF_DIR", "")
    try:
        sweep_q = read_curve(os.path.join(folder, args.sweep_q))
        sweep_qb = read_curve(os.path.join(folder, args.sweep_qb))
        value = snm(sweep_q, sweep_qb)
    except ButterflyError as error:
        print(f"snm.py: {error}", file=sys.stderr)
        return 1

    print(f"{args.name} = {value * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
