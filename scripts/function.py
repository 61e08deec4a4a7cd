#!/usr/bin/env python3
"""The whole macro with one weak cell at the corner that signoff gives: calibration, then writes and reads."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT / "benches"))
import access  # noqa: E402
import cpu_time  # noqa: E402
import weak_window  # noqa: E402
from make_stimulus import WEAK_COLUMN, WEAK_ROW, checkerboard_inverse  # noqa: E402

DECK = ROOT / "benches" / "function.sp"
STIMULUS = ROOT / "benches" / "function_stimulus.inc"
ENGINE = ROOT / "build" / "rtl" / "pitram_cal.vvp"
LEVELS = ("pitram_array.sp", "pitram_core.sp", "pitram.sp")
ROWS_PER_PARTITION = 4
RAIL_TOLERANCE = 0.05
WEAK_ALTER = re.compile(r"^alter @n\.xdut\.xcore\.xarray\.xr\d+c\d+\.xpd[lr]\.nsg13_lv_nmos\[delvto\] = \S+$", re.M)
WEAK_NODE = re.compile(r"xdut\.xcore\.xarray\.xr\d+c\d+_(qb?)\b")
TIGHT = re.compile(r"(?m)^\.param tight = \S+$")
WEAK_BIT_WRITTEN = 0  # both words that the weak cell holds after calibration leave it at 0


class FunctionError(Exception):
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
    raise FunctionError("the netlist's .subckt pitram_array has no .ends")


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
        raise FunctionError(f"the extracted array holds {len(found)} nMOS with gate {gate} between {drain} "
                             "and VSS, where the weak pull-down must be exactly one")
    return found[0]


def weak_nodes(drawn_array):
    """The weak cell's storage nodes below the array instance, as (q, qb)."""
    cell = f"xr{WEAK_ROW}c{WEAK_COLUMN}"
    if drawn_array:
        return f"{cell}_q", f"{cell}_qb"
    return f"{cell}.q", f"{cell}.qb"


def deck_text(template, header, netlist, levels, path, dvt, drawn_array=True):
    """The function deck with signoff's header and netlist, the levels inlined, the shift of the weak
    device at path below the array instance and the weak cell's storage nodes."""
    alter = f"alter @n.xdut.xcore.xarray.{path}.nsg13_lv_nmos[delvto] = {dvt:.6g}"
    template, count = WEAK_ALTER.subn(alter, template)
    if count != 1:
        raise FunctionError(f"{DECK.name} must hold exactly one weak-cell alter line")
    q, qb = weak_nodes(drawn_array)
    template, count = WEAK_NODE.subn(lambda match: f"xdut.xcore.xarray.{q if match[1] == 'q' else qb}",
                                     template)
    if count < 2:
        raise FunctionError(f"{DECK.name} must name the weak cell's storage nodes")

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
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", levels, *body, ".end", ""])


# RESULTS

def ngspice_failed(log):
    """True if the ngspice log holds an error line or an aborted analysis."""
    return re.search(r"(?m)^\s*(Error|Fatal)\b|simulation\(s\) aborted", log) is not None


def values(log, names):
    found = {}
    for name in names:
        match = re.findall(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)", log)
        if not match:
            raise FunctionError(f"ngspice printed no {name}")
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


def results(log, waveforms, vdd, vddl_drop):
    """The printed figures of a run, from its ngspice log and its wrdata file of the pins and Q."""
    names = ["cal_cycles", "read_errors", "errors", "weak_bit"]
    names += [f"rail{p}_v" for p in range(4)] + [f"vvdd{p}_v" for p in range(4)]
    names += [f"vvdd{p}_low" for p in range(4)]
    figures = values(log, names)

    # Every word holds the last calibration pattern before the pins write it.
    memory = {address: checkerboard_inverse(address) for address in range(16)}
    timing = access.measure(access.read_waveforms(waveforms), vdd, memory=memory)

    weak_partition = WEAK_ROW // ROWS_PER_PARTITION
    lines = [f"cal_cycles = {figures['cal_cycles']:g}",
             f"rail_errors = {rail_errors(figures, vdd, vdd - vddl_drop, weak_partition)}",
             f"read_errors = {figures['read_errors']:g}",
             f"errors = {figures['errors']:g}",
             f"weak_bit = {figures['weak_bit']:g}",
             f"weak_bit_errors = {int(figures['weak_bit'] != WEAK_BIT_WRITTEN)}"]
    lines += [f"{name} = {timing[name]:.4f}" for name in ("t_access_ns", "t_access_rise_ns", "t_access_fall_ns")]
    lines.append(f"bit_errors = {timing['bit_errors']}")
    for partition in range(4):
        lines.append(f"vvdd{partition}_mv = {figures[f'vvdd{partition}_v'] * 1e3:.1f}")
        lines.append(f"vvdd{partition}_low_mv = {figures[f'vvdd{partition}_low'] * 1e3:.1f}")
    return lines


