import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import over_reject  # noqa: E402


def step(threshold):
    """A cell that fails once the shift is lowered past the threshold."""
    return lambda dvt: dvt <= threshold


def trials_of(threshold, near, far, halvings, sampled=-0.0105):
    """Trials as the reduced deck's control block reports them, from a fake evaluator."""
    trials = []

    def fails(dvt):
        failed = dvt <= threshold
        trials.append(over_reject.Trial(len(trials), dvt, sampled + dvt, not failed, True))
        return failed

    try:
        over_reject.search(fails, near, far, halvings)
    except over_reject.OverRejectError:
        pass
    return trials


# SEARCH

def test_bracket_within_resolution():
    calls = []

    def fails(dvt):
        calls.append(dvt)
        return step(-0.2873)(dvt)

    edge = over_reject.search(fails, -0.081, -0.481, 8)
    assert edge.good > -0.2873 >= edge.bad
    assert edge.good - edge.bad == pytest.approx(0.4 / 2**8)
    assert edge.limit == pytest.approx(-0.2873, abs=0.4 / 2**9)
    assert calls[:2] == [-0.081, -0.481]
    assert len(calls) == 2 + 8


def test_limit_above_zero_is_found():
    edge = over_reject.search(step(0.012), 0.1, -0.3, 8)
    assert edge.good > 0.012 >= edge.bad


def test_failing_at_the_near_end_is_an_error():
    with pytest.raises(over_reject.OverRejectError, match="fails at the near end"):
        over_reject.search(step(-0.05), -0.1, -0.5, 4)


def test_passing_at_the_far_end_is_an_error():
    with pytest.raises(over_reject.OverRejectError, match="passes at the far end"):
        over_reject.search(step(-0.6), -0.1, -0.5, 4)


# REPLAY OF THE CONTROL BLOCK

def test_replay_gives_the_search_bracket():
    trials = trials_of(-0.2873, -0.081, -0.481, 8)
    edge = over_reject.replay(trials, -0.081, -0.481, 8, sampled=-0.0105)
    assert edge == over_reject.search(step(-0.2873), -0.081, -0.481, 8)


def test_replay_takes_six_digit_shifts():
    trials = trials_of(-0.2873, -0.081, -0.481, 8)
    rounded = [over_reject.Trial(t.index, float(f"{t.shift:.6g}"), float(f"{t.applied:.6g}"), t.passed, t.settled)
               for t in trials]
    edge = over_reject.replay(rounded, -0.081, -0.481, 8, sampled=-0.0105)
    assert edge.good > -0.2873 >= edge.bad


def test_replay_of_a_near_end_failure_names_it():
    trials = trials_of(-0.05, -0.1, -0.5, 4)
    assert len(trials) == 1
    with pytest.raises(over_reject.OverRejectError, match="fails at the near end"):
        over_reject.replay(trials, -0.1, -0.5, 4)


def test_replay_of_a_far_end_pass_names_it():
    trials = trials_of(-0.6, -0.1, -0.5, 4)
    with pytest.raises(over_reject.OverRejectError, match="passes at the far end"):
        over_reject.replay(trials, -0.1, -0.5, 4)


def test_replay_rejects_a_wrong_shift():
    trials = trials_of(-0.3, -0.1, -0.5, 4)
    trials[3] = over_reject.Trial(3, trials[3].shift - 0.01, trials[3].applied - 0.01, True, True)
    with pytest.raises(over_reject.OverRejectError, match="trial 3 ran at"):
        over_reject.replay(trials, -0.1, -0.5, 4)


def test_replay_rejects_an_alter_that_replaced_the_sample():
    trials = trials_of(-0.3, -0.1, -0.5, 4, sampled=0.0)
    with pytest.raises(over_reject.OverRejectError, match="set delvto"):
        over_reject.replay(trials, -0.1, -0.5, 4, sampled=-0.0105)


