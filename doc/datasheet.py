"""Writes doc/datasheet.rst from doc/datasheet.rst.in and a whole sign-off run of this tree.

python3 doc/datasheet.py build/signoff/kusnap [--out doc/datasheet.rst]"""

import argparse
import csv
import hashlib
import json
import math
import os
import re
import statistics
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "doc" / "datasheet.rst.in"
OUTPUT = ROOT / "doc" / "datasheet.rst"
CONFIGS = (ROOT / "signoff" / "kusnap.limits.toml", ROOT / "signoff" / "kusnap.toml")
CONFIG_NAME = "kusnap"
COLUMNS = {"row", "where", "value", "unit", "netlist"}
SIZES = ("area_um2", "width_um", "height_um")
TYPICAL = "tt"
MINUS = "\u2212"

UNITS = {"us": "µs", "uV": "µV", "um": "µm", "um2": "µm²"}

# what each bench simulates in a sign-off run, where every drawn block is its extraction
KINDS = {
    "bracket": "extracted core",
    "trim": "extracted core",
    "clock": "extracted core",
    "drift": "extracted core",
    "power": "extracted core",
    "startup": "extracted core",
    "ref_start": "extracted core",
    "mc_start": "extracted core",
    "inputs": "extracted core",
    "jitter": "extracted core",
    "trips": "extracted trigger",
    "ekv": "extracted trigger",
    "model_agree": "model",
    "model_mc": "model",
    "cal_flow": "routed engine",
}


class DatasheetError(ValueError):
    """The run can't make the datasheet: a row is missing or garbled, or the run is not of this tree."""


def steps_pct(frequencies):
    """Step from each code to the next, in per cent of the lower code's frequency."""
    if len(frequencies) < 2:
        raise DatasheetError("a code sweep needs at least two codes")
    return [100.0 * (upper / lower - 1.0) for lower, upper in zip(frequencies, frequencies[1:])]


def spread_pct(samples):
    """Standard deviation over the samples, in per cent of their mean."""
    if len(samples) < 2:
        raise DatasheetError("a spread needs at least two samples")
    return [100.0 * statistics.stdev(samples) / statistics.fmean(samples)]


@dataclass(frozen=True)
class Figure:
    row: str
    digits: str = ".1f"
    count: int = 1
    index: int = None
    reduce: object = None
    unit: str = None


