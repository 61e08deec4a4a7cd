import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import snm  # noqa: E402


def curve(name):
    return snm.read_curve(CASES / name)


def run_main(monkeypatch, capsys, *files):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    code = snm.main(list(files))
    return code, capsys.readouterr().out


# KNOWN SQUARES
# Step inverters switching at t1 (Q forced) and t2 (QB forced) on a 1 V rail
# leave lobes of min(t1, 1 - t2) and min(1 - t1, t2). The steps are 2 mV wide.

def test_small_lobe_lower_right():
    upper, lower = snm.lobe_squares(curve("snm_step_q_400.txt"), curve("snm_step_qb_300.txt"))
    assert upper == pytest.approx(0.400, abs=1.5e-3)
    assert lower == pytest.approx(0.300, abs=1.5e-3)


def test_small_lobe_upper_left():
    upper, lower = snm.lobe_squares(curve("snm_step_q_600.txt"), curve("snm_step_qb_750.txt"))
    assert upper == pytest.approx(0.250, abs=1.5e-3)
    assert lower == pytest.approx(0.400, abs=1.5e-3)


def test_prints_smaller_lobe_in_both_orders(monkeypatch, capsys):
    code, out = run_main(monkeypatch, capsys, "snm_step_q_400.txt", "snm_step_qb_300.txt")
    assert code == 0
    assert float(out.split("=")[1]) == pytest.approx(300, abs=1.5)

    code, out = run_main(monkeypatch, capsys, "snm_step_q_600.txt", "snm_step_qb_750.txt")
    assert code == 0
    assert float(out.split("=")[1]) == pytest.approx(250, abs=1.5)


def test_monostable_cell_scores_zero(monkeypatch, capsys):
    code, out = run_main(monkeypatch, capsys, "snm_step_q_400.txt", "snm_stuck_low.txt")
    assert code == 0
    assert out.strip() == "snm_mv = 0.00"


def test_dense_sweep_matches_sparse():
    # A 1 mV sweep of the same step inverter, as ngspice would write it.
    q = np.arange(0, 1.0005, 1e-3)
    qb = np.interp(q, [0, 0.399, 0.401, 1], [1, 1, 0, 0])
    sparse = snm.snm(curve("snm_step_q_400.txt"), curve("snm_step_qb_300.txt"))
    assert snm.snm((q, qb), curve("snm_step_qb_300.txt")) == pytest.approx(sparse, abs=1e-3)


# BAD INPUT

@pytest.mark.parametrize("files", [
    ("snm_step_q_400.txt", "no_such_file.txt"),
    ("snm_garbled.txt", "snm_step_qb_300.txt"),
    ("snm_step_q_400.txt", "snm_one_column.txt"),
])
def test_bad_input_fails_without_figure(monkeypatch, capsys, files):
    code, out = run_main(monkeypatch, capsys, *files)
    assert code != 0
    assert "snm_mv" not in out


def test_command_exit_code():
    done = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "snm.py"), "snm_garbled.txt", "snm_step_qb_300.txt"],
        env={"SIGNOFF_DIR": str(CASES)}, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
