import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "access.py"
PERIOD = 10e-9
FIRST_EDGE = 5e-9
EDGE = 50e-12
NAMES = (["clk", "ce", "we"] + [f"a{bit}" for bit in range(4)]
         + [f"d{bit}" for bit in range(16)] + [f"q{bit}" for bit in range(16)]
         + ["xdut.pre_n"] + [f"xdut.out{bit}" for bit in range(16)] + [f"xdut.outb{bit}" for bit in range(16)])
DECIDE = 1.2e-9
RELEASE = 0.5e-9
RESTORE = 2.0e-9


def edge_time(index):
    return FIRST_EDGE + index * PERIOD


class Bench:
    """Piecewise-linear pins and Q, written as ngspice wrdata would."""

    def __init__(self, vdd=1.2, cycles=6):
        self.vdd = vdd
        self.end = FIRST_EDGE + cycles * PERIOD
        self.points = {name: [(-1.0, 0.0)] for name in NAMES}
        for bit in range(16):
            self.points[f"xdut.out{bit}"] = [(-1.0, vdd)]
            self.points[f"xdut.outb{bit}"] = [(-1.0, vdd)]
        for index in range(cycles):
            rise = edge_time(index)
            fall = rise + PERIOD / 2
            self.points["clk"] += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                                   (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]

    def level(self, name, at, high, ramp=EDGE):
        before = self.points[name][-1][1]
        self.points[name] += [(at - ramp / 2, before), (at + ramp / 2, self.vdd if high else 0.0)]

    def access(self, index, address, write, data=0, decide=None, restore=RESTORE):
        """A read's sense amplifiers decide DECIDE after the edge unless decide maps a bit to its own delay.

        A decision delay of None leaves that latch undecided, and a restore of None keeps precharge off.
        """
        # pins change half a cycle before the edge
        at = edge_time(index) - PERIOD / 2
        self.level("ce", at, True)
        self.level("we", at, write)
        for bit in range(4):
            self.level(f"a{bit}", at, address >> bit & 1)
        for bit in range(16):
            self.level(f"d{bit}", at, data >> bit & 1)
        self.level("ce", edge_time(index) + PERIOD / 2 - EDGE, False)
        if not write:
            self.sense(index, decide or {}, restore)

    def sense(self, index, decide, restore):
        edge = edge_time(index)
        self.level("xdut.pre_n", edge + RELEASE, True)
        if restore is not None:
            self.level("xdut.pre_n", edge + restore, False)
        reset = edge + (restore if restore is not None else RESTORE) + 0.3e-9
        for bit in range(16):
            delay = decide.get(bit, DECIDE)
            if delay is not None:
                # one side falls, by bit parity so both sides are exercised
                side = "xdut.outb" if bit % 2 else "xdut.out"
                self.level(f"{side}{bit}", edge + delay, False, ramp=100e-12)
                self.level(f"{side}{bit}", max(reset, edge + delay + 0.2e-9), True, ramp=100e-12)

    def q(self, bit, crossing, high, ramp=100e-12):
        self.level(f"q{bit}", crossing, high, ramp)

    def write(self, path, drop=()):
        columns = [name for name in NAMES if name not in drop]
        times = sorted({0.0, self.end} | {t for name in columns for t, _ in self.points[name]})
        times = np.array([t for t in times if 0.0 <= t <= self.end])
        table = [times] + [np.interp(times, *zip(*self.points[name])) for name in columns]
        header = ["time"] + [f"v({name})" for name in columns]
        with open(path, "w") as handle:
            handle.write(" " + " ".join(f"{name:<15s}" for name in header) + "\n")
            for row in np.array(table).T:
                handle.write(" " + " ".join(f"{value:.8e}" for value in row) + "\n")
        return path


def run(*arguments, env=None):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, env=env)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def two_words():
    bench = Bench()
    bench.access(0, 3, True, 0x00ff)
    bench.access(1, 5, True, 0xff00)
    return bench


