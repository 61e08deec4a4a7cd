import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "doc"))

import margin_sweep  # noqa: E402
import pitram_model as model  # noqa: E402
import plot_model  # noqa: E402
import rail_levels  # noqa: E402

# Unit-variance draw (ddof=1) with zero mean, so a point's mean and sigma are exactly the ones asked for.
RAW = np.linspace(-1.5, 1.5, 9) ** 3
UNIT = (RAW - RAW.mean()) / RAW.std(ddof=1)


# SYNTHETIC GRID

def read_mean(rail, temp):
    return 170 + 120 * (rail - 0.88) - 60 * (rail - 0.88) ** 2 - 0.2 * (temp - 27) + 0.05 * (rail - 0.88) * temp


def hold_mean(rail, temp):
    return 360 + 300 * (rail - 0.88) - 0.3 * (temp - 27)


def read_sigma(rail, temp):
    return 9 - 2 * (rail - 0.88) + 0.01 * temp


def hold_sigma(rail, temp):
    return 12 + 3 * (rail - 0.88)


def log_cell(rail, temp):
    return -25 + 2.0 * rail + 0.04 * temp + 0.3 * rail * rail


def log_header(rail, temp):
    return -21 + 1.5 * rail + 0.03 * temp


def synthetic_points(held_out_offset=0.0):
    points = []
    for temp in model.TEMPS:
        for rail in sorted(model.FIT_RAILS + (model.HELD_OUT_RAIL,)):
            held = model.is_held_out(rail)
            shift = held_out_offset if held else 0.0
            points.append({
                "rail": rail, "temp": temp, "held_out": held,
                "read_snm_mv": list(read_mean(rail, temp) + shift + read_sigma(rail, temp) * UNIT),
                "hold_snm_mv": list(hold_mean(rail, temp) + shift + hold_sigma(rail, temp) * UNIT),
                "cell_leak_a": [math.exp(log_cell(rail, temp))] * len(UNIT),
                "header_leak_a": [math.exp(log_header(rail, temp))] * len(UNIT),
            })
    return points


def constant_model(read, read_sigma_mv, hold, hold_sigma_mv, cell_a=1e-12, header_a=1e-9):
    """A model whose surfaces are constants."""
    values = {"read_mean": read, "read_sigma": read_sigma_mv, "hold_mean": hold, "hold_sigma": hold_sigma_mv,
              "log_cell_leak": math.log(cell_a), "log_header_leak": math.log(header_a)}
    surfaces = {}
    for name, terms in model.TERMS.items():
        coefficients = [values[name]] + [0.0] * (len(terms) - 1)
        surfaces[name] = model.Surface(name, terms, tuple(coefficients), 0.0)
    return model.MarginModel(surfaces)


# FIT

def test_known_polynomial_is_recovered():
    fit = model.MarginModel.fit(synthetic_points())
    for rail in (0.75, 0.88, 1.0, 1.35):
        for temp in (-40, 27, 80, 125):
            assert fit.read_mean(rail, temp) == pytest.approx(read_mean(rail, temp), abs=1e-6)
            assert fit.hold_mean(rail, temp) == pytest.approx(hold_mean(rail, temp), abs=1e-6)
            assert fit.read_sigma(rail, temp) == pytest.approx(read_sigma(rail, temp), abs=1e-6)
            assert fit.hold_sigma(rail, temp) == pytest.approx(hold_sigma(rail, temp), abs=1e-6)
            assert fit.cell_leak_a(rail, temp) == pytest.approx(math.exp(log_cell(rail, temp)), rel=1e-6)
            assert fit.header_leak_a(rail, temp) == pytest.approx(math.exp(log_header(rail, temp)), rel=1e-6)
    assert fit.surfaces["read_mean"].rms < 1e-9


