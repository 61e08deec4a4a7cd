#!/usr/bin/env python3
"""Escape windows of the margin read, with calibration at one condition and use at another."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import weak_window  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MARGIN_DECK = ROOT / "benches" / "margin_read.sp"
LIMITS = ROOT / "signoff" / "pitram.limits.toml"
RESULT = "crossing.txt"

# The weak cell of the calibrate bench: lowered threshold on the pull-down of its 1 side (XPDR, QB high).
WEAK_RIGHT = weak_window.DEVICES["XPDR"]
SIGN = -1

VDD_ENDS = (1.08, 1.32)
TEMP_ENDS = (-40, 125)
MARGIN_SPAN, MARGIN_STEPS = 0.6, 11     # 0.29 mV
FLIP_SPAN, FLIP_STEPS = 0.8, 13         # 0.10 mV

# Every pair must hold a cell that passes calibration by this much shift in use.
WINDOW_BAR = -0.010


class CrossingError(Exception):
    pass


# SEARCH

@dataclass
class Edge:
    good: float  # largest shift seen to pass (margin read) or hold (long read)
    bad: float   # smallest shift seen to fail or flip

    @property
    def limit(self):
        return (self.good + self.bad) / 2


def search_edge(fails, span, steps, sign=SIGN):
    """Edge between shifts that pass and shifts that fail, by a fixed count of halvings.

    fails(dvt) is True for a failing shift. The shift runs from 0 to sign * span.
    """
    far = sign * span
    if fails(0.0):
        raise CrossingError("fails with no shift")
    if not fails(far):
        raise CrossingError(f"passes up to dvt = {far:g} V")
    good, bad = weak_window.bisect(fails, 0.0, far, steps)
    return Edge(good, bad)


def escape_window(calibration, use):
    """Largest shift that may pass calibration less the smallest that may flip in use, in magnitude.

    Both ends are taken at the unfavourable side of their brackets. Negative means that every cell
    passing calibration holds in use.
    """
    return abs(calibration.bad) - abs(use.good)


# SIMULATION

def ngspice_failed(log):
    """True for an error line, an aborted analysis or a failed measure."""
    return re.search(r"(?m)^\s*(Error|Fatal)\b|simulation\(s\) aborted|^\s*meas\b.*\bfailed!", log) is not None


def margin_deck(template, header, netlist, dvt):
    """The margin-read bench with signoff's header and netlist in place of its own includes."""
    return weak_window.with_includes(template, header, netlist, [f".param dvt = {dvt:.6g}"])


class MarginRead:
    def __init__(self, header, netlist, folder, template=MARGIN_DECK):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.folder = Path(folder)
        self.template = Path(template).read_text()
        self.count = 0

    def __call__(self, dvt):
        """True if the margin read of a cell with this shift fails."""
        self.count += 1
        stem = self.folder / f"margin_read_{self.count:02d}"
        deck = stem.with_suffix(".sp")
        deck.write_text(margin_deck(self.template, self.header, self.netlist, dvt))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        stem.with_suffix(".log").write_text(log)
        if done.returncode != 0 or ngspice_failed(log):
            raise CrossingError(f"ngspice failed on {deck}")
        try:
            return not weak_window.read_flag(log, "margin_pass")
        except weak_window.WindowError as error:
            raise CrossingError(f"{error} in {stem.with_suffix('.log')}") from error


# RESULTS

FIELDS = ("vdd_v", "temp_c", "pass_mv", "margin_fail_mv", "hold_mv", "flip_mv")


@dataclass(frozen=True)
class Condition:
    process: str
    vdd: float
    temp: float

    def label(self):
        return f"{self.process} {self.vdd:.2f} V {self.temp:g} C"


def result_text(process, vdd, temp, margin, flip):
    values = (vdd, temp, margin.good * 1e3, margin.bad * 1e3, flip.good * 1e3, flip.bad * 1e3)
    lines = [f"process = {process}"] + [f"{name} = {value:.6g}" for name, value in zip(FIELDS, values)]
    return "\n".join(lines) + "\n"


def read_result(path):
    """Condition and the two edges (margin read, long read) from one run's result file."""
    text = Path(path).read_text()
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match[1] in found:
            raise CrossingError(f"{path}:{number}: unreadable line {line!r}")
        found[match[1]] = match[2]
    missing = [name for name in ("process", *FIELDS) if name not in found]
    if missing:
        raise CrossingError(f"{path}: no {', '.join(missing)}")
    try:
        numbers = {name: float(found[name]) for name in FIELDS}
    except ValueError as error:
        raise CrossingError(f"{path}: {error}") from error
    condition = Condition(found["process"], numbers["vdd_v"], numbers["temp_c"])
    margin = Edge(numbers["pass_mv"] / 1e3, numbers["margin_fail_mv"] / 1e3)
    flip = Edge(numbers["hold_mv"] / 1e3, numbers["flip_mv"] / 1e3)
    return condition, margin, flip


# PLAN

def corners(limits=LIMITS):
    with open(limits, "rb") as file:
        table = tomllib.load(file)
    return {corner["process"]: (float(corner["vdd"]), float(corner["temp"])) for corner in table["corner"]}


def pairs(corner_table):
    """(calibration, use) pairs: every ordered pair among the four corners of the supply and
    temperature range, for each process."""
    found = []
    for process in corner_table:
        ends = [Condition(process, vdd, temp) for vdd in VDD_ENDS for temp in TEMP_ENDS]
        found += [(calibration, use) for calibration in ends for use in ends if use != calibration]
    return found


