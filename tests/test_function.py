import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import function  # noqa: E402

VDD, VDDL = 1.2, 1.0


def figures(rails, volts):
    found = {}
    for partition in range(4):
        found[f"rail{partition}_v"] = VDD if rails[partition] else 0.0
        found[f"vvdd{partition}_v"] = volts[partition]
    return found


def test_rails_as_expected():
    assert function.rail_errors(figures([0, 1, 0, 0], [VDDL, VDD, VDDL, VDDL]), VDD, VDDL, 1) == 0


def test_swapped_partitions_count_twice():
    assert function.rail_errors(figures([1, 0, 0, 0], [VDD, VDDL, VDDL, VDDL]), VDD, VDDL, 1) == 2


def test_right_rail_pin_with_wrong_header_counts():
    assert function.rail_errors(figures([0, 1, 0, 0], [VDDL, VDDL, VDDL, VDDL]), VDD, VDDL, 1) == 1


def test_missing_figure_fails():
    with pytest.raises(function.FunctionError):
        function.values("cal_cycles = 78\n", ["cal_cycles", "errors"])


def test_last_printed_value_counts():
    log = "errors = 3\n errors = 0\ncal_cycles = 78\n"
    assert function.values(log, ["cal_cycles", "errors"]) == {"cal_cycles": 78.0, "errors": 0.0}


def test_deck_needs_one_weak_cell_line(tmp_path):
    with pytest.raises(function.FunctionError):
        function.deck_text("title\n.end\n", "h.spice", "n.spice", "", "XPDR", -0.4)


def test_deck_carries_the_shift():
    template = (function.DECK).read_text()
    text = function.deck_text(template, "h.spice", "n.spice", "", "xr6c4.xpdr", -0.4105)
    assert "alter @n.xdut.xcore.xarray.xr6c4.xpdr.nsg13_lv_nmos[delvto] = -0.4105" in text


def test_deck_carries_the_extracted_device():
    template = (function.DECK).read_text()
    path = function.weak_device(EXTRACTED, "XPDR")
    text = function.deck_text(template, "h.spice", "n.spice", "", path, -0.4)
    assert "alter @n.xdut.xcore.xarray.x17.nsg13_lv_nmos[delvto] = -0.4" in text


# WEAK DEVICE IN AN EXTRACTED ARRAY
# Flat, renumbered, drain and source in either order, a decoy in the next cell and the access devices.
EXTRACTED = """* pitram_array, extracted by Magic
.subckt pitram_array BL4 BLB4 WL6 VVDD1 VDD
+ VSS
X3 xr6c4_q WL6 BL4 VSS sg13_lv_nmos w=0.3u l=0.13u
X9 VSS xr6c3_q xr6c3_qb VSS sg13_lv_nmos w=0.5u l=0.13u
X12 VSS xr6c4_qb xr6c4_q VSS sg13_lv_nmos w=0.5u l=0.13u
X17 xr6c4_qb xr6c4_q VSS VSS sg13_lv_nmos ad=0.15925p pd=1.165u as=0.1225p ps=0.99u
+ w=0.5u l=0.13u
X20 xr6c4_qb xr6c4_q VVDD1 VDD sg13_lv_pmos w=0.15u l=0.18u
X21 xr6c4_qb WL6 BLB4 VSS sg13_lv_nmos w=0.3u l=0.13u
C1 xr6c4_q VSS 0.3f
.ends pitram_array
"""


def test_schematic_device_is_the_cells_own():
    assert function.weak_device(".subckt pitram_core A B\n.ends\n", "XPDR") == "xr6c4.xpdr"
    assert function.weak_device("", "XPDL") == "xr6c4.xpdl"


def test_extracted_pull_downs_found_by_their_nets():
    assert function.weak_device(EXTRACTED, "XPDR") == "x17"
    assert function.weak_device(EXTRACTED, "XPDL") == "x12"


def test_extracted_lookup_is_case_blind():
    assert function.weak_device(EXTRACTED.upper().replace("\nX", "\nx"), "XPDL") == "x12"