# KNOWN ANSWER
def test_known_rise_and_fall(tmp_path):
    bench = two_words()
    bench.access(2, 3, False)
    for bit in range(8):
        bench.q(bit, edge_time(2) + 2.0e-9, True)
    bench.access(3, 5, False)
    for bit in range(8):
        bench.q(bit, edge_time(3) + 3.0e-9, False)
    for bit in range(8, 16):
        bench.q(bit, edge_time(3) + 1.5e-9, True)

    code, figures, _ = run("--vdd", 1.2, bench.write(tmp_path / "access.txt"))
    assert code == 0
    assert figures["t_access_rise_ns"] == pytest.approx(2.0, abs=0.01)
    assert figures["t_access_fall_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["t_access_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["bit_errors"] == 0


def test_threshold_follows_vdd(tmp_path):
    # a 2 ns ramp from 1 ns after the edge crosses vdd/2 at 2 ns
    bench = Bench(vdd=1.08)
    bench.access(0, 0, True, 0x0001)
    bench.access(1, 0, False)
    bench.q(0, edge_time(1) + 2.0e-9, True, ramp=2.0e-9)
    bench.access(2, 0, True, 0x0000)
    bench.access(3, 0, False)
    bench.q(0, edge_time(3) + 0.7e-9, False)

    code, figures, _ = run("--vdd", 1.08, bench.write(tmp_path / "access.txt"))
    assert code == 0
    assert figures["t_access_rise_ns"] == pytest.approx(2.0, abs=0.01)
    assert figures["t_access_fall_ns"] == pytest.approx(0.7, abs=0.01)


def test_glitch_counts_the_last_crossing(tmp_path):
    bench = two_words()
    bench.access(2, 3, False)
    for bit in range(8):
        bench.q(bit, edge_time(2) + 1.0e-9, True)
    bench.q(12, edge_time(2) + 0.8e-9, True)
    bench.q(12, edge_time(2) + 1.6e-9, False)
    bench.access(3, 5, False)
    for bit in range(8):
        bench.q(bit, edge_time(3) + 1.2e-9, False)
    for bit in range(8, 16):
        if bit != 12:
            bench.q(bit, edge_time(3) + 1.1e-9, True)
    bench.q(12, edge_time(3) + 0.5e-9, True)
    bench.q(12, edge_time(3) + 1.3e-9, False)
    bench.q(12, edge_time(3) + 2.6e-9, True)

    code, figures, _ = run("--vdd", 1.2, bench.write(tmp_path / "access.txt"))
    assert code == 0
    assert figures["t_access_rise_ns"] == pytest.approx(2.6, abs=0.01)
    assert figures["t_access_fall_ns"] == pytest.approx(1.6, abs=0.01)
    assert figures["bit_errors"] == 0


# WORST IN EITHER ORDER
def settle_word(bench, index, old, new, rise, fall, slow_bits=None):
    """Q moves from old to new, bits outside slow_bits (when given) at half delay."""
    for bit in range(16):
        scale = 1.0 if slow_bits is None or bit in slow_bits else 0.5
        if new >> bit & 1 and not old >> bit & 1:
            bench.q(bit, edge_time(index) + rise * scale, True)
        elif old >> bit & 1 and not new >> bit & 1:
            bench.q(bit, edge_time(index) + fall * scale, False)


@pytest.mark.parametrize("slow_rise_first", [True, False])
def test_worst_regardless_of_order(tmp_path, slow_rise_first):
    delays = [(3.4e-9, 1.1e-9), (0.9e-9, 2.8e-9)]
    if not slow_rise_first:
        delays.reverse()
    bench = two_words()
    bench.access(2, 3, False)
    settle_word(bench, 2, 0x0000, 0x00ff, 0.5e-9, 0.5e-9)
    bench.access(3, 5, False)
    settle_word(bench, 3, 0x00ff, 0xff00, *delays[0], slow_bits={13, 2})
    bench.access(4, 3, False)
    settle_word(bench, 4, 0xff00, 0x00ff, *delays[1], slow_bits={4, 11})

    code, figures, _ = run("--vdd", 1.2, bench.write(tmp_path / "access.txt"))
    assert code == 0
    assert figures["t_access_rise_ns"] == pytest.approx(3.4, abs=0.01)
    assert figures["t_access_fall_ns"] == pytest.approx(2.8, abs=0.01)
    assert figures["t_access_ns"] == pytest.approx(3.4, abs=0.01)
    assert figures["bit_errors"] == 0


# NEVER VALID
def test_stuck_bit_is_an_error(tmp_path):
    bench = two_words()
    bench.access(2, 3, False)
    settle_word(bench, 2, 0x0000, 0x00f7, 1.0e-9, 1.0e-9)
    bench.access(3, 5, False)
    settle_word(bench, 3, 0x00f7, 0xff00, 1.0e-9, 1.0e-9)

    code, figures, _ = run("--vdd", 1.2, bench.write(tmp_path / "access.txt"))
    assert code == 0
    assert figures["bit_errors"] == 1
    assert figures["t_access_rise_ns"] == 10.0
    assert figures["t_access_fall_ns"] == pytest.approx(1.0, abs=0.01)
    assert figures["t_access_ns"] == 10.0


def test_q_never_moves(tmp_path):
    bench = two_words()
    bench.access(2, 3, False)
    bench.access(3, 5, False)

    code, figures, _ = run("--vdd", 1.2, bench.write(tmp_path / "access.txt"))
    assert code == 0
    assert figures["bit_errors"] == 16
    assert figures["t_access_ns"] == 10.0
    assert figures["t_access_fall_ns"] == 10.0


def test_late_bit_misses_the_next_edge(tmp_path):
    # bit 3 of the first read arrives 1 ns after the next edge, and the last read ends with the file
    bench = two_words()
    bench.access(2, 3, False)
    settle_word(bench, 2, 0x0000, 0x00f7, 1.0e-9, 1.0e-9)
    bench.q(3, edge_time(3) + 1.0e-9, True)
    bench.access(3, 3, False)
    bench.access(4, 5, False)
    settle_word(bench, 4, 0x00ff, 0x7f00, 1.0e-9, 1.0e-9)
    bench.q(15, bench.end + 1.0e-9, True)

    code, figures, _ = run("--vdd", 1.2, bench.write(tmp_path / "access.txt"))
    assert code == 0
    assert figures["bit_errors"] == 2
    assert figures["t_access_ns"] == 10.0


def test_default_path_and_supply(tmp_path):
    bench = two_words()
    bench.access(2, 3, False)
    settle_word(bench, 2, 0x0000, 0x00ff, 1.8e-9, 1.0e-9)
    bench.access(3, 5, False)
    settle_word(bench, 3, 0x00ff, 0xff00, 1.0e-9, 2.2e-9)
    bench.write(tmp_path / "access.txt")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")

    code, figures, _ = run(env=env)
    assert code == 0
    assert figures["t_access_ns"] == pytest.approx(2.2, abs=0.01)


# BROKEN INPUT
def good_bench():
    bench = two_words()
    bench.access(2, 3, False)
    settle_word(bench, 2, 0x0000, 0x00ff, 1.0e-9, 1.0e-9)
    bench.access(3, 5, False)
    settle_word(bench, 3, 0x00ff, 0xff00, 1.0e-9, 1.0e-9)
    return bench


def assert_refused(code, figures, stderr):
    assert code != 0
    assert figures == {}
    assert "access.py:" in stderr


def test_missing_file(tmp_path):
    assert_refused(*run("--vdd", 1.2, tmp_path / "none.txt"))


def test_missing_column(tmp_path):
    path = good_bench().write(tmp_path / "access.txt", drop=("q7",))
    assert_refused(*run("--vdd", 1.2, path))


def test_no_read(tmp_path):
    path = two_words().write(tmp_path / "access.txt")
    assert_refused(*run("--vdd", 1.2, path))


def test_read_before_write(tmp_path):
    bench = two_words()
    bench.access(2, 9, False)
    assert_refused(*run("--vdd", 1.2, bench.write(tmp_path / "access.txt")))


@pytest.mark.parametrize("damage", ["number", "short_row", "empty", "header_only"])
def test_garbled(tmp_path, damage):
    path = good_bench().write(tmp_path / "access.txt")
    lines = path.read_text().splitlines()
    if damage == "number":
        lines[40] = lines[40].replace("e-", "x-", 1)
    elif damage == "short_row":
        lines[40] = lines[40].rsplit(" ", 1)[0]
    elif damage == "empty":
        lines = []
    else:
        lines = lines[:1]
    path.write_text("\n".join(lines) + "\n")
    assert_refused(*run("--vdd", 1.2, path))


# SENSE MARGIN
def test_sense_margin_known(tmp_path):
    bench = two_words()
    bench.access(2, 3, False, decide={9: 1.7e-9})
    settle_word(bench, 2, 0x0000, 0x00ff, 1.0e-9, 1.0e-9)
    bench.access(3, 5, False)
    settle_word(bench, 3, 0x00ff, 0xff00, 1.0e-9, 1.0e-9)

    code, figures, _ = run("--sense", "--vdd", 1.2, bench.write(tmp_path / "access.txt"))
    assert code == 0
    assert figures["sense_margin_ps"] == pytest.approx(300.0, abs=5.0)


@pytest.mark.parametrize("worst_first", [True, False])
def test_sense_margin_worst_regardless_of_order(tmp_path, worst_first):
    decisions = [{3: 1.6e-9}, {12: 1.75e-9}]
    if not worst_first:
        decisions.reverse()
    bench = two_words()
    bench.access(2, 3, False, decide=decisions[0])
    settle_word(bench, 2, 0x0000, 0x00ff, 1.0e-9, 1.0e-9)
    bench.access(3, 5, False, decide=decisions[1])
    settle_word(bench, 3, 0x00ff, 0xff00, 1.0e-9, 1.0e-9)

    code, figures, _ = run("--sense", "--vdd", 1.2, bench.write(tmp_path / "access.txt"))
    assert code == 0
    assert figures["sense_margin_ps"] == pytest.approx(250.0, abs=5.0)


def test_latch_after_precharge_is_negative(tmp_path):
    bench = two_words()
    bench.access(2, 3, False, decide={4: 2.3e-9})
    settle_word(bench, 2, 0x0000, 0x00ff, 1.0e-9, 1.0e-9)

    code, figures, _ = run("--sense", "--vdd", 1.2, bench.write(tmp_path / "access.txt"))
    assert code == 0
    assert figures["sense_margin_ps"] == pytest.approx(-300.0, abs=5.0)


def test_undecided_latch(tmp_path):
    bench = two_words()
    bench.access(2, 3, False)
    settle_word(bench, 2, 0x0000, 0x00ff, 1.0e-9, 1.0e-9)
    bench.access(3, 5, False, decide={15: None})
    settle_word(bench, 3, 0x00ff, 0xff00, 1.0e-9, 1.0e-9)

    code, figures, stderr = run("--sense", "--vdd", 1.2, bench.write(tmp_path / "access.txt"))
    assert code == 0
    assert figures["sense_margin_ps"] == -1000.0
    assert "column 15" in stderr


def test_precharge_never_returns(tmp_path):
    bench = two_words()
    bench.access(2, 3, False, restore=None)
    settle_word(bench, 2, 0x0000, 0x00ff, 1.0e-9, 1.0e-9)

    code, figures, stderr = run("--sense", "--vdd", 1.2, bench.write(tmp_path / "access.txt"))
    assert code == 0
    assert figures["sense_margin_ps"] == -1000.0
    assert "precharge" in stderr


@pytest.mark.parametrize("column", ["xdut.pre_n", "xdut.outb7"])
def test_missing_sense_column(tmp_path, column):
    path = good_bench().write(tmp_path / "access.txt", drop=(column,))
    assert_refused(*run("--sense", "--vdd", 1.2, path))


def test_pins_alone_without_sense(tmp_path):
    sense = ["xdut.pre_n"] + [f"xdut.out{bit}" for bit in range(16)] + [f"xdut.outb{bit}" for bit in range(16)]
    path = good_bench().write(tmp_path / "access.txt", drop=sense)
    code, figures, _ = run("--vdd", 1.2, path)
    assert code == 0
    assert figures["t_access_ns"] == pytest.approx(1.0, abs=0.01)
    assert "sense_margin_ps" not in figures


def test_no_supply(tmp_path):
    path = good_bench().write(tmp_path / "access.txt")
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    assert_refused(*run(path, env=env))
