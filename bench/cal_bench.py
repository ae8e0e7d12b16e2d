"""The recalibration engine and its latch bank around the behavioural model, case by case.

The parts are the model with its parameters from the block testbenches at 27 C and at 70 C. A fast and a
slow part are the typical one with every current scaled (CURRENT_SCALE), which moves f(0) to that of the
fast and the slow corner; their trips and delays stay typical. The parts that depart from the period
equation are the typical one with its base current read as BASE_UNITS of the 44 units, or with its trigger
delays scaled by DELAY_SCALE."""

import dataclasses
import re
import subprocess
import sys
from dataclasses import dataclass

from bench import model, model_blocks
from prodtest import spice
from prodtest.procedure import TrimError, trim

BENCH = spice.ROOT / "build" / "cal_bench" / "kusnap_cal_bench"

# f(0) at 27 C and 0.60 V: 27.64 kHz at fast and 17.96 kHz at slow against 22.48 kHz at tt (bracket)
CURRENT_SCALE = {"fast": 1.23, "slow": 0.80}

# a fast part at 70 C and 0.57 V whose f(0) lies above 32.0 kHz; it was trimmed to code 0, which reads
# within the first count's 12 %
HOT_F0_KHZ = 33.0

BASE_UNITS = (40, 52)
DELAY_SCALE = 2.0

# the engine counts 2000 clock edges at 32.0 kHz, so one count is 16 Hz; where the two codes around the
# target lie within two counts of the same distance from it, the engine may keep either
TIE_HZ = 32.0

RESULT = re.compile(r"^result (\S+) done (\d) failed (\d) out_of_range (\d) trim (\d+) latched (\d+)$")
SEGMENT = re.compile(r"^segment code (\d+) from_ns (\S+) to_ns (\S+)$")
FIGURE = re.compile(r"^(busy_edges|bench_errors) = (\d+)$")


class BenchError(RuntimeError):
    """The bench did not run, or its output can't be read."""


@dataclass
class Outcome:
    name: str
    done: int
    failed: int
    out_of_range: int
    trim: int
    latched: int
    busy_edges: int
    bench_errors: int
    segments: list


def parse(text):
    """The one result of a run, its figures and the codes that trim held while busy."""
    results = [RESULT.match(line.strip()) for line in text.splitlines()]
    results = [match for match in results if match]
    figures = {}
    segments = []
    for line in text.splitlines():
        line = line.strip()
        match = FIGURE.match(line)
        if match:
            if match[1] in figures:
                raise BenchError(f"{match[1]} printed twice")
            figures[match[1]] = int(match[2])
        match = SEGMENT.match(line)
        if match:
            start, stop = float(match[2]), float(match[3])
            if not 0.0 <= start <= stop:
                raise BenchError(f"segment of code {match[1]} runs from {start} ns to {stop} ns")
            segments.append((int(match[1]), start * 1e-9, stop * 1e-9))
    if len(results) != 1:
        raise BenchError(f"{len(results)} result lines, one expected")
    missing = [name for name in ("busy_edges", "bench_errors") if name not in figures]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the bench's output")
    result = results[0]
    return Outcome(result[1], int(result[2]), int(result[3]), int(result[4]), int(result[5]), int(result[6]),
                   figures["busy_edges"], figures["bench_errors"], segments)


def expected_edges(segments, periods):
    """Clock edges that the model gives over the busy segments, each at its code's period."""
    return sum((stop - start) / periods[code] for code, start, stop in segments)


def scaled(parameters, factor):
    """The same part with every current multiplied by factor, and the compression to match."""
    part = dataclasses.replace(parameters)
    part.charge = {group: tuple(factor * value for value in values) for group, values in parameters.charge.items()}
    part.discharge = {group: tuple(factor * value for value in values)
                      for group, values in parameters.discharge.items()}
    part.compression = {table: kappa / factor for table, kappa in parameters.compression.items()}
    return part


def procedure_outcome(periods):
    """What the engine must end with on the model's periods: done with the production procedure's codes
    (procedure_codes), out_of_range with the end code beyond which 32.0 kHz lies, or failed."""
    try:
        trim(lambda code: periods[code])
    except TrimError as error:
        if "outside the trim range" in str(error):
            return "out_of_range", {0 if 1 / periods[0] > 32000.0 else 63}
        return "failed", None
    return "done", procedure_codes(periods)


def procedure_codes(periods):
    """The codes that the engine may keep on the model's periods: the production procedure's, and its
    other code near the target where the two tie within TIE_HZ. None where the procedure fails."""
    try:
        result = trim(lambda code: periods[code])
    except TrimError:
        return None
    codes = {result.code}
    error = abs(result.frequency_hz - result.target_hz)
    for code, hertz in result.readings.items():
        if code not in (0, 63, result.code) and abs(abs(hertz - result.target_hz) - error) <= TIE_HZ:
            codes.add(code)
    return codes


def nearest_code(periods):
    """The code whose period lies nearest 1 / 32.0 kHz, the production code of a part that the procedure rejects."""
    return min(periods, key=lambda code: abs(1 / periods[code] - 32000.0))