# count is the number of values that one run of the row's bench prints; a row with samples has one a sample
FIGURES = {
    "f_code0": Figure("bracket_code0", ".2f"),
    "f_code63": Figure("bracket_code63", ".2f"),
    "code_step": Figure("frequency_sweep", ".2f", count=64, reduce=steps_pct, unit="%"),
    "trim_error": Figure("trimmed_frequency", "+.2f"),
    "trim_code": Figure("trim_code", ".0f"),
    "clock_error": Figure("clock_error_corners", "+.2f"),
    "drift": Figure("drift", "+.1f", count=9),
    "power_trim_point": Figure("power_trim_point", ".1f"),
    "power": Figure("power_corners", ".1f"),
    "disabled_current": Figure("disabled_current", ".2f"),
    "first_period_code0": Figure("first_period", ".0f", count=2, index=0),
    "first_period_code63": Figure("first_period", ".0f", count=2, index=1),
    "first_period_mismatch": Figure("first_period_mismatch", ".0f"),
    "restart_code0": Figure("restart_period", ".0f", count=2, index=0),
    "restart_code63": Figure("restart_period", ".0f", count=2, index=1),
    "settle_power_up": Figure("reference_start", ".0f", count=2, index=0),
    "settle_enable": Figure("reference_start", ".0f", count=2, index=1),
    "clk_low": Figure("clock_low_level", ".1f"),
    "clk_high": Figure("clock_high_level", ".0f"),
    "clk_rise": Figure("clock_rise", ".0f"),
    "clk_fall": Figure("clock_fall", ".0f"),
    "duty": Figure("clock_duty", ".1f"),
    "vlh": Figure("trigger_vlh", ".0f"),
    "vhl": Figure("trigger_vhl", ".0f"),
    "hysteresis": Figure("trigger_hysteresis", ".0f"),
    "hysteresis_mismatch": Figure("mismatch_hysteresis", ".0f"),
    "swing_low_mismatch": Figure("mismatch_swing_low", ".1f"),
    "swing_high_mismatch": Figure("mismatch_swing_high", ".1f"),
    "window_tc": Figure("window_tc", ".0f"),
    "phi_tc": Figure("phi_tc", "+.0f"),
    "ekv_vhl_error": Figure("ekv_vhl", ".0f", count=4),
    "ekv_vlh_error": Figure("ekv_vlh", ".0f", count=4),
    "spread_code0": Figure("bracket_code0_mismatch", ".1f", reduce=spread_pct, unit="%"),
    "spread_code63": Figure("bracket_code63_mismatch", ".1f", reduce=spread_pct, unit="%"),
    "model_f_code0": Figure("bracket_code0_mismatch", ".2f"),
    "model_f_code63": Figure("bracket_code63_mismatch", ".2f"),
    "model_ratio": Figure("model_end_ratio", ".2f"),
    "model_min_step": Figure("monotonic_mismatch", "+.2f"),
    "model_agreement": Figure("model_agreement", "+.2f"),
    "jitter": Figure("period_jitter", ".1f"),
    "jitter_ppm": Figure("period_jitter_relative", ".0f"),
    "noise_vhl": Figure("trigger_noise_vhl", ".0f"),
    "noise_vlh": Figure("trigger_noise_vlh", ".0f"),
    "ramp_noise_charge": Figure("ramp_noise_charge", ".0f"),
    "ramp_noise_discharge": Figure("ramp_noise_discharge", ".0f"),
    "en_vil": Figure("en_input_low", ".0f"),
    "en_vih": Figure("en_input_high", ".0f"),
    "trim_vil": Figure("trim_input_low", ".0f"),
    "trim_vih": Figure("trim_input_high", ".0f"),
    "cal_cells": Figure("cal_cells", ".0f"),
    "cal_area": Figure("cal_area", ".0f"),
    "cal_violations": Figure("cal_routed", ".0f"),
    "cal_slow_setup": Figure("cal_slack_slow_setup", ".2f"),
    "cal_slow_hold": Figure("cal_slack_slow_hold", ".2f"),
    "cal_fast_setup": Figure("cal_slack_fast_setup", ".2f"),
    "cal_fast_hold": Figure("cal_slack_fast_hold", ".2f"),
    **{f"{block}_{size}": Figure(f"{block}_{size}", ".1f" if size != "area" else ".0f")
       for block in ("dac", "refmirror", "schmitt") for size in ("width", "height", "area")},
}

