#!/usr/bin/env python3
"""Plot of the four partition rails and CAL_DONE from a function run's raw file."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_raw(path):
    """Vectors of an ngspice binary raw file with real data, by name."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not a binary raw file")
    header = data[:marker].decode()
    variables = int(re.search(r"No\. Variables:\s*(\d+)", header)[1])
    points = int(re.search(r"No\. Points:\s*(\d+)", header)[1])
    if "complex" in re.search(r"Flags:\s*(.*)", header)[1]:
        raise ValueError(f"{path}: complex data")
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", header.split("\nVariables:", 1)[1], re.M)[:variables]
    values = np.frombuffer(data, dtype="<f8", count=variables * points, offset=marker + 8)
    return dict(zip(names, values.reshape(points, variables).T))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="function.raw of a function run")
    parser.add_argument("--out", default="doc/calibration.png")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    vectors = read_raw(args.raw)
    time_ns = vectors["time"] * 1e9

    figure, (rails, done) = plt.subplots(2, 1, figsize=(7, 4), sharex=True, height_ratios=[3, 1])
    for partition in range(4):
        rails.plot(time_ns, vectors[f"v(xdut.xcore.vvdd{partition})"], label=f"VVDD{partition}")
    rails.set_ylabel("V")
    rails.legend(loc="center right", ncol=4, fontsize=8)
    rails.set_title(args.title, fontsize=9)
    done.plot(time_ns, vectors["v(cal_done)"], color="black")
    done.set_ylabel("CAL_DONE")
    done.set_ylim(-0.1, 1.5)
    done.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