def test_held_out_point_never_enters_the_fit():
    clean = model.MarginModel.fit(synthetic_points())
    spoiled = model.MarginModel.fit(synthetic_points(held_out_offset=500.0))
    assert spoiled.to_json() == clean.to_json()

    figures = margin_sweep.figures(spoiled, synthetic_points(held_out_offset=7.0), 1.08, 27.0, 0.2)
    assert figures["read_snm_err_mv"] == pytest.approx(7.0, abs=1e-6)
    assert figures["read_snm_mean_mv"] - figures["read_snm_model_mv"] == pytest.approx(7.0, abs=1e-6)


def test_fit_needs_the_whole_grid():
    points = synthetic_points()
    with pytest.raises(model.ModelError):
        model.MarginModel.fit([point for point in points if point["temp"] != 125.0])
    with pytest.raises(model.ModelError):
        model.MarginModel.fit(points + points[:1])


def test_fit_refuses_the_held_out_rail():
    with pytest.raises(model.ModelError):
        model.fit_surface("read_mean", [0.75, 0.88] * 10, [27.0] * 20, [100.0] * 20)


def test_figures_at_the_corner():
    fit = model.MarginModel.fit(synthetic_points())
    figures = margin_sweep.figures(fit, synthetic_points(), 1.08, -40.0, 0.2)
    expected = read_mean(0.88, -40) - 3 * read_sigma(0.88, -40)
    assert figures["read_snm_3sigma_mv"] == pytest.approx(expected, abs=1e-6)
    assert figures["hold_snm_3sigma_mv"] == pytest.approx(hold_mean(0.88, -40) - 3 * hold_sigma(0.88, -40))
    standby = 256 * math.exp(log_cell(0.88, -40)) + 4 * math.exp(log_header(0.88, -40))
    assert figures["i_array_ua"] == pytest.approx(1e6 * standby, rel=1e-6)
    with pytest.raises(margin_sweep.SweepError):
        margin_sweep.figures(fit, synthetic_points(), 1.08, 85.0, 0.2)


# YIELD

def test_partition_yield_of_a_known_cell():
    # Read mean 3 sigma above its floor, hold far above its own: p = 1 - Q(3).
    fit = constant_model(60 + 3 * 10, 10, 1000, 10)
    tail = 1.3498980316e-3
    assert fit.cell_fail(1.0, 27) == pytest.approx(tail, rel=1e-6)
    assert fit.partition_yield(1.0, 27) == pytest.approx((1 - tail) ** 64, rel=1e-9)
    assert fit.partition_yield(1.0, 27) == pytest.approx(0.917180, abs=1e-6)
    assert fit.partition_fail(1.0, 27) == pytest.approx(1 - (1 - tail) ** 64, rel=1e-6)


def test_hold_floor_counts_too():
    # Hold mean 2 sigma above 150 mV: Q(2) = 0.02275 a cell from hold alone.
    fit = constant_model(1000, 10, 150 + 2 * 20, 20)
    assert fit.cell_fail(1.0, 27) == pytest.approx(0.0227501319, rel=1e-6)
    assert fit.partition_yield(1.0, 27) == pytest.approx((1 - 0.0227501319) ** 64, rel=1e-6)

    both = constant_model(60 + 3 * 10, 10, 150 + 2 * 20, 20)
    read_fail, hold_fail = 1.3498980316e-3, 0.0227501319
    assert both.cell_fail(1.0, 27) == pytest.approx(read_fail + hold_fail - read_fail * hold_fail, rel=1e-6)


def test_margin_below_floor_fails_most_cells():
    fit = constant_model(60 - 3 * 10, 10, 1000, 10)
    assert fit.cell_fail(1.0, 27) == pytest.approx(1 - 1.3498980316e-3, rel=1e-6)
    assert fit.partition_yield(1.0, 27) < 1e-100


# RAIL LEVELS

def brute_force(rails, passing, current, count, target):
    from itertools import combinations
    best = None
    for levels in combinations(range(len(rails)), count):
        if passing[levels[-1]] ** rail_levels.PARTITIONS < target:
            continue
        cost = rail_levels.expected_current(list(levels), rails, passing, current)
        if best is None or cost < best[0]:
            best = (cost, list(levels))
    return best[1]