def test_replay_rejects_a_short_log():
    trials = trials_of(-0.3, -0.1, -0.5, 4)
    with pytest.raises(over_reject.OverRejectError, match="log stops"):
        over_reject.replay(trials[:-1], -0.1, -0.5, 4)


def test_replay_rejects_extra_trials():
    trials = trials_of(-0.3, -0.1, -0.5, 4)
    with pytest.raises(over_reject.OverRejectError, match="after the last halving"):
        over_reject.replay(trials, -0.1, -0.5, 3)


def test_unsettled_q_is_an_error():
    trials = trials_of(-0.3, -0.1, -0.5, 4)
    trials[2] = over_reject.Trial(2, trials[2].shift, trials[2].applied, False, False)
    with pytest.raises(over_reject.OverRejectError, match="Q has not settled"):
        over_reject.replay(trials, -0.1, -0.5, 4)


# STATISTICS

def test_statistics_of_known_limits():
    figures = over_reject.statistics([-0.30, -0.28, -0.26])
    assert figures["limit_mean_mv"] == pytest.approx(-280)
    assert figures["limit_sigma_mv"] == pytest.approx(20)
    assert figures["limit_min_mv"] == pytest.approx(-300)
    assert figures["limit_max_mv"] == pytest.approx(-260)
    assert figures["samples"] == 3
    # mean over sigma is -14 at the point estimate
    assert figures["p_false_reject_point"] == pytest.approx(7.7935e-45, rel=1e-3)
    # two degrees of freedom: the interval's upper end is 20 * sqrt(2 / 0.05064) = 125.7 mV
    assert figures["limit_sigma_high_mv"] == pytest.approx(125.69, rel=1e-3)
    assert figures["p_false_reject"] == pytest.approx(over_reject.normal_cdf(-280 / 125.69), rel=1e-3)


@pytest.mark.parametrize("probability, freedom, expected", [
    (0.025, 39, 23.654), (0.975, 39, 58.120), (0.025, 79, 56.309), (0.975, 79, 105.473),
    (0.025, 2, 0.05064), (0.975, 2, 7.3778), (0.5, 1, 0.45494)])
def test_chi2_quantiles_from_tables(probability, freedom, expected):
    assert over_reject.chi2_quantile(probability, freedom) == pytest.approx(expected, rel=2e-4)


def test_sigma_interval_brackets_the_estimate():
    low, high = over_reject.sigma_interval(0.0295, 40)
    assert low < 0.0295 < high
    assert high == pytest.approx(0.0295 * math.sqrt(39 / 23.654), rel=1e-4)
    assert low == pytest.approx(0.0295 * math.sqrt(39 / 58.120), rel=1e-4)
    wider = over_reject.sigma_interval(0.0295, 10)
    assert wider[0] < low and wider[1] > high


def test_probability_at_one_sigma():
    figures = over_reject.statistics([-0.01, -0.03])
    assert figures["limit_sigma_mv"] == pytest.approx(math.sqrt(2) * 10)
    p = figures["p_false_reject"]
    assert p == pytest.approx(over_reject.normal_cdf(-20 / figures["limit_sigma_high_mv"]))
    assert p > figures["p_false_reject_point"]
    assert over_reject.normal_cdf(-1.0) == pytest.approx(0.158655, rel=1e-5)
    assert figures["vddl_fraction"] == pytest.approx((1 - p) ** 64)


def test_half_the_cells_failing():
    figures = over_reject.statistics([-0.01, 0.01])
    assert figures["p_false_reject"] == pytest.approx(0.5)
    assert figures["vddl_fraction"] == pytest.approx(0.5**64)


@pytest.mark.parametrize("limits", [[-0.3], [-0.3, -0.3, -0.3]])
def test_statistics_need_a_spread(limits):
    with pytest.raises(over_reject.OverRejectError):
        over_reject.statistics(limits)


# NGSPICE OUTPUT