# (parameter, conditions, figure)
CHARACTERISTICS = [
    ("Frequency at code 0", "27 °C, 0.60 V", "f_code0"),
    ("Frequency at code 63", "27 °C, 0.60 V", "f_code63"),
    ("Frequency step from one code to the next", "27 °C, 0.60 V, codes 0 to 63", "code_step"),
    ("Error from 32.0 kHz after the production trim", "27 °C, 0.60 V", "trim_error"),
    ("Code kept by the production trim", "27 °C, 0.60 V", "trim_code"),
    ("Error from 32.0 kHz of the trimmed part", "corner's own supply and temperature", "clock_error"),
    ("Frequency deviation, code fixed at its trim", "0.57 to 0.63 V, 0 to 70 °C", "drift"),
    ("Supply power, code 63", "27 °C, 0.60 V", "power_trim_point"),
    ("Supply power, code 63", "corner's own supply and temperature", "power"),
    ("Supply current, ``en`` low", "corner's own supply and temperature", "disabled_current"),
    ("First full period after a 10 µs supply ramp", "code 0", "first_period_code0"),
    ("First full period after a 10 µs supply ramp", "code 63", "first_period_code63"),
    ("First full period after ``en`` rises from 1 ms low", "code 0", "restart_code0"),
    ("First full period after ``en`` rises from 1 ms low", "code 63", "restart_code63"),
    ("Reference settling within 5 %", "after power-up", "settle_power_up"),
    ("Reference settling within 5 %", "after ``en`` rises", "settle_enable"),
    ("``clk`` low level", "trimmed, corner's own supply and temperature", "clk_low"),
    ("``clk`` high level", "trimmed, corner's own supply and temperature", "clk_high"),
    ("``clk`` rise time, 10 to 90 %", "code 63, corner's own supply and temperature", "clk_rise"),
    ("``clk`` fall time, 90 to 10 %", "code 63, corner's own supply and temperature", "clk_fall"),
    ("Duty cycle of ``clk``", "trimmed, corner's own supply and temperature", "duty"),
    ("Trigger threshold VLH", "static, corner's own supply and temperature", "vlh"),
    ("Trigger threshold VHL", "static, corner's own supply and temperature", "vhl"),
    ("Hysteresis VHL − VLH", "static, corner's own supply and temperature", "hysteresis"),
    ("Hysteresis temperature coefficient", "0 to 70 °C, 0.60 V", "window_tc"),
    ("Period jitter, rms (estimate, lower bound)", "code 0, corner's own supply and temperature", "jitter"),
    ("Period jitter, rms, relative (estimate, lower bound)", "code 0, corner's own supply and temperature", "jitter_ppm"),
]

INPUTS = [
    ("``en`` input low level VIL", "corner's own supply and temperature", "en_vil"),
    ("``en`` input high level VIH", "corner's own supply and temperature", "en_vih"),
    ("``trim5`` input low level VIL", "corner's own supply and temperature", "trim_vil"),
    ("``trim5`` input high level VIH", "corner's own supply and temperature", "trim_vih"),
]

MISMATCH = [
    ("First full period after a 10 µs supply ramp", "slow, code 0", "first_period_mismatch"),
    ("Hysteresis VHL − VLH", "slow", "hysteresis_mismatch"),
    ("Lowest ``clk`` level, share of ``vdd``", "slow", "swing_low_mismatch"),
    ("Highest ``clk`` level, share of ``vdd``", "slow", "swing_high_mismatch"),
    ("σ(f)/f at code 0, model", "27 °C, 0.60 V", "spread_code0"),
    ("σ(f)/f at code 63, model", "27 °C, 0.60 V", "spread_code63"),
    ("Frequency at code 0", "27 °C, 0.60 V", "model_f_code0"),
    ("Frequency at code 63", "27 °C, 0.60 V", "model_f_code63"),
    ("f(63)/f(0)", "27 °C, 0.60 V", "model_ratio"),
    ("Smallest frequency step from one code to the next", "27 °C, 0.60 V", "model_min_step"),
]

POWER = [
    ("Supply power, code 63, 27 °C and 0.60 V", "power_trim_point"),
    ("Supply power, code 63, corner's own supply and temperature", "power"),
    ("Supply current, ``en`` low, corner's own supply and temperature", "disabled_current"),
]

ENGINE = [
    ("Standard cells", "cal_cells"),
    ("Standard-cell area", "cal_area"),
    ("Violations after routing", "cal_violations"),
    ("Setup slack, ss, 1.60 V, 100 °C", "cal_slow_setup"),
    ("Hold slack, ss, 1.60 V, 100 °C", "cal_slow_hold"),
    ("Setup slack, ff, 1.95 V, −40 °C", "cal_fast_setup"),
    ("Hold slack, ff, 1.95 V, −40 °C", "cal_fast_hold"),
]

