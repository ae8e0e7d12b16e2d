from pathlib import Path

import pytest

from crossings.table import TableError, limit, read_values, rows_of, table

CASES = Path(__file__).parent / "cases"


def test_values_land_in_their_crossing_column():
    values, netlists = read_values(CASES / "crossing_values.csv")
    assert values["reference_start"] == {"slow": [61.2, 120.5], "ff_hot_low": [9.8]}
    assert values["bracket_code0"] == {"ss_lowrc_cold": [19.25]}
    assert set(netlists.values()) == {"schematic"}
    text = table(values, rows_of())
    block = text.split("``reference_start``")[1].split("   * -")[0].splitlines()
    assert block[1:] == ["     - at most 300", "     - us", "     - 61.2 and 120.5", "     - 9.8", "     - not run",
                         "     - not run", "     - not run", "     - not run"]
    assert "(temp 27, vdd 0.6)" in text.split("``bracket_code0``")[1].splitlines()[0]
    assert "at least 50" in text.split("``crossing_window``")[1]


def test_limits_read_both_bounds_and_stretch():
    rows = rows_of()
    assert limit(rows["trimmed_frequency"]) == "at least -1.5, at most 1.5"
    assert limit(rows["drift_stretch"]) == "at least -5, at most 5 (stretch)"
    assert limit(rows["crossing_vlh"]) == "printed"


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text((CASES / "crossing_values.csv").read_text().replace("9.8", "9.8x"))
    with pytest.raises(TableError, match="not a number"):
        read_values(path)


@pytest.mark.parametrize("text", ["", "row,where,value\nreference_start,slow,1\n", "row,where,value,unit,netlist\n"])
def test_missing_columns_or_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(TableError):
        read_values(path)


def test_missing_file_and_unknown_row_fail(tmp_path):
    with pytest.raises(TableError, match="no such file"):
        read_values(tmp_path / "absent.csv")
    with pytest.raises(TableError, match="no configuration"):
        table({"no_such_row": {"slow": [1.0]}}, rows_of())
