import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import crossing  # noqa: E402

CORNERS = {"tt": (1.2, 27.0), "ss": (1.08, -40.0)}


def step(threshold):
    """A cell that fails once the shift is lowered past the threshold."""
    return lambda dvt: dvt <= threshold


# SEARCH

def test_edge_within_resolution():
    calls = []

    def fails(dvt):
        calls.append(dvt)
        return step(-0.3456)(dvt)

    edge = crossing.search_edge(fails, span=0.6, steps=8)
    assert edge.good > -0.3456 >= edge.bad
    assert edge.good - edge.bad == pytest.approx(0.6 / 2**8)
    assert len(calls) == 2 + 8


def test_edge_on_the_positive_side():
    edge = crossing.search_edge(lambda dvt: dvt >= 0.21, span=0.8, steps=10, sign=1)
    assert edge.good < 0.21 <= edge.bad
    assert edge.bad == pytest.approx(0.21, abs=0.8 / 2**10)


def test_failing_without_shift_is_an_error():
    with pytest.raises(crossing.CrossingError, match="no shift"):
        crossing.search_edge(step(0.0), span=0.6, steps=4)


def test_passing_over_the_span_is_an_error():
    with pytest.raises(crossing.CrossingError, match="passes up to"):
        crossing.search_edge(step(-0.7), span=0.6, steps=4)


# WINDOW

def test_window_sign():
    strict = crossing.Edge(-0.300, -0.302)
    lenient = crossing.Edge(-0.420, -0.422)
    flip = crossing.Edge(-0.380, -0.382)
    assert crossing.escape_window(strict, flip) == pytest.approx(-0.078)
    assert crossing.escape_window(lenient, flip) == pytest.approx(0.042)


def test_window_takes_the_unfavourable_ends():
    margin = crossing.Edge(-0.300, -0.310)
    flip = crossing.Edge(-0.305, -0.315)
    assert crossing.escape_window(margin, flip) == pytest.approx(0.005)


def test_pairs_cover_the_four_corners_of_the_range():
    found = crossing.pairs(CORNERS)
    assert len(found) == 2 * 12
    assert len(set(found)) == len(found)
    diagonal = (crossing.Condition("tt", 1.32, -40), crossing.Condition("tt", 1.08, 125))
    assert diagonal in found and diagonal[::-1] in found
    assert all(calibration != use for calibration, use in found)
    assert len(crossing.conditions(CORNERS)) == 8


def write_results(folder, margins, flips):
    for index, condition in enumerate(crossing.conditions(CORNERS)):
        run = folder / crossing.run_name(condition) / "spec"
        run.mkdir(parents=True)
        margin = crossing.Edge(margins.get(condition, -0.300) + 0.002, margins.get(condition, -0.300))
        flip = crossing.Edge(flips.get(condition, -0.380), flips.get(condition, -0.380) - 0.001)
        (run / crossing.RESULT).write_text(
            crossing.result_text(condition.process, condition.vdd, condition.temp, margin, flip))


def run_table(folder, capsys):
    limits = folder / "limits.toml"
    limits.write_text("".join(f"[[corner]]\nprocess = \"{p}\"\nvdd = {v}\ntemp = {t}\n"
                              for p, (v, t) in CORNERS.items()))
    code = crossing.main(["table", str(folder), "--limits", str(limits)])
    return code, capsys.readouterr().out


def test_table_of_closed_windows(tmp_path, capsys):
    write_results(tmp_path / "runs", {}, {})
    code, out = run_table(tmp_path / "runs", capsys)
    assert code == 0
    assert "24 of 24 pairs measured, the worst -80.0 mV, 0 with an escape window of -10 mV or more" in out
    assert "| tt 1.32 V -40 C | tt 1.08 V 125 C | -300.0 | -380.0 | -80.0 |" in out


