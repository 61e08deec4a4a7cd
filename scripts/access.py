#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

BITS = 16
UNSETTLED_NS = 10.0
UNDECIDED_PS = -1000.0
REQUIRED = (["time", "clk", "ce", "we"]
            + [f"a{bit}" for bit in range(4)]
            + [f"d{bit}" for bit in range(BITS)]
            + [f"q{bit}" for bit in range(BITS)])
SENSE = (["pre_n"]
         + [f"out{bit}" for bit in range(BITS)]
         + [f"outb{bit}" for bit in range(BITS)])


class InputError(Exception):
    pass


def vector_name(name):
    """Lower case, without v() and without the instance path (v(xdut.pre_n) is pre_n)."""
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.rsplit(".", 1)[-1]


def read_waveforms(path, required=REQUIRED):
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise InputError(f"{path} is not text")
    if len(lines) < 3:
        raise InputError(f"{path} holds fewer than two rows of data")

    names = [vector_name(name) for name in lines[0].split()]
    missing = [name for name in required if name not in names]
    if missing:
        raise InputError(f"{path} lacks the vectors {' '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise InputError(f"{path} line {number}: {len(fields)} values under {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise InputError(f"{path} line {number}: a value is not a number")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise InputError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, names.index("time")]) < 0):
        raise InputError(f"{path}: time runs backwards")
    return {name: data[:, names.index(name)] for name in required}


def crossing(time, values, index, threshold):
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def rising_edges(time, values, threshold):
    above = values > threshold
    return [crossing(time, values, index, threshold)
            for index in np.nonzero(~above[:-1] & above[1:])[0]]


def first_crossing(time, values, start, end, threshold, rising):
    """Time of the first crossing in (start, end), or None."""
    inside = np.nonzero((time > start) & (time < end))[0]
    if inside.size < 2:
        return None
    above = values[inside] > threshold
    into = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    if into.size == 0:
        return None
    return crossing(time, values, inside[into[0]], threshold)


def sense_margin(waves, time, reads, threshold):
    """Worst time in ps from a column's latch having decided to precharge coming back on.

    A latch has decided once |OUT - OUTB| passes half the supply. A read whose precharge never returns,
    or a column that has not decided by the end of the read, gives UNDECIDED_PS.
    """
    worst = None
    for edge, end, _ in reads:
        released = first_crossing(time, waves["pre_n"], edge, end, threshold, rising=True)
        restored = None
        if released is not None:
            restored = first_crossing(time, waves["pre_n"], released, end, threshold, rising=False)
        if restored is None:
            print(f"access.py: precharge does not return in the read at {edge * 1e9:.3f} ns", file=sys.stderr)
            return UNDECIDED_PS
        for bit in range(BITS):
            difference = np.abs(waves[f"out{bit}"] - waves[f"outb{bit}"])
            decided = first_crossing(time, difference, edge, end, threshold, rising=True)
            if decided is None:
                print(f"access.py: column {bit} does not decide in the read at {edge * 1e9:.3f} ns",
                      file=sys.stderr)
                return UNDECIDED_PS
            margin = (restored - decided) * 1e12
            worst = margin if worst is None else min(worst, margin)
    return worst


def settle(time, values, start, end, expected, threshold):
    """Seconds from start to the last crossing into the expected level, and whether q moved.

    None when the level at end is wrong.
    """
    if (np.interp(end, time, values) > threshold) != expected:
        return None
    inside = (time > start) & (time < end)
    window_time = np.concatenate(([start], time[inside], [end]))
    window_values = np.concatenate(([np.interp(start, time, values)], values[inside],
                                    [np.interp(end, time, values)]))
    level = window_values > threshold
    if expected:
        into = np.nonzero(~level[:-1] & level[1:])[0]
    else:
        into = np.nonzero(level[:-1] & ~level[1:])[0]
    if into.size == 0:
        return 0.0, False
    return crossing(window_time, window_values, into[-1], threshold) - start, True


def measure(waves, vdd, sense=False, memory=None):
    """Access figures of every read, against the words written from the pins or held in memory before."""
    threshold = vdd / 2
    time = waves["time"]

    def high(name, at):
        return bool(np.interp(at, time, waves[name]) > threshold)

    def word(prefix, width, at):
        return sum(high(f"{prefix}{bit}", at) << bit for bit in range(width))

    # SRAM FROM THE PINS
    edges = rising_edges(time, waves["clk"], threshold)
    memory = dict(memory or {})
    reads = []
    for index, edge in enumerate(edges):
        if not high("ce", edge):
            continue
        address = word("a", 4, edge)
        if high("we", edge):
            memory[address] = word("d", BITS, edge)
            continue
        if address not in memory:
            raise InputError(f"read of word {address} at {edge * 1e9:.3f} ns before any write to it")
        end = edges[index + 1] if index + 1 < len(edges) else time[-1]
        reads.append((edge, end, memory[address]))
    if not reads:
        raise InputError("no read in the waveforms")

    # EVERY BIT OF EVERY READ
    worst = {True: 0.0, False: 0.0}
    moved = {True: False, False: False}
    errors = 0
    for edge, end, expected_word in reads:
        for bit in range(BITS):
            expected = bool(expected_word >> bit & 1)
            result = settle(time, waves[f"q{bit}"], edge, end, expected, threshold)
            if result is None:
                errors += 1
                delay_ns = UNSETTLED_NS
            else:
                delay_ns = result[0] * 1e9
                moved[expected] |= result[1]
            worst[expected] = max(worst[expected], delay_ns)

    # A direction in which q never moved was not measured, so it reports as unsettled.
    for direction in (True, False):
        if not moved[direction]:
            worst[direction] = UNSETTLED_NS
            print(f"access.py: q never {'rose' if direction else 'fell'} into a read value",
                  file=sys.stderr)

    figures = {
        "t_access_ns": max(worst.values()),
        "t_access_rise_ns": worst[True],
        "t_access_fall_ns": worst[False],
        "bit_errors": errors,
    }
    if sense:
        figures["sense_margin_ps"] = sense_margin(waves, time, reads, threshold)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Clock-to-Q access time of the read bench.")
    parser.add_argument("waveforms", nargs="?", help="wrdata file (default $SIGNOFF_DIR/access.txt)")
    parser.add_argument("--vdd", type=float, default=None, help="supply in volts (default $SIGNOFF_VDD)")
    parser.add_argument("--sense", action="store_true",
                        help="also the sense margin, from pre_n and every column's OUT and OUTB")
    arguments = parser.parse_args(argv)

    try:
        vdd = arguments.vdd
        if vdd is None:
            if not os.environ.get("SIGNOFF_VDD"):
                raise InputError("no --vdd and no SIGNOFF_VDD")
            vdd = float(os.environ["SIGNOFF_VDD"])
        if not vdd > 0:
            raise InputError(f"supply {vdd} V is not positive")

        path = arguments.waveforms
        if path is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise InputError("no waveform file and no SIGNOFF_DIR")
            path = os.path.join(os.environ["SIGNOFF_DIR"], "access.txt")

        required = REQUIRED + SENSE if arguments.sense else REQUIRED
        figures = measure(read_waveforms(path, required), vdd, arguments.sense)
    except (InputError, ValueError) as error:
        print(f"access.py: {error}", file=sys.stderr)
        return 1

    for name in ("t_access_ns", "t_access_rise_ns", "t_access_fall_ns"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"bit_errors = {figures['bit_errors']}")
    if arguments.sense:
        print(f"sense_margin_ps = {figures['sense_margin_ps']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
