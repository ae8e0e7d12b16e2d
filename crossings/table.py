"""Writes doc/crossings_table.rst from the values.csv of a `make crossings` run."""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = (ROOT / "signoff" / "kusnap.limits.toml", ROOT / "signoff" / "kusnap.toml",
           ROOT / "crossings" / "kusnap_crossings.toml")
CORNERS = ("slow", "ff_hot_low", "ss_lowrc_cold", "ss_lowrc_hot", "ff_highrc_cold", "ff_highrc_hot")
COLUMNS = {"row", "where", "value", "unit", "netlist"}


class TableError(ValueError):
    """The run's values can't be tabled."""


def rows_of(configs=CONFIGS):
    """Every [[spec]] row of the configurations, by name, in their order."""
    rows = {}
    for path in configs:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


def limit(row):
    if row.get("stretch") and "min" not in row and "max" not in row:
        return "printed"
    bounds = [f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in row]
    return ", ".join(bounds) + (" (stretch)" if row.get("stretch") else "")


def read_values(path):
    """{row: {corner: [values as printed]}} and {row: netlist}, in the file's order."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not COLUMNS <= set(reader.fieldnames):
            raise TableError(f"{path}: columns {reader.fieldnames} lack one of {sorted(COLUMNS)}")
        values, netlists = {}, {}
        for line, record in enumerate(reader, 2):
            corner = (record["where"] or "").split(" ")[0]
            try:
                number = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}:{line}: value {record['value']!r} is not a number") from None
            values.setdefault(record["row"], {}).setdefault(corner, []).append(number)
            netlists[record["row"]] = record["netlist"]
    if not values:
        raise TableError(f"{path}: no values")
    return values, netlists


def cell(numbers):
    return " and ".join(f"{number:.4g}" for number in numbers) if numbers else "not run"


def table(values, rows, corners=CORNERS):
    """A list-table with one line for each row of the run, one column for each crossing."""
    unknown = sorted(set(values) - set(rows))
    if unknown:
        raise TableError(f"rows {unknown} are in no configuration")
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit", "     - Unit"]
    lines += [f"     - {corner.replace('_', ' ')}" for corner in corners]
    for name, by_corner in values.items():
        row = rows[name]
        about = row.get("about", "")
        if "at" in row:
            about += " (" + ", ".join(f"{key} {value}" for key, value in row["at"].items()) + ")"
        lines += [f"   * - ``{name}``: {about}", f"     - {limit(row)}", f"     - {row.get('unit', '')}"]
        lines += [f"     - {cell(by_corner.get(corner, []))}" for corner in corners]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: table.py VALUES_CSV OUTPUT_RST", file=sys.stderr)
        return 2
    try:
        values, netlists = read_values(argv[1])
        text = table(values, rows_of())
    except TableError as error:
        print(f"table.py: {error}", file=sys.stderr)
        return 1
    kinds = sorted(set(netlists.values()))
    header = (f".. written by crossings/table.py from {Path(argv[1]).name} of a `make crossings` run; "
              f"every figure comes from the {', '.join(kinds)}\n\n")
    Path(argv[2]).write_text(header + text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
