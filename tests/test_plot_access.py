import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("plot_access", ROOT / "doc" / "plot_access.py")
plot_access = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_access)

HEADER = "row,where,value,unit,netlist\n"


def test_points_sorted_by_temperature(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "read_access,ss temp=125.0,2.924,ns,schematic\n"
                    "sense_margin,ss temp=125.0,940.4,ps,schematic\n"
                    "read_access,ss temp=-40.0,2.8474,ns,schematic\n")
    corner, points = plot_access.access_points(path)
    assert corner == "ss"
    assert points == [(-40.0, 2.8474), (125.0, 2.924)]


@pytest.mark.parametrize("body", ["read_access,ss,2.9,ns,schematic\nread_access,ss,2.8,ns,schematic\n",
                                  "read_access,ss temp=1.0,2.9,ns,schematic\n",
                                  "read_access,ss temp=1.0,2.9,ns,schematic\nread_access,tt temp=2.0,2.8,ns,schematic\n",
                                  "read_access,ss temp=1.0,x,ns,schematic\nread_access,ss temp=2.0,2.8,ns,schematic\n"])
def test_garbled_or_short_input_fails(tmp_path, body):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + body)
    with pytest.raises(ValueError):
        plot_access.access_points(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        plot_access.access_points(tmp_path / "none.csv")
