"""Trip points of a hysteretic inverter read from swept or transient data, and ngspice wrdata tables."""

import math
from dataclasses import dataclass
from pathlib import Path


class MeasurementError(ValueError):
    """The data can't give the figure that was asked for."""


@dataclass(frozen=True)
class Trip:
    """One switching event: the input at the output's crossing, and the inner nodes just before it."""

    input: float
    p: float
    n: float


def read_table(path, names):
    """Columns of an ngspice wrdata file, keyed by the given names, with the scale under 'scale'.

    wrdata writes a (scale, value) pair for every vector, so each row must hold exactly 2 * len(names) numbers
    and every pair must share its scale.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such table")
    width = 2 * len(names)
    columns = {name: [] for name in ("scale", *names)}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != width:
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: non-finite value")
        scales = values[0::2]
        if max(scales) - min(scales) > 1e-9 * max(1.0, abs(scales[0])):
            raise MeasurementError(f"{path}:{number}: vectors do not share a scale")
        columns["scale"].append(scales[0])
        for name, value in zip(names, values[1::2]):
            columns[name].append(value)
    if len(columns["scale"]) < 3:
        raise MeasurementError(f"{path}: fewer than 3 rows")
    return columns


def find_trip(inputs, outputs, level, output_falls, p=None, n=None):
    """The input at which the output crosses level once, in the given direction.

    The input must move in one direction only. The output must cross the level exactly once, because a
    second crossing means chatter or a garbled record. The input is interpolated between the two samples
    around the crossing, and P and N are taken at the last sample before it, on the branch that ends there.
    """
    count = len(inputs)
    if count < 3 or len(outputs) != count:
        raise MeasurementError("input and output need the same length, 3 samples or more")
    for extra in (p, n):
        if extra is not None and len(extra) != count:
            raise MeasurementError("inner nodes need the same length as the input")
    steps = [b - a for a, b in zip(inputs, inputs[1:])]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise MeasurementError("the input is not monotonic")

    sign = -1.0 if output_falls else 1.0
    crossings = [k for k in range(count - 1)
                 if sign * (outputs[k] - level) < 0 <= sign * (outputs[k + 1] - level)]
    against = [k for k in range(count - 1)
               if sign * (outputs[k] - level) >= 0 > sign * (outputs[k + 1] - level)]
    if sign * (outputs[0] - level) >= 0:
        raise MeasurementError("the output starts past the level")
    if not crossings:
        raise MeasurementError("the output never crosses the level")
    if len(crossings) > 1 or against:
        raise MeasurementError("the output crosses the level more than once")

    k = crossings[0]
    fraction = (level - outputs[k]) / (outputs[k + 1] - outputs[k])
    value = inputs[k] + fraction * (inputs[k + 1] - inputs[k])
    return Trip(value, p[k] if p is not None else math.nan, n[k] if n is not None else math.nan)


def split_triangle(record, key="input"):
    """The rising and falling halves of a record whose input goes up once and then down once.

    The halves meet at the largest input, and each keeps that sample. The input must be monotonic on
    either side of it, which find_trip checks.
    """
    inputs = record[key]
    count = len(inputs)
    if count < 5 or any(len(column) != count for column in record.values()):
        raise MeasurementError("the record needs 5 samples or more, with columns of equal length")
    peak = max(range(count), key=lambda k: inputs[k])
    if peak < 2 or peak > count - 3:
        raise MeasurementError("the input peaks at an end of the record, so it is not a triangle")
    rising = {name: list(column[:peak + 1]) for name, column in record.items()}
    falling = {name: list(column[peak:]) for name, column in record.items()}
    return rising, falling


def hysteresis(rising, falling, vdd, key="input"):
    """VHL from the half with the input rising (output falls) and VLH from the half with it falling (output rises).

    Each half is a dict of equal-length columns holding the input under key, the output under 'out' and,
    where recorded, the inner nodes under 'p' and 'n'.
    """
    if not vdd > 0:
        raise MeasurementError("supply must be positive")
    level = 0.5 * vdd
    if rising[key][0] > rising[key][-1]:
        raise MeasurementError("the VHL half must raise the input")
    if falling[key][0] < falling[key][-1]:
        raise MeasurementError("the VLH half must lower the input")
    high_to_low = find_trip(rising[key], rising["out"], level, True, rising.get("p"), rising.get("n"))
    low_to_high = find_trip(falling[key], falling["out"], level, False, falling.get("p"), falling.get("n"))
    return high_to_low, low_to_high
