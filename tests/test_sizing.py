import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))

import sweep  # noqa: E402


# GM/ID FROM A KNOWN DEVICE LAW
def test_gmid_of_subthreshold_exponential():
    slope_factor, thermal = 1.5, 0.02585
    vgs = np.linspace(0.1, 0.3, 201)
    current = 1e-9 * np.exp(vgs / (slope_factor * thermal))
    lam = 0.2
    figures = sweep.gmid_figures(vgs, current * (1 - lam * 0.025), current, current * (1 + lam * 0.025),
                                 width_um=2.0, delta_v=0.025)
    expected = 1 / (slope_factor * thermal)
    assert figures["gm_id_per_v"][100] == pytest.approx(expected, rel=0.01)
    assert figures["gm_gds"][100] == pytest.approx(expected / lam, rel=0.01)
    assert figures["id_per_w_ua_um"][0] == pytest.approx(1e-9 * np.exp(0.1 / (slope_factor * thermal)) / 2 * 1e6)


def test_gmid_rejects_falling_gate_sweep():
    vgs = np.linspace(0.3, 0.1, 5)
    current = np.ones(5)
    with pytest.raises(ValueError):
        sweep.gmid_figures(vgs, current, current, current, 1.0, 0.025)


# DELAYS FROM KNOWN EDGES
def test_delays_of_inverter_with_unequal_edges():
    time = np.arange(0, 5e-9, 1e-12)
    vdd = 1.2
    wave_in = np.interp(time, [0, 1e-9, 1.05e-9, 3e-9, 3.05e-9, 5e-9], [0, 0, vdd, vdd, 0, 0])
    # output falls 30 ps and rises 70 ps after the input crosses half supply
    wave_out = np.interp(time, [0, 1.045e-9, 1.065e-9, 3.085e-9, 3.105e-9, 5e-9], [vdd, vdd, 0, 0, vdd, vdd])
    delays = sweep.propagation_delays(time, wave_in, wave_out, vdd, inverting=True)
    assert delays["tphl"] == pytest.approx(30e-12, abs=1e-12)
    assert delays["tplh"] == pytest.approx(70e-12, abs=1e-12)


def test_delays_of_buffer_keep_edge_order():
    time = np.arange(0, 5e-9, 1e-12)
    vdd = 1.0
    wave_in = np.interp(time, [0, 1e-9, 1.05e-9, 3e-9, 3.05e-9, 5e-9], [0, 0, vdd, vdd, 0, 0])
    wave_out = np.interp(time, [0, 1.105e-9, 1.125e-9, 3.045e-9, 3.065e-9, 5e-9], [0, 0, vdd, vdd, 0, 0])
    delays = sweep.propagation_delays(time, wave_in, wave_out, vdd, inverting=False)
    assert delays["tplh"] == pytest.approx(90e-12, abs=1e-12)
    assert delays["tphl"] == pytest.approx(30e-12, abs=1e-12)


def test_delays_fail_when_output_never_moves():
    time = np.arange(0, 5e-9, 1e-12)
    wave_in = np.interp(time, [0, 1e-9, 1.05e-9, 5e-9], [0, 0, 1.2, 1.2])
    with pytest.raises(ValueError):
        sweep.propagation_delays(time, wave_in, np.full_like(time, 1.2), 1.2, inverting=True)


# BAD INPUTS
def test_garbled_wrdata_fails():
    with pytest.raises(ValueError):
        sweep.read_wrdata(ROOT / "tests" / "cases" / "wrdata_garbled.txt", 2)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(OSError):
        sweep.read_wrdata(tmp_path / "absent", 1)


def test_missing_corner_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(ValueError):
        sweep.read_corners(limits, ("tt", "ss"))


def test_command_fails_without_output_folder(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "sizing" / "sweep.py"),
                             "--out", str(tmp_path / "absent" / "deeper"), "--work", str(tmp_path)],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode != 0
    assert not (tmp_path / "absent").exists()