SEED_LOG = """\
Circuit: margin-read limit of one sampled cell by bisection
sampled_delvto = -0.0105521
trial 0 0 -0.0105521 1 1
trial 1 -0.6 -0.610552 0 1
trial 2 -0.3 -0.310552 0 1
trial 3 -0.15 -0.160552 1 1
bracket = -0.15 -0.3
"""


def test_seed_log_read_back():
    trials = over_reject.read_trials(SEED_LOG)
    assert [trial.shift for trial in trials] == [0, -0.6, -0.3, -0.15]
    assert [trial.passed for trial in trials] == [True, False, False, True]
    sampled = over_reject.read_values(SEED_LOG, ["sampled_delvto"])["sampled_delvto"]
    edge = over_reject.replay(trials, 0.0, -0.6, 2, sampled)
    assert (edge.good, edge.bad) == (-0.15, -0.3)


@pytest.mark.parametrize("line", [
    "trial 2 -0.3 -0.310552 0",
    "trial 2 -0.3 -0.310552 0.5 1",
    "trial 2 -0.3 vexprint7 0 1",
    "trial 7 -0.3 -0.310552 0 1",
])
def test_garbled_trial_line_fails(line):
    log = SEED_LOG.replace("trial 2 -0.3 -0.310552 0 1", line)
    with pytest.raises(over_reject.OverRejectError, match="trial line|not a number"):
        over_reject.read_trials(log)


def test_missing_trial_fails_the_replay():
    log = SEED_LOG.replace("trial 3 -0.15 -0.160552 1 1\n", "")
    with pytest.raises(over_reject.OverRejectError, match="log stops"):
        over_reject.replay(over_reject.read_trials(log), 0.0, -0.6, 2)


FULL_LOG = """\
t_sae               =  6.375964e-09
edge_in_rise        =  4.076721e-09
edge_in_fall        =  7.539015e-09
edge_pre_rise       =  5.818134e-09
edge_pre_fall       =  7.486548e-09
edge_sae_rise       =  6.375964e-09
edge_sae_fall       =  7.783772e-09
wl_low_v            =  1.199267e+00 at=  5.934023e-09
margin_pass = 1.0000000000e+00
"""


def test_full_log_read_back():
    names = [f"edge_{name}" for name in over_reject.EDGES]
    values = over_reject.read_values(FULL_LOG, names + ["margin_pass", "wl_low_v"])
    assert values["edge_pre_rise"] == pytest.approx(5.818134e-9)
    assert values["wl_low_v"] == pytest.approx(1.199267)
    assert values["margin_pass"] == 1
    over_reject.check_edges({name: values[f"edge_{name}"] for name in over_reject.EDGES})


def test_missing_value_fails():
    log = FULL_LOG.replace("edge_sae_fall       =  7.783772e-09\n", "")
    with pytest.raises(over_reject.OverRejectError, match="no edge_sae_fall"):
        over_reject.read_values(log, ["edge_sae_fall"])


@pytest.mark.parametrize("value", ["", "vexprint6", "nan"])
def test_garbled_value_fails(value):
    log = FULL_LOG.replace("=  5.818134e-09", f"= {value}")
    with pytest.raises(over_reject.OverRejectError, match="edge_pre_rise"):
        over_reject.read_values(log, ["edge_pre_rise"])


def test_edges_out_of_order_fail():
    edges = dict.fromkeys(over_reject.EDGES, 1e-9)
    edges.update(pre_rise=5e-9, pre_fall=7e-9, sae_rise=4e-9, sae_fall=8e-9, in_fall=7.5e-9)
    with pytest.raises(over_reject.OverRejectError, match="pre_rise"):
        over_reject.check_edges(edges)


# DECKS

