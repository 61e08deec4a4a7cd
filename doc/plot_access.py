#!/usr/bin/env python3
"""Read access against temperature from the read runs of make access-temperature."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

WHERE = re.compile(r"^(\w+) temp=(-?[0-9.]+)$")


def access_points(values_csv):
    """(corner, [(temp, t_access_ns)]) from the read_access rows of a signoff run's values.csv."""
    corner = None
    points = []
    try:
        with open(values_csv, newline="") as handle:
            for record in csv.DictReader(handle):
                if record.get("row") != "read_access":
                    continue
                match = WHERE.match(record.get("where", ""))
                if not match:
                    raise ValueError(f"{values_csv}: unexpected condition {record.get('where')!r}")
                if corner not in (None, match[1]):
                    raise ValueError(f"{values_csv}: more than one corner")
                corner = match[1]
                points.append((float(match[2]), float(record["value"])))
    except OSError as error:
        raise ValueError(f"{values_csv}: {error.strerror}") from error
    if len(points) < 2:
        raise ValueError(f"{values_csv}: fewer than two read_access values")
    return corner, sorted(points)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="signoff sim output folders, one a corner")
    parser.add_argument("--out", default="doc/access_temperature.png")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    figure, axes = plt.subplots(figsize=(7, 3.6))
    try:
        for run in args.runs:
            corner, points = access_points(Path(run) / "spec" / "values.csv")
            axes.plot([t for t, _ in points], [a for _, a in points], marker="o", label=corner)
    except ValueError as error:
        print(f"plot_access: {error}", file=sys.stderr)
        return 1
    axes.axhline(5.0, color="red", linestyle="--", linewidth=1, label="limit 5 ns")
    axes.axhline(3.5, color="gray", linestyle=":", linewidth=1, label="stretch 3.5 ns")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("clock to valid Q (ns)")
    axes.set_ylim(0, 5.5)
    axes.legend(fontsize=8, ncol=5, loc="lower center")
    axes.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