def test_levels_match_brute_force():
    rails = np.linspace(0.75, 1.35, 13)
    passing = 1 / (1 + np.exp(-(rails - 0.95) / 0.03))
    current = 1e-9 * np.exp(3 * rails)
    for count in (1, 2, 3):
        chosen = rail_levels.choose_levels(rails, passing, current, count, 0.99)
        assert chosen == brute_force(rails, passing, current, count, 0.99)
    assert passing[chosen[-1]] ** rail_levels.PARTITIONS >= 0.99


def test_levels_beyond_reach_fail():
    rails = np.linspace(0.75, 1.35, 7)
    with pytest.raises(rail_levels.LevelError):
        rail_levels.choose_levels(rails, np.full(7, 0.9), np.ones(7), 2, 0.99)


# NGSPICE OUTPUT

def leakage_log(skip=None):
    lines = []
    for temp in ("27",):
        for rail in ("0.88", "1.35"):
            if skip != ("cell", rail):
                lines.append(f"cell {temp} {rail} 1.2E-11 1.2E-11 2E-08 {rail}")
            if skip != ("header", rail):
                high = float(rail) + 0.2
                lines.append(f"header {temp} {rail} 4.2E-10 4.2E-10 {rail} 1.6E-07 {high:g}")
    return "\n".join(lines) + "\n"


def test_leakage_is_read():
    cells, headers = margin_sweep.read_leakage(leakage_log(), (0.88, 1.35), (27.0,), 0.2)
    assert cells[("27", "1.35")] == pytest.approx(1.2e-11)
    assert headers[("27", "0.88")] == pytest.approx(4.2e-10)


@pytest.mark.parametrize("log", [
    leakage_log(skip=("cell", "1.35")),
    leakage_log(skip=("header", "0.88")),
    leakage_log().replace("cell 27 0.88 1.2E-11 1.2E-11 2E-08 0.88", "cell 27 0.88 1.2E-11 1.2E-11 0.85 0.04"),
    leakage_log().replace("1.2E-11 1.2E-11 2E-08 1.35", "1.2E-11 0.6E-11 2E-08 1.35"),
    leakage_log().replace("header 27 0.88 4.2E-10", "header 27 0.88 x"),
    leakage_log() + "cell 27 0.88 1.2E-11 1.2E-11 2E-08 0.88\n",
])
def test_bad_leakage_output_fails(log):
    with pytest.raises(margin_sweep.SweepError):
        margin_sweep.read_leakage(log, (0.88, 1.35), (27.0,), 0.2)


def test_failed_op_is_caught():
    assert margin_sweep.ngspice_failed("Note: Transient op started\n")
    assert margin_sweep.ngspice_failed("Error: no such vector v(xdut.q)\n")
    assert not margin_sweep.ngspice_failed("Warning: Dynamic gmin stepping failed\nNote: Source stepping completed\n")
    assert margin_sweep.ngspice_failed("Warning: source stepping failed\n")


def butterfly_folder(folder):
    # The read curves leave lobes of 400 and 300 mV, the hold curves 250 and 400 mV.
    for wordline, q_case, qb_case in ((1, "snm_step_q_400.txt", "snm_step_qb_300.txt"),
                                      (0, "snm_step_q_600.txt", "snm_step_qb_750.txt")):
        shutil.copy(CASES / q_case, folder / margin_sweep.curve_name(wordline, "q", 27.0, 0.88))
        shutil.copy(CASES / qb_case, folder / margin_sweep.curve_name(wordline, "qb", 27.0, 0.88))


def test_butterflies_are_read_and_hold_in_order(tmp_path):
    butterfly_folder(tmp_path)
    margins = margin_sweep.read_butterflies(tmp_path, (0.88,), (27.0,), keep=True)
    assert margins[("27", "0.88")]["read_mv"] == pytest.approx(300, abs=1.5)
    assert margins[("27", "0.88")]["hold_mv"] == pytest.approx(250, abs=1.5)


