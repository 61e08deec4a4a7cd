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
    text = calibrate.deck_text(template, "h.spice", "n.spice", "", "xr6c5.xpdr", -0.4105)
    assert "alter @n.xdut.xcore.xarray.xr6c5.xpdr.nsg13_lv_nmos[delvto] = -0.4105" in text


def test_deck_carries_the_extracted_device():
    template = (calibrate.DECK).read_text()
    path = calibrate.weak_device(EXTRACTED, "XPDR")
    text = calibrate.deck_text(template, "h.spice", "n.spice", "", path, -0.4)
    assert "alter @n.xdut.xcore.xarray.x17.nsg13_lv_nmos[delvto] = -0.4" in text


# WEAK DEVICE IN AN EXTRACTED ARRAY
# Flat, renumbered, drain and source in either order, a decoy in the next cell and the access devices.
EXTRACTED = """* pitram_array, extracted by Magic
.subckt pitram_array BL5 BLB5 WL6 VVDD1 VDD
+ VSS
X3 xr6c5_q WL6 BL5 VSS sg13_lv_nmos w=0.3u l=0.13u
X9 VSS xr6c4_q xr6c4_qb VSS sg13_lv_nmos w=0.5u l=0.13u
X12 VSS xr6c5_qb xr6c5_q VSS sg13_lv_nmos w=0.5u l=0.13u
X17 xr6c5_qb xr6c5_q VSS VSS sg13_lv_nmos ad=0.15925p pd=1.165u as=0.1225p ps=0.99u
+ w=0.5u l=0.13u
X20 xr6c5_qb xr6c5_q VVDD1 VDD sg13_lv_pmos w=0.15u l=0.18u
X21 xr6c5_qb WL6 BLB5 VSS sg13_lv_nmos w=0.3u l=0.13u
C1 xr6c5_q VSS 0.3f
.ends pitram_array
"""


def test_schematic_device_is_the_cells_own():
    assert calibrate.weak_device(".subckt pitram_core A B\n.ends\n", "XPDR") == "xr6c5.xpdr"
    assert calibrate.weak_device("", "XPDL") == "xr6c5.xpdl"


def test_extracted_pull_downs_found_by_their_nets():
    assert calibrate.weak_device(EXTRACTED, "XPDR") == "x17"
    assert calibrate.weak_device(EXTRACTED, "XPDL") == "x12"


def test_extracted_lookup_is_case_blind():
    assert calibrate.weak_device(EXTRACTED.upper().replace("\nX", "\nx"), "XPDL") == "x12"


def test_missing_pull_down_fails():
    with pytest.raises(calibrate.CalibrateError):
        calibrate.weak_device(EXTRACTED.replace("X12 VSS xr6c5_qb", "X12 VSS xr6c4_qb"), "XPDL")


def test_two_candidates_fail():
    doubled = EXTRACTED.replace("C1 ", "X30 xr6c5_q xr6c5_qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u\nC1 ")
    with pytest.raises(calibrate.CalibrateError):
        calibrate.weak_device(doubled, "XPDL")


def test_unterminated_array_fails():
    with pytest.raises(calibrate.CalibrateError):
        calibrate.weak_device(EXTRACTED.replace(".ends pitram_array", ""), "XPDR")


def test_drawn_array_leaves_its_schematic_out():
    assert ".subckt pitram_array" in calibrate.levels_text("engine.vvp")
    drawn = calibrate.levels_text("engine.vvp", drawn_array=True)
    assert ".subckt pitram_array" not in drawn
    assert ".subckt pitram_core" in drawn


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
