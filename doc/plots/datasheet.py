"""Writes the datasheet's curves into doc/plots from the spec/values.csv of a sign-off run.

python3 doc/plots/datasheet.py build/signoff/kusnap/spec/values.csv [--out FOLDER]"""

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

FOLDER = Path(__file__).resolve().parent
CORNERS = ("tt", "slow", "fast")
CODES = 64
SUPPLIES = (0.57, 0.60, 0.63)
TEMPERATURES = (0.0, 27.0, 70.0)
TRIP_SUPPLIES = (0.50, 0.55, 0.60, 0.65)
COLUMNS = {"row", "where", "value"}
DPI = 80
TT_VDD_MV = 600.0


class PlotError(ValueError):
    """A row that a plot needs is missing or garbled."""


def read_values(path):
    """{row: {corner: [values in printed order]}}."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not COLUMNS <= set(reader.fieldnames):
            raise PlotError(f"{path}: columns {reader.fieldnames} lack one of {sorted(COLUMNS)}")
        for line, record in enumerate(reader, 2):
            corner = (record["where"] or "").split(" ")[0]
            try:
                number = float(record["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{line}: {record['row']} value {record['value']!r} is not a number") from None
            if not math.isfinite(number):
                raise PlotError(f"{path}:{line}: {record['row']} value {record['value']!r} is not finite")
            values.setdefault(record["row"], {}).setdefault(corner, []).append(number)
    return values


def series(values, row, corner, count=None):
    """One row's values at one corner, exactly count of them when count is given."""
    found = values.get(row, {}).get(corner)
    if not found:
        raise PlotError(f"row {row} has no values at {corner}")
    if count is not None and len(found) != count:
        raise PlotError(f"row {row} has {len(found)} values at {corner}, expected {count}")
    return found


def save(figure, folder, name):
    figure.tight_layout()
    path = Path(folder) / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def frequency_plot(values, folder):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        axis.plot(range(CODES), series(values, "frequency_sweep", corner, CODES), marker=".", markersize=3,
                  linewidth=0.8, label=corner)
    axis.axhline(32.0, color="0.5", linewidth=0.6, linestyle="--")
    axis.set_xlabel("trim code")
    axis.set_ylabel("frequency (kHz)")
    axis.set_title("Frequency against code, 27 °C, 0.60 V (model)", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    return save(figure, folder, "frequency_code.png")


def drift_plot(values, folder):
    figure, axes = plt.subplots(1, 3, figsize=(9, 3), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        deviations = series(values, "drift", corner, len(TEMPERATURES) * len(SUPPLIES))

        # printed temperature by temperature, the three supplies within each
        for index, vdd in enumerate(SUPPLIES):
            axis.plot(TEMPERATURES, deviations[index::len(SUPPLIES)], marker="o", label=f"{vdd:.2f} V")
        axis.axhspan(-10, 10, color="0.9", zorder=0)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("temperature (°C)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("deviation from 27 °C, 0.60 V (%)")
    axes[-1].legend(fontsize=8)
    figure.suptitle("Drift with the code trimmed at 27 °C and 0.60 V", fontsize=10)
    return save(figure, folder, "drift.png")


def clock_trace(edges, stop, high):
    """clk as a square wave from the times of its crossings of half the supply, low before the first."""
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise PlotError("row startup_clk_edges is not in rising time order")
    times, levels = [0.0], [0.0]
    for index, edge in enumerate(edges):
        level = high if index % 2 == 0 else 0.0
        times += [edge, edge]
        levels += [levels[-1], level]
    times.append(max(stop, times[-1]))
    levels.append(levels[-1])
    return times, levels


def startup_plot(values, folder):
    times = series(values, "startup_wave_time", "tt")
    ramp = series(values, "startup_wave_vc", "tt", len(times))
    clock = clock_trace(series(values, "startup_clk_edges", "tt"), times[-1], TT_VDD_MV)
    figure, axis = plt.subplots(figsize=(5, 3))
    axis.plot(times, ramp, label="vc", linewidth=1)
    axis.plot(*clock, label="clk", linewidth=1)
    axis.set_xlabel("time from the start of the supply ramp (µs)")
    axis.set_ylabel("voltage (mV)")
    axis.set_title("Start-up after a 10 µs supply ramp, tt, code 0", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    return save(figure, folder, "startup.png")


def thresholds_plot(values, folder):
    figure, axes = plt.subplots(1, 3, figsize=(9, 3), sharey=True)
    count = len(TRIP_SUPPLIES)
    for axis, corner in zip(axes, CORNERS):
        for trip, colour in (("vhl", "C0"), ("vlh", "C1")):
            axis.plot(TRIP_SUPPLIES, series(values, f"{trip}_simulated", corner, count), color=colour, marker="o",
                      label=f"{trip.upper()} simulated")
            axis.plot(TRIP_SUPPLIES, series(values, f"{trip}_predicted", corner, count), color=colour, marker="x",
                      linestyle="--", label=f"{trip.upper()} EKV")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("supply (V)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("trip (mV)")
    axes[0].legend(fontsize=7)
    figure.suptitle("Trigger thresholds, predicted and simulated", fontsize=10)
    return save(figure, folder, "thresholds.png")


def check(values):
    for corner in CORNERS:
        series(values, "frequency_sweep", corner, CODES)
        series(values, "drift", corner, len(TEMPERATURES) * len(SUPPLIES))
        for row in ("vhl_predicted", "vhl_simulated", "vlh_predicted", "vlh_simulated"):
            series(values, row, corner, len(TRIP_SUPPLIES))
    times = series(values, "startup_wave_time", "tt")
    series(values, "startup_wave_vc", "tt", len(times))
    clock_trace(series(values, "startup_clk_edges", "tt"), times[-1], TT_VDD_MV)


PLOTS = (frequency_plot, drift_plot, startup_plot, thresholds_plot)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves from a sign-off run's spec/values.csv")
    parser.add_argument("values", help="spec/values.csv of a signoff run or sim")
    parser.add_argument("--out", default=str(FOLDER), help="folder for the PNGs (default doc/plots)")
    arguments = parser.parse_args(argv)
    try:
        values = read_values(arguments.values)

        # every row is checked before any picture is replaced
        check(values)
        Path(arguments.out).mkdir(parents=True, exist_ok=True)
        for plot in PLOTS:
            print(plot(values, arguments.out))
    except PlotError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
