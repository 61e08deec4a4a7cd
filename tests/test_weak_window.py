import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import weak_window  # noqa: E402


def stub(vddl_threshold, vddh_threshold, sign=1):
    """A cell that flips once the shift passes each rail's threshold."""
    def evaluate(dvt):
        size = sign * dvt
        return size >= vddl_threshold, size >= vddh_threshold
    return evaluate


# SEARCH

def test_window_ends_within_resolution():
    window = weak_window.search_window(stub(0.445, 0.527), span=0.8, steps=10)
    resolution = 0.8 / 2**10
    assert window.vddl_end == pytest.approx(0.445, abs=resolution)
    assert window.vddh_end == pytest.approx(0.527, abs=resolution)
    assert window.vddl_end >= 0.445
    assert window.vddh_end < 0.527
    assert window.middle == pytest.approx(0.486, abs=resolution)
    assert window.width == pytest.approx(0.082, abs=2 * resolution)


def test_negative_sign():
    window = weak_window.search_window(stub(0.434, 0.471, sign=-1), sign=-1)
    assert window.vddl_end == pytest.approx(-0.434, abs=1e-3)
    assert window.vddh_end == pytest.approx(-0.471, abs=1e-3)
    assert window.width == pytest.approx(0.037, abs=2e-3)
    assert window.lower == window.vddh_end
    assert window.upper == window.vddl_end


def test_fixed_count_of_runs():
    calls = []

    def evaluate(dvt):
        calls.append(dvt)
        return stub(0.3, 0.6)(dvt)

    weak_window.search_window(evaluate, steps=8)
    assert len(calls) <= 2 + 2 * 8


@pytest.mark.parametrize("thresholds", [(0.5, 0.4), (0.5, 0.5)])
def test_empty_window_is_an_error(thresholds):
    with pytest.raises(weak_window.WindowError, match="empty"):
        weak_window.search_window(stub(*thresholds))


def test_cell_that_flips_unshifted_is_an_error():
    with pytest.raises(weak_window.WindowError):
        weak_window.search_window(stub(0.0, 0.5))


def test_cell_that_never_flips_is_an_error():
    with pytest.raises(weak_window.WindowError):
        weak_window.search_window(stub(1.5, 2.0), span=0.8)


def test_vddh_never_flips_cuts_window_at_span():
    window = weak_window.search_window(stub(0.4, 2.0), span=0.8)
    assert window.vddh_end == 0.8


# DECK AND LOG

def test_deck_takes_signoff_files_and_params_last():
    template = "title\n.include cells/pitram_bitcell.sp\n.param dvt = 0.2\nXDUT a b pitram_bitcell\n.end\n"
    text = weak_window.deck_text(template, "/h/header.spice", "/h/cells.spice", -0.25, 1)
    lines = text.splitlines()
    assert lines[:3] == ["title", ".include /h/header.spice", ".include /h/cells.spice"]
    assert "cells/pitram_bitcell.sp" not in text
    assert lines[-3:] == [".param dvt = -0.25", ".param weak_right = 1", ".end"]
    assert text.count(".end\n") == 1


def test_read_flag():
    log = "flips_vddl = 1.000000e+00\nflips_vddh = 0.000000e+00\n"
    assert weak_window.read_flag(log, "flips_vddl") is True
    assert weak_window.read_flag(log, "flips_vddh") is False
    with pytest.raises(weak_window.WindowError):
        weak_window.read_flag("flips_vddl = garbage\n", "flips_vddl")
