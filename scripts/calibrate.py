#!/usr/bin/env python3
"""Calibration of the whole macro with one weak cell, at the corner that signoff gives."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import weak_window  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "calibrate.sp"
ENGINE = ROOT / "build" / "rtl" / "pitram_cal.vvp"
LEVELS = ("pitram_array.sp", "pitram_core.sp", "pitram.sp")
WEAK_ROW, WEAK_COLUMN = 6, 5
ROWS_PER_PARTITION = 4
RAIL_TOLERANCE = 0.05
WEAK_ALTER = re.compile(r"^alter @n\.xdut\.xcore\.xarray\.xr\d+c\d+\.xpd[lr]\.nsg13_lv_nmos\[delvto\] = \S+$", re.M)


class CalibrateError(Exception):
    pass


# DECK

def levels_text(engine_link, drawn_array=False):
    """The macro's levels in one text, the engine model pointed at a link in the run folder. A drawn array
    comes from signoff's netlist, so its schematic is left out."""
    parts = []
    for name in LEVELS:
        if drawn_array and name == "pitram_array.sp":
            continue
        text = (ROOT / "cells" / name).read_text()
        text = re.sub(r"(?im)^\.include\s+\S+\s*$", "", text)
        text = text.replace("$ROOT/build/rtl/pitram_cal.vvp", f"./{engine_link}")
        parts.append(text)
    return "\n".join(parts)


# WEAK DEVICE

def array_block(netlist_text):
    """The lines of .subckt pitram_array in a netlist, continuations joined, or None if it has none."""
    lines = re.sub(r"\n\+", " ", netlist_text).splitlines()
    starts = [k for k, line in enumerate(lines) if re.match(r"(?i)\s*\.subckt\s+pitram_array\s", line)]
    if not starts:
        return None
    block = []
    for line in lines[starts[0] + 1:]:
        if re.match(r"(?i)\s*\.ends\b", line):
            return block
        block.append(line)
    raise CalibrateError("the netlist's .subckt pitram_array has no .ends")


def weak_device(netlist_text, device):
    """The weak pull-down's path below the array instance. In the schematic it is the cell's own device;
    in an extracted array, which is flat and renumbered, it is the one nMOS whose gate and channel sit on
    the weak cell's storage nets and VSS (x1/n is named x1_n there)."""
    cell = f"xr{WEAK_ROW}c{WEAK_COLUMN}"
    block = array_block(netlist_text)
    if block is None:
        return f"{cell}.{device.lower()}"
    gate, drain = (f"{cell}_qb", f"{cell}_q") if device.upper() == "XPDL" else (f"{cell}_q", f"{cell}_qb")
    found = []
    for line in block:
        words = line.lower().split()
        if len(words) < 6 or words[0][0] != "x" or words[5] != "sg13_lv_nmos":
            continue
        ends, gate_net = {words[1], words[3]}, words[2]
        if gate_net == gate and ends == {drain, "vss"}:
            found.append(words[0])
    if len(found) != 1:
        raise CalibrateError(f"the extracted array holds {len(found)} nMOS with gate {gate} between {drain} "
                             "and VSS, where the weak pull-down must be exactly one")
    return found[0]


def deck_text(template, header, netlist, levels, path, dvt):
    """The calibrate deck with signoff's header and netlist, the levels inlined and the shift of the weak
    device at path below the array instance."""
    lines = template.splitlines()
    body = []
    for line in lines[1:]:
        include = re.match(r"(?i)\s*\.include\s+(\S+)\s*$", line)
        if include and include[1].startswith("cells/"):
            continue
        if include:
            body.append((ROOT / include[1]).read_text())
        elif re.match(r"(?i)\s*\.end\s*$", line):
            continue
        else:
            body.append(line)
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", levels, *body, ".end", ""])
    alter = f"alter @n.xdut.xcore.xarray.{path}.nsg13_lv_nmos[delvto] = {dvt:.6g}"
    text, count = WEAK_ALTER.subn(alter, text)
    if count != 1:
        raise CalibrateError(f"{DECK.name} must hold exactly one weak-cell alter line")
    return text


