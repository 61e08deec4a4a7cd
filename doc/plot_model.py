#!/usr/bin/env python3
"""Plots of the margin model: SNM against the rail for one corner, partition yield for every run given."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import pitram_model as model  # noqa: E402

COLOURS = {-40.0: "tab:blue", 27.0: "tab:green", 125.0: "tab:red"}
FAIL_FLOOR = 1e-30
SIZE_IN, DPI = (8.9, 5.6), 90  # about 800 x 500 px


def find_record(folder):
    """model.json itself, that of a run folder, or that of the single model run under a signoff --out folder."""
    folder = Path(folder)
    if folder.is_file():
        return folder
    if (folder / "model.json").is_file():
        return folder / "model.json"
    found = sorted(folder.glob("spec/model/*/model.json"))
    if len(found) != 1:
        raise model.ModelError(f"{folder}: {len(found)} model.json files, one needed")
    return found[0]


def plot_snm(fit, record, out, title):
    rails = np.linspace(model.FIT_RAILS[0], model.FIT_RAILS[-1], 121)
    figure, axes = plt.subplots(1, 2, figsize=SIZE_IN, sharex=True)
    for axis, kind in zip(axes, ("read", "hold")):
        mean, sigma = getattr(fit, f"{kind}_mean"), getattr(fit, f"{kind}_sigma")
        for temp in model.TEMPS:
            colour = COLOURS[temp]
            points = [point for point in record["points"] if abs(point["temp"] - temp) < 1e-6]
            for point in points:
                values = point[f"{kind}_snm_mv"]
                axis.plot([point["rail"]] * len(values), values, ".", color=colour, alpha=0.25, markersize=3)
                if point["held_out"]:
                    axis.plot(point["rail"], np.mean(values), "ko", fillstyle="none", markersize=8)
            axis.plot(rails, [mean(rail, temp) for rail in rails], color=colour, label=f"{temp:g} C")
            axis.plot(rails, [mean(rail, temp) - 3 * sigma(rail, temp) for rail in rails], "--", color=colour,
                      linewidth=0.8)
        floor = model.READ_FLOOR_MV if kind == "read" else model.HOLD_FLOOR_MV
        axis.axhline(floor, color="grey", linewidth=0.8)
        axis.set_title(f"{kind} SNM", fontsize=9)
        axis.set_xlabel("cell rail (V)")
        axis.set_ylabel("SNM (mV)")
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=8, title="fit (mean, dashed mean - 3 sigma)", title_fontsize=7)
    axes[1].plot([], [], "ko", fillstyle="none", label="held out, mean of samples")
    axes[1].legend(fontsize=8, loc="lower right")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def plot_yield(runs, out, title):
    rails = np.linspace(model.FIT_RAILS[0], model.FIT_RAILS[-1], 121)
    figure, axis = plt.subplots(figsize=SIZE_IN)
    for fit, record in runs:
        corner = record["corner"]
        temp = float(corner["temp"])
        loss = [max(fit.partition_fail(rail, temp), FAIL_FLOOR) for rail in rails]
        line, = axis.semilogy(rails, loss, label=f"{corner['name']} at {temp:g} C")
        vddl = float(corner["vdd"]) - float(corner["vddl_drop"])
        axis.axvline(vddl, color=line.get_color(), linestyle=":", linewidth=0.8)
    axis.set_ylim(FAIL_FLOOR, 1)
    axis.set_xlabel("cell rail (V)")
    axis.set_ylabel("1 - partition yield (64 cells)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8, title="corner (dotted: its VDDL)", title_fontsize=7)
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="model run folders (or signoff --out folders)")
    parser.add_argument("--corner", help="corner of the SNM plot, default the first run's")
    parser.add_argument("--snm-out", default="doc/model_snm.png")
    parser.add_argument("--yield-out", default="doc/model_yield.png")
    parser.add_argument("--name", default="", help="how the runs were made, for the titles")
    args = parser.parse_args(argv)

    try:
        runs = [model.load(find_record(folder)) for folder in args.runs]
        corner = args.corner or runs[0][1]["corner"]["name"]
        chosen = [run for run in runs if run[1]["corner"]["name"] == corner]
        if len(chosen) != 1:
            raise model.ModelError(f"{len(chosen)} runs at corner {corner}, one needed")
    except (model.ModelError, KeyError, TypeError) as error:
        print(f"plot_model.py: {error}", file=sys.stderr)
        return 1

    source = f" ({args.name})" if args.name else ""
    plot_snm(*chosen[0], args.snm_out,
             f"Margin model at {corner}{source}, model fitted to schematic sweeps, 40 seeds a point")
    plot_yield(runs, args.yield_out, f"Partition yield of the margin model{source}\nmodel fitted to schematic "
               "sweeps, read floor 60 mV and hold floor 150 mV a cell")
    return 0


if __name__ == "__main__":
    sys.exit(main())