def test_limit_deck_takes_signoff_files_and_parameters_last():
    template = "title\n.include cells/pitram_sa.sp\n.param near = 0\nXSA a b pitram_sa\n.end\n"
    lines = over_reject.limit_deck(template, "/h/header.spice", "/h/cells.spice",
                                   {"near": -0.081, "halvings": 8, "t_pre_rise": 5.818134e-9}).splitlines()
    assert lines[:3] == ["title", ".include /h/header.spice", ".include /h/cells.spice"]
    assert "cells/pitram_sa.sp" not in "\n".join(lines)
    assert lines[-4:] == [".param near = -0.081", ".param halvings = 8", ".param t_pre_rise = 5.818134e-09", ".end"]


def test_limit_deck_adds_the_shift_to_the_sample():
    text = over_reject.LIMIT_DECK.read_text()
    assert "let sampled = @n.xcell0.xpdr.nsg13_lv_nmos[delvto]" in text
    assert "let target = sampled + shift" in text
    assert "alter @n.xcell0.xpdr.nsg13_lv_nmos[delvto] = $&target" in text
    for name in over_reject.EDGES:
        assert f".param t_{name} = " in text


def test_full_deck_measures_the_edges():
    text = over_reject.full_deck(over_reject.FULL_DECK.read_text(), "/h/header.spice", "/h/cells.spice", 0.0,
                                 edges=True)
    assert "meas tran edge_in_rise when v(dec0)=$&half rise=1 from=$&t_edge" in text
    assert "meas tran edge_sae_fall when v(saeg)=$&half fall=1 from=$&t_edge" in text
    assert text.index("edge_pre_fall") < text.index(".endc")
    assert text.endswith(".save v(dec0)\n.end\n")


# TABLE

import over_reject_table  # noqa: E402


def write_result(folder, corner, **changes):
    values = {"corner": corner, "vdd": "1.2", "temp": "27", "limit_mean_mv": "-250", "limit_sigma_mv": "20",
              "limit_sigma_low_mv": "16", "limit_sigma_high_mv": "26", "nominal_limit_mv": "-251",
              "p_false_reject": "1e-30", "vddl_fraction": "1", "samples": "40"}
    values.update(changes)
    path = folder / corner / "spec" / "over_reject" / corner / "over_reject.txt"
    path.parent.mkdir(parents=True)
    head = "".join(f"{name} = {value}\n" for name, value in values.items() if value is not None)
    path.write_text(head + "\nseed  limit_mv\n")
    return path


def test_table_reads_the_head_only(tmp_path):
    result = over_reject_table.read_result(write_result(tmp_path, "tt"))
    assert result["corner"] == "tt" and result["limit_mean_mv"] == -250 and result["samples"] == 40


def test_table_missing_figure_fails(tmp_path):
    with pytest.raises(over_reject_table.TableError, match="vddl_fraction"):
        over_reject_table.read_result(write_result(tmp_path, "tt", vddl_fraction=None))


def test_table_non_number_fails(tmp_path):
    with pytest.raises(over_reject_table.TableError):
        over_reject_table.read_result(write_result(tmp_path, "tt", limit_sigma_mv="nan"))


def test_table_missing_corner_fails(tmp_path, capsys):
    write_result(tmp_path / "runs", "tt")
    assert over_reject_table.main([str(tmp_path / "runs"), str(tmp_path / "models")]) == 1
    out = capsys.readouterr().out
    assert "0 model fits at tt" in out and "0 over_reject results at ss" in out


class FlatLeak:
    def cell_leak_a(self, rail, temp):
        return rail * 1e-9


def test_standby_weights_the_two_rails():
    low, high, expected = over_reject_table.standby(FlatLeak(), 1.2, 0.75)
    assert math.isclose(low, 256 * 1.0e-3) and math.isclose(high, 256 * 1.2e-3)
    assert math.isclose(expected, 0.75 * low + 0.25 * high)


def test_standby_power_takes_each_rail_at_its_voltage():
    power = over_reject_table.standby_power(1.2, 2.0, 3.0, 0.75)
    assert math.isclose(power, 0.75 * 2.0 * 1.0 + 0.25 * 3.0 * 1.2)
