import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "plots" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)

PICTURES = {"frequency_code.png", "drift.png", "startup.png", "thresholds.png"}


def test_writes_every_picture(tmp_path):
    assert datasheet.main([str(CASES / "datasheet_values.csv"), "--out", str(tmp_path)]) == 0
    assert {path.name for path in tmp_path.iterdir()} == PICTURES


def test_drift_keeps_the_printed_order():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    deviations = datasheet.series(values, "drift", "tt", 9)
    assert deviations[1::3] == [-2.0, 1.0, 4.0]


def edited(tmp_path, change):
    lines = (CASES / "datasheet_values.csv").read_text().splitlines(keepends=True)
    path = tmp_path / "values.csv"
    path.write_text("".join(change(lines)))
    return path


@pytest.mark.parametrize("row", ["frequency_sweep", "drift", "vlh_simulated", "startup_clk_edges"])
def test_a_missing_row_fails(tmp_path, capsys, row):
    path = edited(tmp_path, lambda lines: [line for line in lines if not line.startswith(row + ",")])
    assert datasheet.main([str(path), "--out", str(tmp_path)]) == 1
    assert f"row {row} has no values" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def test_a_short_row_fails(tmp_path, capsys):
    last_drift = max(index for index, line in enumerate(
        (CASES / "datasheet_values.csv").read_text().splitlines()) if line.startswith("drift,fast,"))
    path = edited(tmp_path, lambda lines: lines[:last_drift] + lines[last_drift + 1:])
    assert datasheet.main([str(path), "--out", str(tmp_path)]) == 1
    assert "row drift has 8 values at fast, expected 9" in capsys.readouterr().err


def test_a_garbled_value_fails(tmp_path, capsys):
    path = edited(tmp_path, lambda lines: [line.replace(",22.0000,", ",22.O,", 1) for line in lines])
    assert datasheet.main([str(path), "--out", str(tmp_path)]) == 1
    assert "frequency_sweep value '22.O' is not a number" in capsys.readouterr().err


def test_a_missing_file_fails(tmp_path, capsys):
    assert datasheet.main([str(tmp_path / "none.csv"), "--out", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_clock_edges_make_a_square_wave():
    times, levels = datasheet.clock_trace([6.5, 9.0], 20.0, 600.0)
    assert times == [0.0, 6.5, 6.5, 9.0, 9.0, 20.0]
    assert levels == [0.0, 0.0, 600.0, 600.0, 0.0, 0.0]


def test_clock_edges_out_of_order_fail(tmp_path, capsys):
    path = edited(tmp_path, lambda lines: [line.replace("startup_clk_edges,tt,13.5,", "startup_clk_edges,tt,8.5,")
                                           for line in lines])
    assert datasheet.main([str(path), "--out", str(tmp_path)]) == 1
    assert "not in rising time order" in capsys.readouterr().err