AREA = [(f"``kusnap_{block}``", block) for block in ("dac", "refmirror", "schmitt")]


def spec_rows(configs=CONFIGS):
    """Every [[spec]] row of the configurations by name, and the names of the corners."""
    rows, corners = {}, []
    for path in configs:
        settings = tomllib.loads(Path(path).read_text())
        corners += [corner["name"] for corner in settings.get("corner", [])]
        for row in settings.get("spec", []):
            rows[row["name"]] = row
    return rows, tuple(corners)


def read_values(path):
    """[(row, where, value, unit)] in the file's order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not COLUMNS <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: columns {reader.fieldnames} lack one of {sorted(COLUMNS)}")
        records = []
        for line, record in enumerate(reader, 2):
            try:
                number = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{line}: {record['row']} value {record['value']!r} is not a number") from None
            if not math.isfinite(number):
                raise DatasheetError(f"{path}:{line}: {record['row']} value {record['value']!r} is not finite")
            records.append((record["row"], record["where"] or "", number, record["unit"] or ""))
    if not records:
        raise DatasheetError(f"{path}: no values")
    return records


def parse_where(where):
    """(corner, {name: value}, sample) from signoff's 'tt temp=27 vdd=0.6 sample 3'."""
    words = where.split()
    if not words:
        raise DatasheetError("a value has no corner")
    sample = None
    if len(words) >= 3 and words[-2] == "sample":
        sample, words = words[-1], words[:-2]
    conditions = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        try:
            conditions[name] = float(value)
        except ValueError:
            raise DatasheetError(f"condition {word!r} in {where!r} is not NAME=NUMBER") from None
        if not equals:
            raise DatasheetError(f"condition {word!r} in {where!r} is not NAME=NUMBER")
    return words[0], conditions, sample


def size_cell(row):
    bench, _, quantity = row.get("figure", "").partition(".")
    return bench if quantity in SIZES else None


def select(records, rows, corners, key):
    """{corner: [numbers]} of one figure, after every check that the run printed what the row promises."""
    figure = FIGURES[key]
    row = rows.get(figure.row)
    if row is None:
        raise DatasheetError(f"row {figure.row} is in no configuration")
    found = [(where, value, unit) for name, where, value, unit in records if name == figure.row]
    if not found:
        raise DatasheetError(f"row {figure.row} is not in the run")
    if any(unit != row.get("unit", "") for _, _, unit in found):
        raise DatasheetError(f"row {figure.row} is not in {row.get('unit', 'no unit')!r} in the run")

    cell = size_cell(row)
    if cell:
        place = f"the bounding box of {cell}"
        if [where for where, _, _ in found] != [place]:
            raise DatasheetError(f"row {figure.row} has {len(found)} values, expected one for {place}")
        return {TYPICAL: [found[0][1]]}

    wanted = tuple(row.get("corners", corners))
    at = {name: float(value) for name, value in row.get("at", {}).items()}
    samples = row.get("samples", 0)
    by_corner = {}
    for where, value, _ in found:
        corner, conditions, sample = parse_where(where)
        if corner not in wanted:
            raise DatasheetError(f"row {figure.row} has values at {corner}, which the row does not name")
        if conditions != at:
            raise DatasheetError(f"row {figure.row} at {where!r} is not at {at or 'the corner itself'}")
        if bool(sample) != bool(samples):
            raise DatasheetError(f"row {figure.row} at {where!r}: expected {'one value a sample' if samples else 'no samples'}")
        by_corner.setdefault(corner, []).append(value)

    chosen = {}
    for corner in wanted:
        values = by_corner.get(corner, [])
        expected = samples * figure.count if samples else figure.count
        if not values:
            raise DatasheetError(f"row {figure.row} has no values at {corner}")
        if len(values) != expected:
            raise DatasheetError(f"row {figure.row} has {len(values)} values at {corner}, expected {expected}")
        if figure.index is not None:
            values = [values[figure.index]]
        chosen[corner] = figure.reduce(values) if figure.reduce else values
    return chosen