def test_missing_curve_fails(tmp_path):
    butterfly_folder(tmp_path)
    (tmp_path / margin_sweep.curve_name(0, "qb", 27.0, 0.88)).unlink()
    with pytest.raises(margin_sweep.SweepError):
        margin_sweep.read_butterflies(tmp_path, (0.88,), (27.0,))


def test_seed_missing_a_point_fails():
    row = {"read_mv": 150.0, "hold_mv": 300.0, "cell": 1e-11, "header": 1e-9}
    results = {1: {("27", "0.88"): row, ("27", "1.35"): row}, 2: {("27", "0.88"): row}}
    with pytest.raises(margin_sweep.SweepError):
        margin_sweep.grid_points(results, (1, 2), (0.88, 1.35), (27.0,))
    points = margin_sweep.grid_points(results, (1,), (0.88, 1.35), (27.0,))
    assert [point["held_out"] for point in points] == [True, False]


# CORNER HEADER AND DECKS

HEADER = """* ff
.lib /kit/cornerMOSlv.lib mos_ff
.lib /kit/cornerDIO.lib dio_ff
.option seed=1
.temp 125
"""
SECTIONS = {"/kit/cornerMOSlv.lib": {"mos_ff", "mos_ff_mismatch", "mos_tt", "mos_tt_mismatch"},
            "/kit/cornerDIO.lib": {"dio_ff", "dio_tt"}}


def test_mismatch_sections_and_seed():
    text = margin_sweep.mismatch_header(HEADER, 17, sections=SECTIONS.__getitem__)
    assert ".lib /kit/cornerMOSlv.lib mos_ff_mismatch" in text
    assert ".lib /kit/cornerDIO.lib dio_ff\n" in text
    assert text.count(".option seed") == 1 and ".option seed=17" in text


def test_missing_mismatch_section_fails():
    sections = {**SECTIONS, "/kit/cornerMOSlv.lib": {"mos_ff", "mos_tt", "mos_tt_mismatch"}}
    with pytest.raises(margin_sweep.SweepError):
        margin_sweep.mismatch_header(HEADER, 1, sections=sections.__getitem__)


def test_deck_takes_the_grid():
    template = margin_sweep.SWEEP_DECK.read_text()
    text = margin_sweep.deck_text(template, ["/a/corner.spice", "/b/cells.spice"], (0.88, 1.35), (125.0,), "1m")
    assert "set rails = ( 0.88 1.35 )" in text
    assert "set temps = ( 125 )" in text
    assert "set step = 1m" in text
    assert "cells/pitram_bitcell.sp" not in text
    assert text.splitlines()[1] == ".include /a/corner.spice"
    with pytest.raises(margin_sweep.SweepError):
        margin_sweep.deck_text("title\n.control\n.endc\n", [], (0.88,), (27.0,))


# STORED MODEL

def test_model_survives_storage(tmp_path):
    fit = model.MarginModel.fit(synthetic_points())
    path = tmp_path / "model.json"
    margin_sweep.write_record(path, {"generator": "model/margin_sweep.py", "fit": fit.to_json()})
    assert path.read_text().startswith('{"generator": "model/margin_sweep.py",')
    loaded, _ = model.load(path)
    assert loaded.read_mean(0.9, 40) == pytest.approx(fit.read_mean(0.9, 40))


@pytest.mark.parametrize("name", ["model_garbled.json", "no_such_model.json"])
def test_bad_model_file_fails(name, capsys):
    with pytest.raises(model.ModelError):
        model.load(CASES / name)
    assert rail_levels.main([str(CASES / name)]) != 0
    assert plot_model.main([str(CASES / name)]) != 0


def test_model_with_other_terms_fails(tmp_path):
    entry = model.MarginModel.fit(synthetic_points()).to_json()
    entry["read_mean"]["terms"] = entry["read_mean"]["terms"][:-1]
    entry["read_mean"]["coefficients"] = entry["read_mean"]["coefficients"][:-1]
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"fit": entry}))
    with pytest.raises(model.ModelError):
        model.load(path)