def run_case(name, parameters, production, folder, garble="none"):
    if not BENCH.exists():
        raise BenchError(f"{BENCH} is not built: run make model")
    done = subprocess.run([str(BENCH), *parameters.plusargs(), f"+case={name}", f"+production={production}",
                           f"+garble={garble}"], capture_output=True, text=True, timeout=600)
    (folder / f"cal_{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"{name}: the bench stopped with exit code {done.returncode}")
    return parse(done.stdout)


def judge(outcome, expect, codes, production, periods):
    """The failed checks of one case: its outcome, its code, and its clock edges while busy."""
    failures = []
    if outcome.bench_errors:
        failures.append(f"{outcome.bench_errors} errors seen by the bench")
    if expect == "done":
        if not (outcome.done and not outcome.failed and not outcome.out_of_range and outcome.trim in codes):
            failures.append(f"expected code {sorted(codes)}, got done {outcome.done} failed {outcome.failed} "
                            f"out_of_range {outcome.out_of_range} trim {outcome.trim}")
    elif expect == "out_of_range":
        if not (outcome.done and outcome.out_of_range and not outcome.failed and outcome.trim in codes):
            failures.append(f"expected code {sorted(codes)} clamped, got done {outcome.done} "
                            f"failed {outcome.failed} out_of_range {outcome.out_of_range} trim {outcome.trim}")
    elif expect == "failed":
        if not (outcome.failed and not outcome.done and outcome.trim == production):
            failures.append(f"expected a failure and code {production}, got done {outcome.done} "
                            f"failed {outcome.failed} trim {outcome.trim}")
    else:
        raise ValueError(f"no such expectation: {expect}")
    if outcome.latched != outcome.trim:
        failures.append(f"trim {outcome.trim} is not the latched {outcome.latched}")
    if not outcome.segments:
        failures.append("no busy segment")
    else:
        wanted = expected_edges(outcome.segments, periods)
        if abs(outcome.busy_edges - wanted) > len(outcome.segments) + 2:
            failures.append(f"{outcome.busy_edges} clock edges while busy, the model gives {wanted:.1f}")
    return failures


def base_part(parameters, units):
    """The same part with its base current, charging and discharging, read as units of the 44."""
    part = dataclasses.replace(parameters)
    part.charge = dict(parameters.charge, base=tuple(value * units / 44 for value in parameters.charge["base"]))
    part.discharge = dict(parameters.discharge,
                          base=tuple(value * units / 44 for value in parameters.discharge["base"]))
    return part


def delayed_part(parameters, factor):
    """The same part with both trigger delays multiplied by factor, which changes the delay share of the period."""
    part = dataclasses.replace(parameters)
    part.td_rise = tuple(factor * value for value in parameters.td_rise)
    part.td_fall = tuple(factor * value for value in parameters.td_fall)
    return part


def hot_part(parameters):
    """The part scaled until the model's f(0) reads HOT_F0_KHZ."""
    factor = 1.0
    for _ in range(4):
        part = scaled(parameters, factor)
        f0 = 1e-3 / model.sweep(part.plusargs())[0]
        factor *= HOT_F0_KHZ / f0
    return scaled(parameters, factor)


def main():
    try:
        setup = spice.Setup.from_environment()
        typical = {27: model_blocks.measure(setup, 27.0, 0.60, prefix="cal"),
                   70: model_blocks.measure(setup, 70.0, 0.60, prefix="cal")}
        hot = hot_part(model_blocks.measure(setup, 70.0, 0.57, prefix="cal"))

        # name: (part, its twin at the production insertion, garbled sleep clock, expected outcome)
        parts = {}
        for kind, factor in (("typical", 1.0), ("fast", CURRENT_SCALE["fast"]), ("slow", CURRENT_SCALE["slow"])):
            twin = scaled(typical[27], factor)
            for temp in (27, 70):
                parts[f"{kind}_{temp}"] = (scaled(typical[temp], factor), twin, "none", None)
        for units in BASE_UNITS:
            part = base_part(typical[27], units)
            parts[f"base_{units}"] = (part, part, "none", None)
        part = delayed_part(typical[27], DELAY_SCALE)
        parts["delay_share"] = (part, part, "none", None)
        parts["out_of_range_hot"] = (hot, None, "none", ("out_of_range", {0}))
        parts["garbled"] = (typical[27], typical[27], "stuck", ("failed", None))
        parts["chatter"] = (typical[27], typical[27], "chatter", None)
        parts["domain_off"] = (typical[27], typical[27], "none", None)
        for kind in ("slow", "fast"):
            twin = scaled(typical[27], CURRENT_SCALE[kind])
            parts[f"doubled_{kind}"] = (twin, twin, "double", ("failed", None))
            parts[f"halved_{kind}"] = (twin, twin, "half", ("failed", None))

        failures = 0
        for name, (part, twin, garble, expected) in parts.items():
            periods = model.sweep(part.plusargs())
            if twin is None:
                production = 0
            else:
                twin_periods = model.sweep(twin.plusargs())
                codes = procedure_codes(twin_periods)
                production = nearest_code(twin_periods) if codes is None else min(codes)
            expect, codes = expected or procedure_outcome(periods)
            outcome = run_case(name, part, production, setup.folder, garble)
            found = judge(outcome, expect, codes, production, periods)
            for failure in found:
                print(f"{name}: {failure}")
            print(f"case {name}: production {production}, expected {expect}, trim {outcome.trim}, "
                  f"codes on trim while busy {[code for code, _, _ in outcome.segments]}, {len(found)} failed checks")
            failures += len(found)
        print(f"cases = {len(parts)}")
        print(f"failures = {failures}")
    except (spice.SimulationError, model.ModelError, BenchError) as error:
        print(f"cal_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