def conditions(corner_table):
    unique = []
    for pair in pairs(corner_table):
        for condition in pair:
            if condition not in unique:
                unique.append(condition)
    return unique


def run_name(condition):
    return f"{condition.process}_{condition.vdd:g}_{condition.temp:g}"


def same(first, second):
    return (first.process == second.process and abs(first.vdd - second.vdd) < 1e-6
            and abs(first.temp - second.temp) < 1e-6)


def window_rows(results, corner_table):
    """Rows of (calibration, use, reject, hold, window) for every pair, and what could not be paired: the
    shallowest shift that the margin read rejects at calibration and the deepest that holds a long read in
    use, the two ends that the window is taken from."""
    rows, failures = [], []
    for calibration, use in pairs(corner_table):
        calibration_edges = [margin for condition, margin, _ in results if same(condition, calibration)]
        use_edges = [flip for condition, _, flip in results if same(condition, use)]
        if len(calibration_edges) != 1 or len(use_edges) != 1:
            failures.append(f"{calibration.label()} against {use.label()}: "
                            f"{len(calibration_edges)} and {len(use_edges)} results, one of each needed")
            continue
        margin, flip = calibration_edges[0], use_edges[0]
        rows.append((calibration, use, margin.bad, flip.good, escape_window(margin, flip)))
    return rows, failures


def format_conditions(results):
    lines = ["| condition | passes margin read up to (mV) | fails from (mV) | holds long read up to (mV) "
             "| flips from (mV) | window at the same condition (mV) |",
             "|---|---|---|---|---|---|"]
    for condition, margin, flip in sorted(results, key=lambda result: run_name(result[0])):
        lines.append(f"| {condition.label()} | {margin.good * 1e3:.1f} | {margin.bad * 1e3:.1f} "
                     f"| {flip.good * 1e3:.1f} | {flip.bad * 1e3:.1f} | {escape_window(margin, flip) * 1e3:+.1f} |")
    return "\n".join(lines) + "\n"


def format_table(rows):
    lines = ["| calibration | use | margin read rejects from (mV) | long read holds up to (mV) | escape window (mV) |",
             "|---|---|---|---|---|"]
    for calibration, use, reject, hold, window in rows:
        lines.append(f"| {calibration.label()} | {use.label()} | {reject * 1e3:.1f} | {hold * 1e3:.1f} "
                     f"| {window * 1e3:+.1f} |")
    return "\n".join(lines) + "\n"


# COMMANDS

def search(args):
    for name in ("header", "netlist", "dir"):
        if not getattr(args, name):
            raise CrossingError(f"--{name} or its SIGNOFF_ variable is needed")
    folder = Path(args.dir)
    flip_read = weak_window.Simulator(args.header, args.netlist, folder, WEAK_RIGHT)
    flip = search_edge(lambda dvt: flip_read(dvt)[0], FLIP_SPAN, FLIP_STEPS)
    margin = search_edge(MarginRead(args.header, args.netlist, folder), MARGIN_SPAN, MARGIN_STEPS)
    text = result_text(args.process, args.vdd, args.temp, margin, flip)
    (folder / RESULT).write_text(text)
    print(text.split("\n", 1)[1], end="")
    print(f"window_mv = {escape_window(margin, flip) * 1e3:.6g}")
    return 0


def table(args):
    results, failures = [], []
    for path in sorted(Path(args.folder).rglob(RESULT)):
        try:
            results.append(read_result(path))
        except CrossingError as error:
            failures.append(str(error))
    corner_table = corners(args.limits)
    rows, missing = window_rows(results, corner_table)
    failures += missing
    open_windows = [row for row in rows if row[4] >= WINDOW_BAR]

    text = format_conditions(results) + "\n" + format_table(rows)
    worst = f", the worst {max(row[4] for row in rows) * 1e3:+.1f} mV" if rows else ""
    text += (f"\n{len(rows)} of {len(pairs(corner_table))} pairs measured{worst}, "
             f"{len(open_windows)} with an escape window of {WINDOW_BAR * 1e3:g} mV or more\n")
    text += "".join(f"failed: {failure}\n" for failure in failures)
    if args.out:
        Path(args.out).write_text(text)
    print(text, end="")
    return 1 if failures or open_windows else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)

    one = commands.add_parser("search", help="both edges at the condition that signoff gives")
    one.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    one.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    one.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    one.add_argument("--process", default=os.environ.get("SIGNOFF_PROCESS"))
    one.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    one.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"))

    every = commands.add_parser("table", help="escape windows from the results under a folder")
    every.add_argument("folder")
    every.add_argument("--out")
    every.add_argument("--limits", default=LIMITS)

    commands.add_parser("conditions", help="run names of the conditions that the pairs need")

    args = parser.parse_args(argv)
    try:
        if args.command == "search":
            if args.process is None or args.vdd is None or args.temp is None:
                raise CrossingError("--process, --vdd and --temp, or their SIGNOFF_ variables, are needed")
            return search(args)
        if args.command == "table":
            return table(args)
        print(" ".join(run_name(condition) for condition in conditions(corners())))
        return 0
    except (CrossingError, weak_window.WindowError, OSError) as error:
        print(f"crossing.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
