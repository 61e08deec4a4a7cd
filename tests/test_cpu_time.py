import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import cpu_time  # noqa: E402

BUSY = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.4:\n    pass\n"


def stimulus(tmp_path, text):
    path = tmp_path / "stimulus.inc"
    path.write_text(text)
    return str(path)


def test_length_from_t_stop(tmp_path):
    assert cpu_time.simulated_ns(stimulus(tmp_path, ".csparam checks = 16\n.csparam t_stop = 1.125e-06\n")) \
        == pytest.approx(1125)


def test_missing_and_garbled_stimulus_fail(tmp_path):
    with pytest.raises(cpu_time.CpuTimeError):
        cpu_time.simulated_ns(str(tmp_path / "none.inc"))
    with pytest.raises(cpu_time.CpuTimeError):
        cpu_time.simulated_ns(stimulus(tmp_path, ".csparam t_first_check = 9.74e-07\n"))


def test_busy_child_is_timed(tmp_path, capsys):
    path = stimulus(tmp_path, ".csparam t_stop = 2e-07\n")
    assert cpu_time.main(["--stimulus", path, "--name", "busy", "--", sys.executable, "-c", BUSY]) == 0
    line = capsys.readouterr().out.strip()
    seconds = float(line.split()[1])
    assert 0.35 < seconds < 1.5
    assert line.endswith(f"{seconds / 200:.2f} s per simulated ns")


def test_failed_command_fails(tmp_path):
    path = stimulus(tmp_path, ".csparam t_stop = 2e-07\n")
    assert cpu_time.main(["--stimulus", path, "--", sys.executable, "-c", "raise SystemExit(3)"]) == 1
