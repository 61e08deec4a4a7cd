#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "weak_cell.sp"
DEVICES = {"XPDL": 0, "XPDR": 1}


class WindowError(Exception):
    pass


@dataclass
class Window:
    vddl_end: float  # least shift seen to flip on VDDL
    vddh_end: float  # largest shift seen to hold on VDDH

    @property
    def lower(self):
        return min(self.vddl_end, self.vddh_end)

    @property
    def upper(self):
        return max(self.vddl_end, self.vddh_end)

    @property
    def width(self):
        return self.upper - self.lower

    @property
    def middle(self):
        return (self.vddl_end + self.vddh_end) / 2


# SEARCH

def bisect(flips, holding, flipping, steps):
    """Narrow a bracket (a shift that holds, a shift that flips) by a fixed count of halvings."""
    for _ in range(steps):
        middle = (holding + flipping) / 2
        if flips(middle):
            flipping = middle
        else:
            holding = middle
    return holding, flipping


def search_window(evaluate, sign=1, span=0.8, steps=10):
    """Window of shifts that flip the cell on VDDL and not on VDDH.

    evaluate(dvt) returns (flips_vddl, flips_vddh). The shift runs from 0 to
    sign * span, and both flips are taken to be monotonic in its magnitude.
    """
    if sign not in (1, -1):
        raise WindowError("sign must be +1 or -1")
    results = {}

    def run(dvt):
        if dvt not in results:
            results[dvt] = tuple(bool(flag) for flag in evaluate(dvt))
        return results[dvt]

    far = sign * span
    if any(run(0.0)):
        raise WindowError("the cell flips with no shift")
    if not run(far)[0]:
        raise WindowError(f"the cell holds on VDDL up to dvt = {far:g} V")

    _, vddl_end = bisect(lambda dvt: run(dvt)[0], 0.0, far, steps)

    if run(far)[1]:
        vddh_end, _ = bisect(lambda dvt: run(dvt)[1], 0.0, far, steps)
    else:
        print(f"weak_window.py: the cell holds on VDDH up to dvt = {far:g} V, "
              "so the window is cut at the search span", file=sys.stderr)
        vddh_end = far

    window = Window(vddl_end, vddh_end)
    if abs(window.vddh_end) <= abs(window.vddl_end):
        raise WindowError(
            f"empty window: flips on VDDL from {vddl_end * 1e3:.1f} mV, "
            f"on VDDH from {vddh_end * 1e3:.1f} mV")
    if run(window.vddl_end)[1] or not run(window.vddh_end)[0]:
        raise WindowError("the flips are not monotonic in the shift")
    return window


# SIMULATION

def with_includes(template, header, netlist, settings):
    """A bench with signoff's header and netlist in place of its own includes, and the given lines last."""
    lines = template.splitlines()
    body = [line for line in lines[1:]
            if not re.match(r"\s*\.include\s", line, re.I)
            and not re.match(r"\s*\.end\s*$", line, re.I)]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, *settings, ".end", ""])


def deck_text(template, header, netlist, dvt, weak_right):
    """The weak-cell bench with signoff's header and netlist in place of its own includes."""
    return with_includes(template, header, netlist,
                         [f".param dvt = {dvt:.6g}", f".param weak_right = {weak_right}"])


def read_flag(log, name):
    match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if not match:
        raise WindowError(f"ngspice printed no {name}")
    return float(match.group(1)) > 0.5


class Simulator:
    def __init__(self, header, netlist, folder, weak_right, template=DECK):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.folder = Path(folder)
        self.weak_right = weak_right
        self.template = Path(template).read_text()
        self.count = 0

    def __call__(self, dvt):
        self.count += 1
        stem = self.folder / f"weak_window_{self.count:02d}"
        deck = stem.with_suffix(".sp")
        deck.write_text(deck_text(self.template, self.header, self.netlist,
                                  dvt, self.weak_right))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                              capture_output=True, text=True)
        log = done.stdout + done.stderr
        stem.with_suffix(".log").write_text(log)
        if done.returncode != 0:
            raise WindowError(f"ngspice failed on {deck}")
        return read_flag(log, "flips_vddl"), read_flag(log, "flips_vddh")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Window of one pull-down's threshold shift in which the bitcell "
                    "flips on a long read on VDDL but not on VDDH.")
    parser.add_argument("--device", choices=sorted(DEVICES), default="XPDL")
    parser.add_argument("--sign", choices=["+", "-"], default="+",
                        help="+ raises the holding pull-down, - lowers the other one")
    parser.add_argument("--span", type=float, default=0.8, help="largest shift in volts")
    parser.add_argument("--steps", type=int, default=10, help="halvings per window end")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)

    for name in ("header", "netlist", "dir"):
        if not getattr(args, name):
            parser.error(f"--{name} or its SIGNOFF_ variable is needed")

    sign = 1 if args.sign == "+" else -1
    try:
        simulate = Simulator(args.header, args.netlist, args.dir, DEVICES[args.device])
        window = search_window(simulate, sign, args.span, args.steps)
    except (WindowError, OSError) as error:
        print(f"weak_window.py: {error}", file=sys.stderr)
        return 1

    print(f"dvt_lo_mv = {window.lower * 1e3:.1f}")
    print(f"dvt_hi_mv = {window.upper * 1e3:.1f}")
    print(f"dvt_mv = {window.middle * 1e3:.1f}")
    print(f"window_mv = {window.width * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
