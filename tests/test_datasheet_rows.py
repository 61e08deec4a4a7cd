import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("datasheet_rows", ROOT / "doc" / "datasheet_rows.py")
datasheet_rows = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_rows)


def rows_table():
    rows = datasheet_rows.load_rows([str(CASES / "rows.limits.toml")])
    values = datasheet_rows.load_values(CASES / "values_rows.csv")
    return {line.split("|")[1].strip(): line for line in datasheet_rows.table(rows, values).splitlines()[2:]}


def test_worst_of_a_min_row_is_the_lowest():
    line = rows_table()["`read_snm`"]
    assert "| 145.6 mV | 94.5 mV | fs vdd=1.08 |" in line


def test_worst_of_a_max_row_is_the_highest():
    line = rows_table()["`read_access`"]
    assert "| 2.92 ns | ss temp=125 |" in line


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_in_both_orders(order):
    entries = [("tt", order[0]), ("ss", order[1])]
    assert datasheet_rows.worst({"name": "a", "min": 0}, entries)[1] == 1.0
    assert datasheet_rows.worst({"name": "a", "max": 3}, entries)[1] == 2.0


def test_source_and_missing_row():
    table = rows_table()
    assert table["`read_access`"].endswith("| extracted array |")
    assert table["`read_snm`"].endswith("| schematic |")
    assert "not measured" in table["`model_read_snm`"] and table["`model_read_snm`"].endswith("| model |")


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nread_snm,tt,abc,mV,schematic\n")
    with pytest.raises(datasheet_rows.RowsError):
        datasheet_rows.load_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet_rows.RowsError):
        datasheet_rows.load_values(tmp_path / "none.csv")


def test_update_needs_markers(tmp_path):
    document = tmp_path / "sheet.md"
    document.write_text("# Sheet\n")
    with pytest.raises(datasheet_rows.RowsError):
        datasheet_rows.update(document, "| a |", "run")
    document.write_text(f"# Sheet\n{datasheet_rows.BEGIN} -->\nold\n{datasheet_rows.END}\n")
    datasheet_rows.update(document, "| a |", "run of x")
    text = document.read_text()
    assert "old" not in text and "| a |" in text and "from run of x" in text


def test_one_run_and_equal_values(tmp_path):
    limits = tmp_path / "rows.limits.toml"
    limits.write_text('[[spec]]\nname = "flow_setup"\nfigure = "flow.setup_slack_ns"\nmin = 0\nunit = "ns"\n'
                      '[[spec]]\nname = "function"\nfigure = "function.errors"\nmax = 0\nunit = "words"\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nflow_setup,tt,2.64,ns,schematic\n"
                      "function,tt,0,words,schematic\nfunction,ss,0,words,schematic\n")
    rows = datasheet_rows.load_rows([str(limits)])
    lines = datasheet_rows.table(rows, datasheet_rows.load_values(values)).splitlines()[2:]
    assert "|  | 2.64 ns | one run | routed engine |" in lines[0]
    assert "| 0 words | 0 words | all 2 runs |" in lines[1]