def statistic(chosen, name):
    """min, max or typ over the chosen values, or min@CORNER, max@CORNER and value@CORNER at one corner.
    typ is the typical corner's single value, and empty where the figure has none or several."""
    word, _, corner = name.partition("@")
    if corner:
        if corner not in chosen:
            raise DatasheetError(f"{name}: the figure has no values at {corner}")
        values = chosen[corner]
    else:
        values = [value for corner_values in chosen.values() for value in corner_values]
    if word == "min":
        return min(values)
    if word == "max":
        return max(values)
    if word == "typ" and not corner:
        typical = chosen.get(TYPICAL, [])
        return typical[0] if len(typical) == 1 else None
    if word == "value":
        if len(values) != 1:
            raise DatasheetError(f"{name}: the figure has {len(values)} values, expected one")
        return values[0]
    raise DatasheetError(f"unknown statistic {name!r}")


def number(value, digits):
    if value is None:
        return ""
    text = format(value, digits)
    if re.fullmatch(r"[-+]0(\.0*)?", text):
        text = text[1:]
    return text.replace("-", MINUS)


class Page:
    def __init__(self, records, rows, corners):
        self.records, self.rows, self.corners = records, rows, corners
        self.cache = {}

    def chosen(self, key):
        if key not in FIGURES:
            raise DatasheetError(f"no figure named {key!r}")
        if key not in self.cache:
            self.cache[key] = select(self.records, self.rows, self.corners, key)
        return self.cache[key]

    def text(self, key, name):
        return number(statistic(self.chosen(key), name), FIGURES[key].digits)

    def unit(self, key):
        unit = FIGURES[key].unit or self.rows[FIGURES[key].row].get("unit", "")
        return UNITS.get(unit, unit)

    def source(self, key):
        row = self.rows[FIGURES[key].row]
        bench = row["figure"].split(".")[0]
        if size_cell(row):
            return f"``{bench}`` bounding box, drawn layout"
        if bench not in KINDS:
            raise DatasheetError(f"bench {bench} of row {FIGURES[key].row} has no kind (model, schematic or extracted)")
        return f"``{bench}``, {KINDS[bench]}"


