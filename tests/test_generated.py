import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_array_matches_its_generator(tmp_path):
    out = tmp_path / "pitram_array.sp"
    subprocess.run([sys.executable, "cells/make_array.py", "--out", str(out)], cwd=ROOT, check=True)
    assert out.read_text() == (ROOT / "cells" / "pitram_array.sp").read_text()


def test_array_has_every_cell_once():
    text = (ROOT / "cells" / "pitram_array.sp").read_text()
    instances = [line.split()[0] for line in text.splitlines() if line.endswith("pitram_bitcell")]
    assert len(instances) == 256
    assert len(set(instances)) == 256
    assert "m=" not in text


def test_stimulus_matches_its_generator(tmp_path):
    copy = tmp_path / "benches"
    copy.mkdir()
    (copy / "make_stimulus.py").write_text((ROOT / "benches" / "make_stimulus.py").read_text())
    subprocess.run([sys.executable, str(copy / "make_stimulus.py")], cwd=tmp_path, check=True)
    made = sorted(path.name for path in copy.glob("*_stimulus.inc"))
    assert made == sorted(path.name for path in (ROOT / "benches").glob("*_stimulus.inc"))
    for name in made:
        assert (copy / name).read_text() == (ROOT / "benches" / name).read_text(), name