def test_missing_pull_down_fails():
    with pytest.raises(function.FunctionError):
        function.weak_device(EXTRACTED.replace("X12 VSS xr6c4_qb", "X12 VSS xr6c3_qb"), "XPDL")


def test_two_candidates_fail():
    doubled = EXTRACTED.replace("C1 ", "X30 xr6c4_q xr6c4_qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u\nC1 ")
    with pytest.raises(function.FunctionError):
        function.weak_device(doubled, "XPDL")


def test_unterminated_array_fails():
    with pytest.raises(function.FunctionError):
        function.weak_device(EXTRACTED.replace(".ends pitram_array", ""), "XPDR")


def test_drawn_array_leaves_its_schematic_out():
    assert ".subckt pitram_array" in function.levels_text("engine.vvp")
    drawn = function.levels_text("engine.vvp", drawn_array=True)
    assert ".subckt pitram_array" not in drawn
    assert ".subckt pitram_core" in drawn


def test_shim_reversal_fails():
    log = "Error: time reversal (4.15566e-07->4.155627997e-07) in Icarus Shim VPI!\nerrors = 0\n"
    assert function.ngspice_failed(log)


def test_large_shim_reversal_fails():
    log = "Error: time reversal (4.15566e-07->4.14e-07) in Icarus Shim VPI!\n"
    assert function.ngspice_failed(log)


def test_other_errors_fail():
    log = "Error: no such function as max,\n"
    assert function.ngspice_failed(log)


def test_clean_log_passes():
    log = "cal_cycles = 78\nerrors = 0\n"
    assert not function.ngspice_failed(log)


# WEAK CELL'S NODES
def test_weak_nodes_follow_the_array():
    template = function.DECK.read_text()
    drawn = function.deck_text(template, "h.spice", "n.spice", "", "x17", -0.4, drawn_array=True)
    schematic = function.deck_text(template, "h.spice", "n.spice", "", "xr6c4.xpdr", -0.4, drawn_array=False)
    assert "find v(xdut.xcore.xarray.xr6c4_qb) at=" in drawn
    assert "find v(xdut.xcore.xarray.xr6c4.qb) at=" in schematic
    assert "find v(xdut.xcore.xarray.xr6c4.q) at=" in schematic


def test_stimulus_initial_state_is_left_alone():
    template = function.DECK.read_text()
    schematic = function.deck_text(template, "h.spice", "n.spice", "", "xr6c4.xpdr", -0.4, drawn_array=False)
    assert "v(xdut.xcore.xarray.xr0c0_q)=" in schematic
    assert "v(xdut.xcore.xarray.xr6c4.q)=" not in schematic


def test_deck_without_weak_nodes_fails():
    template = "title\nalter @n.xdut.xcore.xarray.xr6c4.xpdr.nsg13_lv_nmos[delvto] = 0\n.end\n"
    with pytest.raises(function.FunctionError):
        function.deck_text(template, "h.spice", "n.spice", "", "x17", -0.4)


def test_weak_cell_holds_zero_in_both_words():
    import make_stimulus
    row, column = make_stimulus.WEAK_ROW, make_stimulus.WEAK_COLUMN
    assert not make_stimulus.checkerboard_inverse(row) >> column & 1
    assert not make_stimulus.word(row) >> column & 1


# RESULTS OF A RUN
LOG = """cal_cycles = 7.8000000000e+01
rail0_v             =  0.000000e+00
rail1_v             =  1.200000e+00
rail2_v             =  0.000000e+00
rail3_v             =  0.000000e+00
vvdd0_v             =  1.000000e+00
vvdd1_v             =  1.200000e+00
vvdd2_v             =  1.000000e+00
vvdd3_v             =  1.000000e+00
vvdd0_low           =  9.800000e-01 at=  1.0e-06
vvdd1_low           =  1.180000e+00 at=  1.0e-06
vvdd2_low           =  9.700000e-01 at=  1.0e-06
vvdd3_low           =  9.900000e-01 at=  1.0e-06
read_errors = 2.0000000000e+00
errors = 0.0000000000e+00
weak_bit = 0.0000000000e+00
"""


