import hashlib
import importlib.util
import json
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


# the page's tables and figures; datasheet_values.csv is written by tests/cases/make_datasheet_values.py
PAGE_SPEC = importlib.util.spec_from_file_location("datasheet_page", ROOT / "doc" / "datasheet.py")
page = importlib.util.module_from_spec(PAGE_SPEC)
PAGE_SPEC.loader.exec_module(page)


def make_run(folder, lines=None, report=None):
    """A run folder that holds the case's values, or the given lines, and a report of a whole run."""
    (folder / "spec").mkdir(parents=True)
    text = "".join(lines) if lines is not None else (CASES / "datasheet_values.csv").read_text()
    (folder / "spec" / "values.csv").write_text(text)
    report = {"name": "kusnap", "verdict": "OPEN", "not_run": [], "inputs": {}} if report is None else report
    (folder / "report.json").write_text(json.dumps(report))
    return folder


def case_lines():
    return (CASES / "datasheet_values.csv").read_text().splitlines(keepends=True)


def table_row(text, parameter, conditions=None):
    """The cells of the list-table row that starts with parameter (and conditions, when given)."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line == f"   * - {parameter}" and (conditions is None or lines[index + 1] == f"     - {conditions}"):
            cells = []
            for following in lines[index + 1:]:
                if not following.startswith("     -"):
                    break
                cells.append(following[len("     -"):].strip())
            return cells
    raise AssertionError(f"no row {parameter!r} {conditions!r}")


@pytest.fixture
def rendered(tmp_path):
    out = tmp_path / "datasheet.rst"
    assert page.main([str(make_run(tmp_path / "run")), "--out", str(out)]) == 0
    return out.read_text()


def test_page_known_answers(rendered):
    assert table_row(rendered, "Frequency at code 0", "27 °C, 0.60 V")[1:6] == ["17.96", "22.48", "27.64", "kHz",
                                                                              "``bracket``, extracted core"]
    assert table_row(rendered, "Frequency step from one code to the next")[1:5] == ["0.94", "", "2.27", "%"]
    assert table_row(rendered, "Error from 32.0 kHz after the production trim")[1:4] == ["−0.41", "+0.05", "+0.28"]
    assert table_row(rendered, "``clk`` low level")[1:4] == ["−4.0", "−1.3", "−1.3"]
    assert table_row(rendered, "``clk`` rise time, 10 to 90 %")[1:4] == ["14", "28", "182"]
    assert table_row(rendered, "First full period after a 10 µs supply ramp", "code 63")[1:4] == ["36", "54", "85"]
    assert table_row(rendered, "Frequency deviation, code fixed at its trim")[1:4] == ["−3.6", "", "+5.6"]
    assert table_row(rendered, "``trim5`` input low level VIL")[1:4] == ["170", "195", "201"]


def test_page_mismatch_power_engine_and_area(rendered):
    # 50 samples of f0 + 0.2 * ((7 k mod 11) - 5) kHz: sigma is 0.637 kHz, 2.31 % of 27.6 and 3.54 % of 18.0
    assert table_row(rendered, "σ(f)/f at code 0, model")[:5] == ["tt, slow, fast, 27 °C, 0.60 V", "50", "2.3", "3.5", "%"]
    assert table_row(rendered, "Frequency at code 0", "tt, slow, fast, 27 °C, 0.60 V")[1:4] == ["50", "17.00", "28.60"]
    assert table_row(rendered, "Supply power, code 63, corner's own supply and temperature")[:4] == ["nW", "87.1", "59.8",
                                                                                                   "452.5"]
    assert table_row(rendered, "Standard cells") == ["11566", "", "``cal_flow``, routed engine"]
    assert table_row(rendered, "Hold slack, ff, 1.95 V, −40 °C")[:2] == ["0.13", "ns"]
    assert table_row(rendered, "``kusnap_dac``") == ["122.3 × 100.2", "12251", "``kusnap_dac`` bounding box, drawn layout"]


def test_page_figures_in_the_text(rendered):
    assert "moves by −3211 to −1975 ppm/K over the corners while the\nthermal voltage moves by +3259 ppm/K" in rendered
    assert "(153 µV at VHL and\n117 µV at VLH at tt)" in rendered
    assert "f(0) is at most 28.60 kHz\nand f(63) at least 37.70 kHz" in rendered
    assert "prediction lies\n13 to 21 mV from the simulated VHL" in rendered
    assert ":Run folder: " in rendered and ":Verdict: SIGNOFF OPEN" in rendered
    assert "{{" not in rendered


def fails(tmp_path, capsys, lines=None, report=None):
    tmp_path.mkdir(parents=True, exist_ok=True)
    out = tmp_path / "datasheet.rst"
    out.write_text("old page\n")
    assert page.main([str(make_run(tmp_path / "run", lines, report)), "--out", str(out)]) == 1
    assert out.read_text() == "old page\n"
    assert not list(tmp_path.glob(".datasheet.rst.*"))
    return capsys.readouterr().err


@pytest.mark.parametrize("row", ["bracket_code0", "clock_rise", "trigger_vlh", "en_input_high", "cal_cells", "dac_area",
                                 "monotonic_mismatch"])
def test_page_missing_row_fails(tmp_path, capsys, row):
    lines = [line for line in case_lines() if not line.startswith(row + ",")]
    assert f"row {row} is not in the run" in fails(tmp_path, capsys, lines)


def test_page_short_row_fails(tmp_path, capsys):
    last = max(index for index, line in enumerate(case_lines()) if line.startswith("drift,fast,"))
    lines = case_lines()
    del lines[last]
    assert "row drift has 8 values at fast, expected 9" in fails(tmp_path, capsys, lines)


def test_page_extra_value_fails(tmp_path, capsys):
    lines = case_lines() + ["clock_rise,slow,30,ns,schematic\n"]
    assert "row clock_rise has 2 values at slow, expected 1" in fails(tmp_path, capsys, lines)


def test_page_missing_sample_fails(tmp_path, capsys):
    lines = [line for line in case_lines() if not line.startswith("mismatch_hysteresis,slow sample 17,")]
    assert "row mismatch_hysteresis has 49 values at slow, expected 50" in fails(tmp_path, capsys, lines)


def test_page_missing_corner_fails(tmp_path, capsys):
    lines = [line for line in case_lines() if not line.startswith("clock_duty,fast,")]
    assert "row clock_duty has no values at fast" in fails(tmp_path, capsys, lines)


def test_page_other_corner_fails(tmp_path, capsys):
    lines = case_lines() + ["clock_duty,ff_hot_low,45.0,%,schematic\n"]
    assert "row clock_duty has values at ff_hot_low" in fails(tmp_path, capsys, lines)


def test_page_other_operating_point_fails(tmp_path, capsys):
    lines = [line.replace("bracket_code0,slow temp=27 vdd=0.6,", "bracket_code0,slow,") for line in case_lines()]
    assert "row bracket_code0 at 'slow' is not at" in fails(tmp_path, capsys, lines)
    lines = [line.replace("power_corners,fast,", "power_corners,fast temp=27 vdd=0.6,") for line in case_lines()]
    assert "is not at the corner itself" in fails(tmp_path / "again", capsys, lines)


def test_page_non_number_fails(tmp_path, capsys):
    lines = [line.replace("clock_fall,tt,13,", "clock_fall,tt,1 3,") for line in case_lines()]
    assert "clock_fall value '1 3' is not a number" in fails(tmp_path, capsys, lines)
    lines = [line.replace("clock_fall,tt,13,", "clock_fall,tt,nan,") for line in case_lines()]
    assert "clock_fall value 'nan' is not finite" in fails(tmp_path / "again", capsys, lines)


def test_page_wrong_unit_fails(tmp_path, capsys):
    lines = [line.replace("clock_fall,tt,13,ns,", "clock_fall,tt,13,us,") for line in case_lines()]
    assert "row clock_fall is not in 'ns'" in fails(tmp_path, capsys, lines)


def test_page_needs_a_whole_run_of_this_tree(tmp_path, capsys):
    base = {"name": "kusnap", "verdict": "OPEN", "not_run": [], "inputs": {}}
    assert "is of kusnap_core" in fails(tmp_path / "a", capsys, report=base | {"name": "kusnap_core"})
    assert "left checks out" in fails(tmp_path / "b", capsys, report=base | {"verdict": "PARTIAL", "not_run": ["faults"]})
    assert "changed since the run" in fails(tmp_path / "c", capsys, report=base | {"inputs": {"Makefile": "0" * 64}})
    assert "not in this tree" in fails(tmp_path / "d", capsys, report=base | {"inputs": {"bench/none.spice": "0" * 64}})


def test_page_needs_the_report(tmp_path, capsys):
    run = make_run(tmp_path / "run")
    (run / "report.json").unlink()
    assert page.main([str(run), "--out", str(tmp_path / "datasheet.rst")]) == 1
    assert "not signoff sim" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.rst").exists()


def test_page_inputs_that_match_pass(tmp_path):
    digest = hashlib.sha256((ROOT / "Makefile").read_bytes()).hexdigest()
    run = make_run(tmp_path / "run", report={"name": "kusnap", "verdict": "PASS", "not_run": [], "inputs": {"Makefile": digest}})
    assert page.read_report(run)[:2] == ("PASS", 1)


@pytest.mark.parametrize("order", [("tt", "slow", "fast"), ("fast", "slow", "tt")])
def test_statistics_in_either_order(order):
    values = {"tt": [2.0], "slow": [1.0], "fast": [3.0]}
    chosen = {corner: values[corner] for corner in order}
    assert (page.statistic(chosen, "min"), page.statistic(chosen, "typ"), page.statistic(chosen, "max")) == (1.0, 2.0, 3.0)
    swapped = {corner: [4.0 - values[corner][0]] for corner in order}
    assert (page.statistic(swapped, "min"), page.statistic(swapped, "max")) == (1.0, 3.0)
    assert page.statistic(chosen, "max@slow") == 1.0


def test_typical_is_empty_without_one_value_at_tt():
    assert page.statistic({"slow": [1.0], "fast": [2.0]}, "typ") is None
    assert page.statistic({"tt": [1.0, 2.0], "fast": [2.0]}, "typ") is None
    with pytest.raises(page.DatasheetError):
        page.statistic({"tt": [1.0, 2.0]}, "value@tt")


def test_steps_and_spread():
    assert page.steps_pct([20.0, 21.0, 23.1]) == pytest.approx([5.0, 10.0])
    assert page.steps_pct([10.0, 9.0]) == pytest.approx([-10.0])
    assert page.spread_pct([19.0, 21.0] * 12) == pytest.approx([5.0 * (24 / 23) ** 0.5])
    with pytest.raises(page.DatasheetError):
        page.steps_pct([20.0])
    with pytest.raises(page.DatasheetError):
        page.spread_pct([20.0])


def test_numbers_use_the_minus_sign():
    assert page.number(-1.25, ".1f") == "\u22121.2"
    assert page.number(0.4, "+.2f") == "+0.40"
    assert page.number(-0.001, "+.2f") == "0.00"
    assert page.number(None, ".1f") == ""


def test_unknown_fields_fail(tmp_path):
    records = page.read_values(CASES / "datasheet_values.csv")
    rows, corners = page.spec_rows()
    sheet = page.Page(records, rows, corners)
    for field in ("{{nonesuch max}}", "{{table nonesuch}}", "{{f_code0 median}}", "{{f_code0}}"):
        with pytest.raises(page.DatasheetError):
            page.fill(field, sheet, "")


def test_every_figure_names_a_configured_row_and_kind():
    rows, corners = page.spec_rows()
    assert corners == ("tt", "slow", "fast")
    for key, figure in page.FIGURES.items():
        assert figure.row in rows, key
        bench = rows[figure.row]["figure"].split(".")[0]
        assert bench in page.KINDS or page.size_cell(rows[figure.row]), key


def test_template_uses_known_fields_only():
    template = page.TEMPLATE.read_text()
    for field in page.FIELD.findall(template):
        words = field.split()
        assert words == ["run"] or (words[0] == "table" and words[1] in page.TABLES) or words[0] in page.FIGURES, field
