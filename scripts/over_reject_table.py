#!/usr/bin/env python3
"""Table of the over-rejection runs, one row a corner, with the model's cell standby current and power for
the partitions that the false rejects leave on VDDL. The false-reject probability takes sigma at the upper
end of its 95 % interval."""

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import pitram_model as model  # noqa: E402

RESULT = "over_reject.txt"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
VDDL_DROP = 0.2      # the bench supplies VDDL 0.2 V below VDD
STANDBY_TEMP = 125.0  # the standby row's temperature
FIGURES = ("limit_mean_mv", "limit_sigma_mv", "limit_sigma_low_mv", "limit_sigma_high_mv", "nominal_limit_mv",
           "p_false_reject", "vddl_fraction", "samples")


class TableError(Exception):
    pass


def read_result(path):
    """The conditions and figures at the head of one over_reject.txt, up to its first blank line."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            break
        name, sep, value = line.partition(" = ")
        if not sep:
            raise TableError(f"{path}: unreadable line {line!r}")
        values[name.strip()] = value.strip()
    missing = [name for name in ("corner", "vdd", "temp", *FIGURES) if name not in values]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    try:
        figures = {name: float(values[name]) for name in ("vdd", "temp", *FIGURES)}
    except ValueError as error:
        raise TableError(f"{path}: {error}") from error
    if not all(math.isfinite(value) for value in figures.values()):
        raise TableError(f"{path}: a figure is not finite")
    figures["corner"] = values["corner"]
    return figures


def standby(fit, vdd, fraction):
    """Cell standby of the 256-cell array (uA) at 125 C: all on VDDL, all on VDDH, and the expected
    current when each partition stays on VDDL with the given probability. Headers are left out."""
    low = model.ARRAY_CELLS * fit.cell_leak_a(vdd - VDDL_DROP, STANDBY_TEMP) * 1e6
    high = model.ARRAY_CELLS * fit.cell_leak_a(vdd, STANDBY_TEMP) * 1e6
    return low, high, fraction * low + (1 - fraction) * high


def standby_power(vdd, low, high, fraction):
    """Cell standby power (uW) for the expected split: VDDL current at VDDL, VDDH current at VDD."""
    return fraction * low * (vdd - VDDL_DROP) + (1 - fraction) * high * vdd


def rows(results, models):
    lines = ["corner  VDD   samples  mean_mv  sigma_mv  sigma_95_mv    nominal_mv  p_false_reject  on_VDDL  "
             "standby_VDDL_uA  standby_VDDH_uA  standby_expected_uA  standby_expected_uW"]
    for result in results:
        fit, _ = model.load(models[result["corner"]])
        low, high, expected = standby(fit, result["vdd"], result["vddl_fraction"])
        power = standby_power(result["vdd"], low, high, result["vddl_fraction"])
        interval = f"{result['limit_sigma_low_mv']:.1f} to {result['limit_sigma_high_mv']:.1f}"
        lines.append(f"{result['corner']:6s}  {result['vdd']:.2f}  {result['samples']:7.0f}  "
                     f"{result['limit_mean_mv']:7.1f}  {result['limit_sigma_mv']:8.1f}  {interval:12s}  "
                     f"{result['nominal_limit_mv']:10.1f}  "
                     f"{result['p_false_reject']:14.3g}  {result['vddl_fraction']:7.4f}  "
                     f"{low:15.3f}  {high:15.3f}  {expected:19.3f}  {power:19.3f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder with one signoff run of the over_reject bench a corner")
    parser.add_argument("models", help="folder with one signoff run of the model bench a corner")
    parser.add_argument("--out")
    args = parser.parse_args(argv)

    failures, results, models = [], [], {}
    for corner in CORNERS:
        found = sorted(Path(args.runs).glob(f"{corner}/**/over_reject/{corner}*/{RESULT}"))
        fits = sorted(Path(args.models).glob(f"{corner}/**/model/{corner}/model.json"))
        if len(found) != 1:
            failures.append(f"{len(found)} over_reject results at {corner}, 1 needed")
        if len(fits) != 1:
            failures.append(f"{len(fits)} model fits at {corner}, 1 needed")
        if len(found) != 1 or len(fits) != 1:
            continue
        try:
            results.append(read_result(found[0]))
        except TableError as error:
            failures.append(str(error))
        models[corner] = fits[0]

    try:
        text = rows(results, models)
    except model.ModelError as error:
        failures.append(str(error))
        text = ""
    text += "".join(f"failed: {failure}\n" for failure in failures)
    if args.out:
        Path(args.out).write_text(text)
    print(text, end="")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