@pytest.mark.parametrize("lenient", ["calibration cold at 1.32 V", "calibration hot at 1.08 V"])
def test_open_window_fails_in_either_direction(tmp_path, capsys, lenient):
    strong = crossing.Condition("tt", 1.32, -40.0)
    weak = crossing.Condition("tt", 1.08, 125.0)
    calibration, use = (strong, weak) if lenient.endswith("1.32 V") else (weak, strong)
    write_results(tmp_path / "runs", {calibration: -0.360}, {use: -0.350})
    code, out = run_table(tmp_path / "runs", capsys)
    assert code == 1
    assert f"| {calibration.label()} | {use.label()} | -360.0 | -350.0 | +10.0 |" in out
    assert "1 with an escape window of -10 mV or more" in out


def test_window_short_of_the_bar_fails(tmp_path, capsys):
    calibration = crossing.Condition("ss", 1.32, -40.0)
    use = crossing.Condition("ss", 1.08, 125.0)
    write_results(tmp_path / "runs", {calibration: -0.365}, {use: -0.370})
    code, out = run_table(tmp_path / "runs", capsys)
    assert code == 1
    assert f"| {calibration.label()} | {use.label()} | -365.0 | -370.0 | -5.0 |" in out
    assert "1 with an escape window of -10 mV or more" in out


def test_missing_condition_fails(tmp_path, capsys):
    write_results(tmp_path / "runs", {}, {})
    missing = tmp_path / "runs" / "ss_1.08_125" / "spec" / crossing.RESULT
    missing.unlink()
    code, out = run_table(tmp_path / "runs", capsys)
    assert code == 1
    assert "failed: ss 1.08 V -40 C against ss 1.08 V 125 C" in out
    assert "failed: ss 1.08 V 125 C against ss 1.32 V -40 C" in out


# RESULT FILES

def test_result_read_back():
    condition, margin, flip = crossing.read_result(CASES / "crossing_tt_1.08_27.txt")
    assert condition == crossing.Condition("tt", 1.08, 27.0)
    assert margin.good == pytest.approx(-0.33125)
    assert margin.bad == pytest.approx(-0.333594)
    assert flip.good == pytest.approx(-0.3875)
    assert flip.bad == pytest.approx(-0.388281)


@pytest.mark.parametrize("name", ["crossing_garbled.txt", "crossing_truncated.txt", "crossing_absent.txt"])
def test_bad_result_fails(name):
    with pytest.raises((crossing.CrossingError, OSError)):
        crossing.read_result(CASES / name)


def test_garbled_result_fails_the_table(tmp_path, capsys):
    write_results(tmp_path / "runs", {}, {})
    target = tmp_path / "runs" / "tt_1.08_-40" / "spec" / crossing.RESULT
    target.write_text((CASES / "crossing_garbled.txt").read_text())
    code, out = run_table(tmp_path / "runs", capsys)
    assert code == 1
    assert "unreadable line" in out


# DECK AND LOG

def test_deck_takes_signoff_files_and_shift_last():
    template = "title\n.include cells/pitram_sa.sp\n.param dvt = 0\nXSA a b pitram_sa\n.end\n"
    lines = crossing.margin_deck(template, "/h/header.spice", "/h/cells.spice", -0.3125).splitlines()
    assert lines[:3] == ["title", ".include /h/header.spice", ".include /h/cells.spice"]
    assert "cells/pitram_sa.sp" not in "\n".join(lines)
    assert lines[-2:] == [".param dvt = -0.3125", ".end"]


def test_margin_deck_shifts_the_weak_device():
    text = crossing.MARGIN_DECK.read_text()
    assert "alter @n.xcell0.xpdr.nsg13_lv_nmos[delvto] = $&dvt" in text
    assert crossing.WEAK_RIGHT == 1 and crossing.SIGN == -1


@pytest.mark.parametrize("log", [
    "margin_pass = 1\n meas tran t_sae when v(saeg)=vexprint6 rise=1 from=vexprint7 failed!\n",
    "Error: measure  t_done  when(WHEN) : Cannot evaluate\nmargin_pass = 1\n",
])
def test_failed_measure_fails(log):
    assert crossing.ngspice_failed(log)


def test_clean_log_passes():
    assert not crossing.ngspice_failed("t_sae = 5.7e-09\nmargin_pass = 1.0\n")
