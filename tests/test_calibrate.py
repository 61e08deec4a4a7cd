import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import calibrate  # noqa: E402

VDD, VDDL = 1.2, 1.0


def figures(rails, volts):
    found = {}
    for partition in range(4):
        found[f"rail{partition}_v"] = VDD if rails[partition] else 0.0
        found[f"vvdd{partition}_v"] = volts[partition]
    return found


def test_rails_as_expected():
    assert calibrate.rail_errors(figures([0, 1, 0, 0], [VDDL, VDD, VDDL, VDDL]), VDD, VDDL, 1) == 0


def test_swapped_partitions_count_twice():
    assert calibrate.rail_errors(figures([1, 0, 0, 0], [VDD, VDDL, VDDL, VDDL]), VDD, VDDL, 1) == 2


def test_right_rail_pin_with_wrong_header_counts():
    assert calibrate.rail_errors(figures([0, 1, 0, 0], [VDDL, VDDL, VDDL, VDDL]), VDD, VDDL, 1) == 1


def test_missing_figure_fails():
    with pytest.raises(calibrate.CalibrateError):
        calibrate.values("cal_cycles = 78\n", ["cal_cycles", "errors"])


def test_last_printed_value_counts():
    log = "errors = 3\n errors = 0\ncal_cycles = 78\n"
    assert calibrate.values(log, ["cal_cycles", "errors"]) == {"cal_cycles": 78.0, "errors": 0.0}


def test_deck_needs_one_weak_cell_line(tmp_path):
    with pytest.raises(calibrate.CalibrateError):
        calibrate.deck_text("title\n.end\n", "h.spice", "n.spice", "", "XPDR", -0.4)


def test_deck_carries_the_shift():
    template = (calibrate.DECK).read_text()
    text = calibrate.deck_text(template, "h.spice", "n.spice", "", "XPDR", -0.4105)
    assert "xr6c5.xpdr.nsg13_lv_nmos[delvto] = -0.4105" in text


def test_shim_reversal_fails():
    log = "Error: time reversal (4.15566e-07->4.155627997e-07) in Icarus Shim VPI!\nerrors = 0\n"
    assert calibrate.ngspice_failed(log)


def test_large_shim_reversal_fails():
    log = "Error: time reversal (4.15566e-07->4.14e-07) in Icarus Shim VPI!\n"
    assert calibrate.ngspice_failed(log)


def test_other_errors_fail():
    log = "Error: no such function as max,\n"
    assert calibrate.ngspice_failed(log)


def test_clean_log_passes():
    log = "cal_cycles = 78\nerrors = 0\n"
    assert not calibrate.ngspice_failed(log)