def preset_read(path, settle_ns=2.0):
    """Reads of words 6 and 7, which hold the last calibration pattern (0xAAAA and 0x5555), so Q moves both
    ways."""
    import test_access
    bench = test_access.Bench()
    for index, address, value in ((1, 6, 0xAAAA), (2, 7, 0x5555)):
        bench.access(index, address, False)
        for bit in range(16):
            if index == 1 and not value >> bit & 1:
                continue
            bench.q(bit, test_access.edge_time(index) + settle_ns * 1e-9, value >> bit & 1)
    return bench.write(path)


def figures_of(lines):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in lines)}


def test_results_of_a_run(tmp_path):
    found = figures_of(function.results(LOG, preset_read(tmp_path / "access.txt"), 1.2, 0.2))
    assert found["cal_cycles"] == 78
    assert found["rail_errors"] == 0
    assert found["read_errors"] == 2
    assert found["errors"] == 0
    assert found["weak_bit_errors"] == 0
    assert found["t_access_ns"] == pytest.approx(2.0, abs=0.01)
    assert found["bit_errors"] == 0
    assert found["vvdd2_low_mv"] == pytest.approx(970.0)


def test_flipped_weak_cell_counts(tmp_path):
    log = LOG.replace("weak_bit = 0.0", "weak_bit = 1.0")
    found = figures_of(function.results(log, preset_read(tmp_path / "access.txt"), 1.2, 0.2))
    assert found["weak_bit_errors"] == 1


def test_missing_weak_bit_fails(tmp_path):
    log = LOG.replace("weak_bit = 0.0000000000e+00\n", "")
    with pytest.raises(function.FunctionError):
        function.results(log, preset_read(tmp_path / "access.txt"), 1.2, 0.2)


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(function.access.InputError):
        function.results(LOG, tmp_path / "access.txt", 1.2, 0.2)


# RUN COST
RUSAGE = """Transient iterations = 20355
Transient timepoints = 3871
Accepted timepoints = 3871
Rejected timepoints = 1397
Total analysis time (seconds) = 784
"""


def test_cost_per_simulated_ns():
    found = figures_of(function.cost(RUSAGE, 4000.0, 3855.0, 1285.0))
    assert found["cpu_s_per_ns"] == pytest.approx(3.0)
    assert found["run_wall_s"] == 4000
    assert found["iterations"] == 20355
    assert found["rejected_timepoints"] == 1397
    assert found["timepoints"] == 3871


def test_cost_without_rusage_fails():
    with pytest.raises(function.FunctionError):
        function.cost(RUSAGE.replace("Rejected timepoints = 1397\n", ""), 10.0, 10.0, 1285.0)


def test_header_at_replaces_the_one_temperature():
    text = ".lib x mos_ff\n.temp 125\n.param vdd=1.32\n"
    assert function.header_at(text, -40) == ".lib x mos_ff\n.temp -40\n.param vdd=1.32\n"


def test_header_at_needs_one_temperature():
    with pytest.raises(function.FunctionError):
        function.header_at(".lib x mos_ff\n", -40)
    with pytest.raises(function.FunctionError):
        function.header_at(".temp 27\n.temp 125\n", -40)


def test_shift_between_takes_the_middle():
    assert function.shift_between(-0.434, -0.296) == pytest.approx(-0.365)


def test_shift_between_refuses_a_deeper_flip_there():
    with pytest.raises(function.FunctionError):
        function.shift_between(-0.296, -0.434)


def test_flip_edge_finds_the_least_flipping_shift():
    edge = function.flip_edge(lambda dvt: (dvt < -0.3, False), -1)
    assert -0.3 - 0.8 / 2 ** 10 <= edge < -0.3


def test_flip_edge_needs_a_bracket():
    with pytest.raises(function.FunctionError):
        function.flip_edge(lambda dvt: (False, False), -1)