def list_table(header, lines, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append("   :widths: " + " ".join(str(width) for width in widths))
    text.append("")
    for cells in [header, *lines]:
        text.append(f"   * - {cells[0]}".rstrip())
        text += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(text)


def characteristics(page, lines):
    rows = [[parameter, conditions, page.text(key, "min"), page.text(key, "typ"), page.text(key, "max"), page.unit(key),
             page.source(key)] for parameter, conditions, key in lines]
    return list_table(["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Source"], rows, (28, 24, 8, 8, 8, 7, 17))


def mismatch(page, lines):
    rows = []
    for parameter, conditions, key in lines:
        chosen = page.chosen(key)
        where = ", ".join(chosen) + (f", {conditions}" if conditions else "")
        count = page.rows[FIGURES[key].row].get("samples", 0)
        rows.append([parameter, where, str(count), page.text(key, "min"), page.text(key, "max"), page.unit(key),
                     page.source(key)])
    return list_table(["Parameter", "Corners and conditions", "Samples", "Min", "Max", "Unit", "Source"], rows,
                      (30, 20, 8, 8, 8, 7, 19))


def by_corner(page, lines):
    rows = [[parameter, page.unit(key), *(page.text(key, f"value@{corner}") for corner in page.corners), page.source(key)]
            for parameter, key in lines]
    return list_table(["Parameter", "Unit", *page.corners, "Source"], rows)


def single(page, lines):
    rows = [[parameter, page.text(key, f"value@{TYPICAL}"), page.unit(key), page.source(key)] for parameter, key in lines]
    return list_table(["Figure", "Value", "Unit", "Source"], rows)


def area(page, lines):
    rows = [[name, f"{page.text(f'{block}_width', 'value@tt')} × {page.text(f'{block}_height', 'value@tt')}",
             page.text(f"{block}_area", "value@tt"), page.source(f"{block}_area")] for name, block in lines]
    return list_table(["Block", "Size (µm)", "Area (µm²)", "Source"], rows)


TABLES = {
    "characteristics": lambda page: characteristics(page, CHARACTERISTICS),
    "inputs": lambda page: characteristics(page, INPUTS),
    "mismatch": lambda page: mismatch(page, MISMATCH),
    "power": lambda page: by_corner(page, POWER),
    "engine": lambda page: single(page, ENGINE),
    "area": lambda page: area(page, AREA),
}

FIELD = re.compile(r"\{\{\s*(.*?)\s*\}\}")


def fill(template, page, run_text):
    """The template with each {{table NAME}}, {{run}} and {{FIGURE STATISTIC}} replaced."""
    def replace(match):
        words = match.group(1).split()
        if words == ["run"]:
            return run_text
        if len(words) == 2 and words[0] == "table":
            if words[1] not in TABLES:
                raise DatasheetError(f"the template names an unknown table {words[1]!r}")
            return TABLES[words[1]](page)
        if len(words) == 2:
            return page.text(words[0], words[1])
        raise DatasheetError(f"the template holds an unreadable field {match.group(0)!r}")
    return FIELD.sub(replace, template)


def read_report(folder, root=ROOT):
    """The run's verdict and a digest of its inputs, once the run is known to be a whole run of this tree."""
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; a datasheet is made from signoff run, not signoff sim")
    try:
        report = json.loads(path.read_text())
        name, verdict, inputs = report["name"], report["verdict"], report["inputs"]
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: unreadable report ({error})") from None
    if name != CONFIG_NAME:
        raise DatasheetError(f"{path}: the run is of {name}, not {CONFIG_NAME}")
    if report.get("not_run") or report.get("early") or verdict == "PARTIAL":
        raise DatasheetError(f"{path}: the run left checks out ({report.get('not_run')}); a datasheet needs the whole run")
    if not isinstance(inputs, dict):
        raise DatasheetError(f"{path}: inputs is not a table of files")

    # every file that the run read must be unchanged, so that the page describes this tree
    for name, digest in sorted(inputs.items()):
        file = root / name
        if not file.is_file():
            raise DatasheetError(f"{name}, an input of the run, is not in this tree")
        if hashlib.sha256(file.read_bytes()).hexdigest() != digest:
            raise DatasheetError(f"{name} has changed since the run")
    summary = hashlib.sha256("".join(f"{name} {digest}\n" for name, digest in sorted(inputs.items())).encode())
    return verdict, len(inputs), summary.hexdigest()[:12]


def shown(path, root=ROOT):
    path = Path(path).resolve()
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)


def render(folder, template=TEMPLATE, configs=CONFIGS, root=ROOT):
    verdict, count, digest = read_report(folder, root)
    rows, corners = spec_rows(configs)
    records = read_values(Path(folder) / "spec" / "values.csv")
    run_text = (f":Run folder: ``{shown(folder, root)}``\n:Verdict: SIGNOFF {verdict}\n"
                f":Inputs: {count} files, each unchanged since the run (digest ``{digest}``)")
    return fill(Path(template).read_text(), Page(records, rows, corners), run_text)


def write(path, text):
    """Replaces the file in one step, so that a failure leaves the old page."""
    path = Path(path)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's tables and figures from a sign-off run")
    parser.add_argument("run", help="folder of signoff run signoff/kusnap.toml, such as build/signoff/kusnap")
    parser.add_argument("--out", default=str(OUTPUT), help="page to write (default doc/datasheet.rst)")
    arguments = parser.parse_args(argv)
    try:
        text = render(arguments.run)
        write(arguments.out, text)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
