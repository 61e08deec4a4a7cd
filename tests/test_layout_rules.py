import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import rules  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def write(path, boxes, name="pitram_array"):
    cell = gdstk.Cell(name)
    for (layer, datatype), (x0, y0, x1, y1) in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(path)
    return path


def tie(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03))]


def run(path, capsys):
    code = rules.main([str(path)])
    return code, capsys.readouterr().out


def figure(text, name):
    for line in text.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed")


# LU.b

def test_tie_distance_is_the_far_corner(tmp_path, capsys):
    path = write(tmp_path / "a.gds", tie(0, 0, 1, 1) + [(ACTIV, (10, 0, 11, 1))])
    code, out = run(path, capsys)
    assert code == 0
    assert figure(out, "lu_b_um") == pytest.approx(10.0, abs=0.01)


def test_nearer_tie_counts_in_either_order(tmp_path, capsys):
    near, far = tie(0, 0, 1, 1), tie(30, 0, 31, 1)
    for order in (near + far, far + near):
        path = write(tmp_path / "b.gds", order + [(ACTIV, (6, 0, 7, 1))])
        assert figure(run(path, capsys)[1], "lu_b_um") == pytest.approx(6.0, abs=0.01)


def test_n_plus_beyond_reach_fails(tmp_path, capsys):
    path = write(tmp_path / "c.gds", tie(0, 0, 1, 1) + [(ACTIV, (24, 0, 25, 1))])
    code, out = run(path, capsys)
    assert code == 1
    assert figure(out, "lu_b_um") == pytest.approx(24.0, abs=0.01)
    assert "LU.b: N+ area" in out


def test_far_end_of_a_long_strip_fails(tmp_path, capsys):
    # The strip starts within reach; only its far end is beyond it.
    path = write(tmp_path / "d.gds", tie(0, 0, 1, 1) + [(ACTIV, (2, 0, 25, 0.3))])
    code, out = run(path, capsys)
    assert code == 1
    assert figure(out, "lu_b_um") == pytest.approx(24.0, abs=0.01)


def test_n_plus_in_a_well_needs_no_tie(tmp_path, capsys):
    path = write(tmp_path / "e.gds", tie(0, 0, 1, 1) + [(NWELL, (40, -1, 45, 2)), (ACTIV, (41, 0, 42, 1))])
    assert run(path, capsys)[0] == 0


def test_no_tie_at_all_fails(tmp_path, capsys):
    path = write(tmp_path / "f.gds", [(ACTIV, (0, 0, 1, 1))])
    assert run(path, capsys)[0] == 1


# WIDE METAL

def test_wide_metal1_neighbour_too_close_fails(tmp_path, capsys):
    path = write(tmp_path / "g.gds", tie(-30, 0, -29, 1) + [(METAL1, (0, 0, 5, 0.5)), (METAL1, (1, 0.70, 3, 0.86))])
    code, out = run(path, capsys)
    assert code == 1
    assert figure(out, "metal1_wide_space_um") == pytest.approx(0.20, abs=1e-6)
    assert "Metal1 wide-metal space: 0.200 um" in out


def test_wide_metal1_neighbour_far_enough_passes(tmp_path, capsys):
    path = write(tmp_path / "h.gds", tie(-30, 0, -29, 1) + [(METAL1, (0, 0, 5, 0.5)), (METAL1, (1, 0.75, 3, 0.91))])
    code, out = run(path, capsys)
    assert code == 0
    assert figure(out, "metal1_wide_space_um") == pytest.approx(0.25, abs=1e-6)


def test_short_run_and_narrow_line_are_exempt(tmp_path, capsys):
    short = [(METAL1, (0, 0, 5, 0.5)), (METAL1, (1, 0.70, 1.8, 0.86))]
    narrow = [(METAL1, (0, 3, 5, 3.3)), (METAL1, (1, 3.5, 3, 3.66))]
    code, out = run(write(tmp_path / "i.gds", tie(-30, 0, -29, 1) + short + narrow), capsys)
    assert code == 0
    assert "metal1_wide_space_um: no line" in out