# RESULTS

def ngspice_failed(log):
    """True if the ngspice log holds an error line or an aborted analysis."""
    return re.search(r"(?m)^\s*(Error|Fatal)\b|simulation\(s\) aborted", log) is not None


def values(log, names):
    found = {}
    for name in names:
        match = re.findall(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)", log)
        if not match:
            raise CalibrateError(f"ngspice printed no {name}")
        found[name] = float(match[-1])
    return found


def rail_errors(figures, vdd, vddl, weak_partition):
    """Partitions whose RAIL pin or measured VVDD differ from the expected rail."""
    errors = 0
    for partition in range(4):
        high = partition == weak_partition
        rail_high = figures[f"rail{partition}_v"] > vdd / 2
        rail_volts = vdd if high else vddl
        if rail_high != high or abs(figures[f"vvdd{partition}_v"] - rail_volts) > RAIL_TOLERANCE:
            errors += 1
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    # The default weak cell has a lowered threshold on the pull-down of its 1 side, so its read current
    # is normal and a long read flips it. A raised threshold on the other pull-down has no window in the
    # cold at ss and sf.
    parser.add_argument("--device", choices=sorted(weak_window.DEVICES), default="XPDR")
    parser.add_argument("--sign", choices=["+", "-"], default="-")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--vddl-drop", type=float, default=float(os.environ.get("SIGNOFF_VDDL_DROP", "nan")))
    args = parser.parse_args(argv)
    for name in ("header", "netlist", "dir"):
        if not getattr(args, name):
            parser.error(f"--{name} or its SIGNOFF_ variable is needed")
    if args.vdd != args.vdd or args.vddl_drop != args.vddl_drop:
        parser.error("--vdd and --vddl-drop, or SIGNOFF_VDD and SIGNOFF_VDDL_DROP, are needed")
    folder = Path(args.dir)

    try:
        simulate = weak_window.Simulator(args.header, args.netlist, folder, weak_window.DEVICES[args.device])
        window = weak_window.search_window(simulate, 1 if args.sign == "+" else -1)
        print(f"dvt_lo_mv = {window.lower * 1e3:.1f}")
        print(f"dvt_hi_mv = {window.upper * 1e3:.1f}")
        print(f"dvt_mv = {window.middle * 1e3:.1f}")

        if not ENGINE.exists():
            raise CalibrateError(f"{ENGINE.relative_to(ROOT)} is missing: run make first")
        link = folder / "pitram_cal.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(ENGINE)
        deck = folder / "calibrate.sp"
        netlist_text = Path(args.netlist).read_text()
        drawn = array_block(netlist_text) is not None
        deck.write_text(deck_text(DECK.read_text(), Path(args.header).resolve(), Path(args.netlist).resolve(),
                                  levels_text(link.name, drawn), weak_device(netlist_text, args.device),
                                  window.middle))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / "calibrate.log").write_text(log)
        if done.returncode != 0 or ngspice_failed(log):
            raise CalibrateError(f"ngspice failed on {deck}; see calibrate.log")

        names = ["cal_cycles", "errors"] + [f"rail{p}_v" for p in range(4)] + [f"vvdd{p}_v" for p in range(4)]
        names += [f"vvdd{p}_low" for p in range(4)]
        figures = values(log, names)
    except (weak_window.WindowError, CalibrateError, OSError) as error:
        print(f"calibrate.py: {error}", file=sys.stderr)
        return 1

    weak_partition = WEAK_ROW // ROWS_PER_PARTITION
    print(f"cal_cycles = {figures['cal_cycles']:g}")
    print(f"rail_errors = {rail_errors(figures, args.vdd, args.vdd - args.vddl_drop, weak_partition)}")
    print(f"read_errors = {figures['errors']:g}")
    for partition in range(4):
        print(f"vvdd{partition}_mv = {figures[f'vvdd{partition}_v'] * 1e3:.1f}")
        print(f"vvdd{partition}_low_mv = {figures[f'vvdd{partition}_low'] * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