def cost(log, wall, cpu, length_ns):
    """Wall and CPU seconds of the transient's ngspice process, CPU per simulated ns, and the solver's counts
    from rusage."""
    counts = {}
    for name, label in (("timepoints", "Accepted timepoints"), ("rejected_timepoints", "Rejected timepoints"),
                        ("iterations", "Transient iterations")):
        match = re.findall(rf"(?m)^{label} = (\d+)\s*$", log)
        if not match:
            raise FunctionError(f"ngspice printed no '{label}'")
        counts[name] = int(match[-1])
    lines = [f"run_wall_s = {wall:.0f}", f"run_cpu_s = {cpu:.0f}", f"cpu_s_per_ns = {cpu / length_ns:.3f}"]
    return lines + [f"{name} = {value}" for name, value in counts.items()]


# SHIFT FOR A COLD CALIBRATION

def header_at(text, temp):
    """A corner header with its temperature replaced."""
    text, count = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {temp:g}", text)
    if count != 1:
        raise FunctionError("the header must set .temp exactly once")
    return text


def shift_between(here, there):
    """A shift that flips the cell on VDDL at the other temperature but not here, given the least flipping
    shift at each. The middle of the two leaves the most room on both sides."""
    if abs(there) >= abs(here):
        raise FunctionError(f"no shift flips the cell at the other temperature ({there * 1e3:.1f} mV) and "
                            f"holds it here ({here * 1e3:.1f} mV)")
    return (here + there) / 2


def flip_edge(simulate, sign, span=0.8, steps=10):
    """Least shift that flips the cell on VDDL, by the window search's halvings."""
    if simulate(0.0)[0] or not simulate(sign * span)[0]:
        raise FunctionError("the VDDL flip is not bracketed by 0 and the search span")
    _, flipping = weak_window.bisect(lambda dvt: simulate(dvt)[0], 0.0, sign * span, steps)
    return flipping


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    # The default weak cell has a lowered threshold on the pull-down of its 1 side, so its read current
    # is normal and a long read flips it. A raised threshold on the other pull-down has no window in the
    # cold at ss and sf.
    parser.add_argument("--device", choices=sorted(weak_window.DEVICES), default="XPDR")
    parser.add_argument("--sign", choices=["+", "-"], default="-")
    # A cold calibration: the weak cell flips on a normal read at this temperature but not at the run's own,
    # so it is left to the margin read to send its partition to VDDH.
    parser.add_argument("--flip-temp", type=float, default=None)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--vddl-drop", type=float, default=float(os.environ.get("SIGNOFF_VDDL_DROP", "nan")))
    parser.add_argument("--tight", type=float, default=os.environ.get("SIGNOFF_TIGHT"),
                        help="1 for the tight reference of make options-compare")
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
        print(f"window_mv = {window.width * 1e3:.1f}")
        dvt = window.middle
        if args.flip_temp is not None:
            other = folder / f"flip_at_{args.flip_temp:g}"
            other.mkdir(exist_ok=True)
            header = other / "header.spice"
            header.write_text(header_at(Path(args.header).read_text(), args.flip_temp))
            there = flip_edge(weak_window.Simulator(header, args.netlist, other, weak_window.DEVICES[args.device]),
                              1 if args.sign == "+" else -1)
            dvt = shift_between(window.vddl_end, there)
            print(f"dvt_flip_there_mv = {there * 1e3:.1f}")
        print(f"dvt_mv = {dvt * 1e3:.1f}")

        if not ENGINE.exists():
            raise FunctionError(f"{ENGINE.relative_to(ROOT)} is missing: run make first")
        link = folder / "pitram_cal.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(ENGINE)
        deck = folder / "function.sp"
        netlist_text = Path(args.netlist).read_text()
        drawn = array_block(netlist_text) is not None
        text = deck_text(DECK.read_text(), Path(args.header).resolve(), Path(args.netlist).resolve(),
                         levels_text(link.name, drawn), weak_device(netlist_text, args.device), dvt,
                         drawn)
        if args.tight is not None:
            text, count = TIGHT.subn(f".param tight = {args.tight:g}", text)
            if count != 1:
                raise FunctionError("the deck must set tight exactly once")
        deck.write_text(text)
        start_wall, start_cpu = time.monotonic(), cpu_time.children_cpu()
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        wall, cpu = time.monotonic() - start_wall, cpu_time.children_cpu() - start_cpu
        log = done.stdout + done.stderr
        (folder / "function.log").write_text(log)
        if done.returncode != 0 or ngspice_failed(log):
            raise FunctionError(f"ngspice failed on {deck}; see function.log")

        lines = results(log, folder / "access.txt", args.vdd, args.vddl_drop)
        lines += cost(log, wall, cpu, cpu_time.simulated_ns(STIMULUS))
    except (weak_window.WindowError, FunctionError, access.InputError, cpu_time.CpuTimeError, OSError) as error:
        print(f"function.py: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
