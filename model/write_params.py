"""Writes model/params/CORNER.args from a signoff sim run of the model_params bench at each corner."""

import argparse
import csv
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/kusnap.toml"
BENCH = "model_params"
CORNERS = ("tt", "slow", "fast")
PARAMS_FILE = "kusnap_model.args"
ROW = "model_first_edge"


class ParamsError(RuntimeError):
    """The run gave no usable parameter file."""


def netlist_of(values_csv, corner):
    """The netlist (schematic or extracted) that the run's ROW was measured on at the corner."""
    if not values_csv.is_file():
        raise ParamsError(f"{values_csv}: no such file")
    with values_csv.open(newline="") as handle:
        kinds = {row["netlist"] for row in csv.DictReader(handle) if row["row"] == ROW and row["where"] == corner}
    if len(kinds) != 1:
        raise ParamsError(f"{values_csv}: row {ROW} at {corner} gives netlists {sorted(kinds)}, not one")
    return kinds.pop()


def extracted_cells(cells_spice):
    """The cells that the run took from Magic's extraction, from the comment lines of its cells.spice."""
    if not cells_spice.is_file():
        raise ParamsError(f"{cells_spice}: no such file")
    return [line[2:].split(",")[0] for line in cells_spice.read_text().splitlines()
            if line.startswith("* ") and line.endswith(", extracted by Magic")]


def params_text(source, command, corner, netlist, extracted):
    """The committed file: a line naming the run and this script, then the bench's file unchanged."""
    lines = source.read_text().splitlines()
    if not lines or not lines[0].startswith("# ") or not any(line.startswith("+") for line in lines):
        raise ParamsError(f"{source}: not a parameter file from the {BENCH} bench")
    drawn = ", ".join(extracted) if extracted else "no cell"
    first = (f"# written by model/write_params.py from `{command}` at {corner}, {netlist} run "
             f"({drawn} extracted by Magic, the other cells from their schematics)")
    return "\n".join([first, *lines]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/model_params")
    options = parser.parse_args()

    command = f"signoff sim {CONFIG} {BENCH} --corner {','.join(CORNERS)} --samples 0"
    done = subprocess.run([*command.split(), "-j", str(options.jobs), "--out", options.out], cwd=ROOT)
    if done.returncode:
        print(f"write_params: signoff sim exited with {done.returncode}", file=sys.stderr)
        return 1

    run = ROOT / options.out / "spec"
    target = ROOT / "model" / "params"
    target.mkdir(exist_ok=True)
    try:
        texts = {}
        for corner in CORNERS:
            folder = run / BENCH / corner
            texts[corner] = params_text(folder / PARAMS_FILE, command, corner, netlist_of(run / "values.csv", corner),
                                        extracted_cells(folder / "cells.spice"))
    except (ParamsError, OSError) as error:
        print(f"write_params: {error}", file=sys.stderr)
        return 1
    for corner, text in texts.items():
        (target / f"{corner}.args").write_text(text)
        print(f"wrote model/params/{corner}.args")
    return 0


if __name__ == "__main__":
    sys.exit(main())
