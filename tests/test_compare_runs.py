import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import compare_runs  # noqa: E402

VDD = 1.2


def run_folder(folder, vvdd=1.0, access=2.0, cycles=73, rail1=0.0):
    folder.mkdir()
    lines = [f"cal_cycles = {cycles}", "errors = 0"]
    for partition in range(4):
        lines.append(f"rail{partition}_v = {rail1 if partition == 1 else 0.0}")
        lines.append(f"vvdd{partition}_v = {vvdd}")
        lines.append(f"vvdd{partition}_low           =  {vvdd - 0.01:e} at=  9.957308e-07")
    (folder / "function.log").write_text("Circuit: whole macro\n" + "\n".join(lines) + "\n")
    (folder / "command.log").write_text(f"t_access_ns = {access}\nbit_errors = 0\n")
    return folder


def misses(tmp_path, chosen, tight):
    rows = compare_runs.compare(compare_runs.figures(chosen), compare_runs.figures(tight), VDD)
    return [row[0] for row in rows if not row[4]]


def test_equal_runs_agree(tmp_path):
    assert misses(tmp_path, run_folder(tmp_path / "a"), run_folder(tmp_path / "b")) == []


def test_access_three_percent_off_misses_either_way(tmp_path):
    slow = run_folder(tmp_path / "slow", access=2.06)
    fast = run_folder(tmp_path / "fast", access=2.0)
    assert misses(tmp_path, slow, fast) == ["t_access_ns"]
    assert misses(tmp_path, fast, slow) == ["t_access_ns"]


def test_one_percent_vvdd_passes(tmp_path):
    assert misses(tmp_path, run_folder(tmp_path / "a", vvdd=1.01), run_folder(tmp_path / "b")) == []


def test_other_cycle_count_and_rail_miss(tmp_path):
    chosen = run_folder(tmp_path / "a", cycles=74, rail1=1.2)
    assert misses(tmp_path, chosen, run_folder(tmp_path / "b")) == ["cal_cycles", "rail1_v"]


def test_missing_command_log_fails(tmp_path):
    folder = run_folder(tmp_path / "a")
    (folder / "command.log").unlink()
    with pytest.raises(compare_runs.CompareError):
        compare_runs.figures(folder)


def test_garbled_log_fails(tmp_path):
    folder = run_folder(tmp_path / "a")
    (folder / "function.log").write_text("cal_cycles = seventy\n")
    with pytest.raises(compare_runs.CompareError):
        compare_runs.figures(folder)


def test_main_exit_code(tmp_path, capsys):
    good = [str(run_folder(tmp_path / "a")), str(run_folder(tmp_path / "b")), "--vdd", str(VDD)]
    assert compare_runs.main(good) == 0
    bad = [str(run_folder(tmp_path / "c", vvdd=0.9)), str(tmp_path / "b"), "--vdd", str(VDD)]
    assert compare_runs.main(bad) == 1
    assert "options_misses = 8" in capsys.readouterr().out