def test_closest_neighbour_wins_in_either_order(tmp_path, capsys):
    wide = (METAL2, (0, 0, 5, 1))
    below, above = (METAL2, (0, -0.45, 5, -0.25)), (METAL2, (0, 1.30, 5, 1.50))
    for boxes in ([wide, below, above], [above, below, wide]):
        out = run(write(tmp_path / "j.gds", tie(-30, 0, -29, 1) + boxes), capsys)[1]
        assert figure(out, "metal2_wide_space_um") == pytest.approx(0.25, abs=1e-6)
    side = [(METAL2, (-0.40, 0, -0.20, 5)), (METAL2, (0, 0, 1, 5)), (METAL2, (1.30, 0, 1.50, 5))]
    out = run(write(tmp_path / "k.gds", tie(-30, 0, -29, 1) + side), capsys)[1]
    assert figure(out, "metal2_wide_space_um") == pytest.approx(0.20, abs=1e-6)
    out = run(write(tmp_path / "l.gds", tie(-30, 0, -29, 1) + side[::-1]), capsys)[1]
    assert figure(out, "metal2_wide_space_um") == pytest.approx(0.20, abs=1e-6)


def test_metal2_needs_more_than_metal1(tmp_path, capsys):
    boxes = [(METAL2, (0, 0, 5, 0.5)), (METAL2, (1, 0.72, 3, 0.92))]
    code, out = run(write(tmp_path / "m.gds", tie(-30, 0, -29, 1) + boxes), capsys)
    assert code == 1
    assert "Metal2 wide-metal space: 0.220 um" in out


def test_very_wide_metal3_needs_0_6(tmp_path, capsys):
    plate = (METAL3, (0, 0, 12, 12))
    code, out = run(write(tmp_path / "n.gds", tie(-30, 0, -29, 1) + [plate, (METAL3, (0, 12.5, 12, 12.7))]), capsys)
    assert code == 1
    assert figure(out, "metal3_wide10_space_um") == pytest.approx(0.5, abs=1e-6)
    code, out = run(write(tmp_path / "o.gds", tie(-30, 0, -29, 1) + [plate, (METAL3, (0, 12.6, 12, 12.8))]), capsys)
    assert code == 0


def test_topmetal2_needs_5(tmp_path, capsys):
    boxes = [(TOPMETAL2, (0, 0, 60, 6)), (TOPMETAL2, (0, 10, 60, 12))]
    code, out = run(write(tmp_path / "p.gds", tie(-30, 0, -29, 1) + boxes), capsys)
    assert code == 1
    assert figure(out, "topmetal2_wide_space_um") == pytest.approx(4.0, abs=1e-6)


def test_notch_of_one_shape_counts(tmp_path, capsys):
    # A U in Metal1: the two arms are 0.20 apart over 2 um and both are 0.5 wide.
    boxes = [(METAL1, (0, 0, 1.2, 0.5)), (METAL1, (0, 0, 0.5, 2.5)), (METAL1, (0.7, 0, 1.2, 2.5))]
    code, out = run(write(tmp_path / "q.gds", tie(-30, 0, -29, 1) + boxes), capsys)
    assert code == 1
    assert figure(out, "metal1_wide_space_um") == pytest.approx(0.20, abs=1e-6)


# INPUTS

def test_missing_file_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "none.gds")]) == 2


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("not a stream file\n")
    assert rules.main([str(path)]) == 2


def test_missing_cell_fails(tmp_path, capsys):
    path = write(tmp_path / "r.gds", tie(0, 0, 1, 1), name="other")
    assert rules.main([str(path)]) == 2


def test_slanted_metal_fails(tmp_path, capsys):
    cell = gdstk.Cell("pitram_array")
    cell.add(gdstk.Polygon([(0, 0), (5, 0), (5, 1), (1, 1)], layer=8), gdstk.rectangle((0, 2), (5, 3), layer=8))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(tmp_path / "s.gds")
    assert rules.main([str(tmp_path / "s.gds")]) == 2
