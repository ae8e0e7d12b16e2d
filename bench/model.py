"""The behavioural model's 64-code sweep and its en cases, and the figures read from them."""

import math
import re
import subprocess
import sys
from dataclasses import dataclass

from bench import model_blocks
from prodtest import spice

SWEEP = spice.ROOT / "build" / "model" / "kusnap_sweep"
ENABLE = spice.ROOT / "build" / "model" / "kusnap_enable"
CODES = range(64)
LINE = re.compile(r"^code (\d+) period_ns (\S+)$")

# the parameter file that the model_params bench writes in its folder, which model/write_params.py copies
PARAMS_FILE = "kusnap_model.args"

# the en testbench rises en four times and prints one period
ENABLE_RISES = 4
ENABLE_LINE = re.compile(r"^(first_edge_ns|period_ns|edges_disabled|high_disabled|high_after_fall) (\S+)$")


class ModelError(RuntimeError):
    """The model did not run, or its output can't be read."""


def periods_from_output(text, codes=CODES):
    """{code: period in s} from the sweep's lines; every code must appear exactly once with a positive,
    finite period, and no other code may appear."""
    periods = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        code = int(match[1])
        try:
            period = float(match[2]) * 1e-9
        except ValueError:
            raise ModelError(f"code {code}: period {match[2]!r} is not a number") from None
        if code in periods:
            raise ModelError(f"code {code} appears twice")
        if not (math.isfinite(period) and period > 0):
            raise ModelError(f"code {code}: period {period!r} s is not a positive number")
        periods[code] = period
    missing = [code for code in codes if code not in periods]
    extra = [code for code in periods if code not in codes]
    if missing or extra:
        raise ModelError(f"the sweep lacks codes {missing} and has unexpected codes {extra}")
    return periods


def simulate(binary, plusargs, folder=None, log="model_sweep.log"):
    if not binary.exists():
        raise ModelError(f"{binary} is not built: run make model")
    done = subprocess.run([str(binary), *plusargs], capture_output=True, text=True, cwd=folder, timeout=120)
    if folder is not None:
        (folder / log).write_text(" ".join(plusargs) + "\n" + done.stdout + done.stderr)
    if done.returncode:
        raise ModelError(f"the model stopped with exit code {done.returncode}: {done.stderr.strip()[-300:]}")
    return done.stdout


def sweep(plusargs, binary=SWEEP, folder=None):
    """The model's period at every code, from its compiled sweep."""
    return periods_from_output(simulate(binary, plusargs, folder))


@dataclass(frozen=True)
class EnableCases:
    """What the en testbench saw at one code: the time (s) from each rise of en to the first rising clk
    edge, the settled period (s), and the counts of faults while en was low."""

    first_edges: tuple
    period: float
    edges_disabled: int
    high_disabled: int
    high_after_fall: int


def enable_from_output(text):
    """The en testbench's figures; each count and the period must appear once, and every first edge."""
    found = {}
    for line in text.splitlines():
        match = ENABLE_LINE.match(line.strip())
        if match:
            found.setdefault(match[1], []).append(match[2])
    counts = {"first_edge_ns": ENABLE_RISES, "period_ns": 1, "edges_disabled": 1, "high_disabled": 1,
              "high_after_fall": 1}
    for name, count in counts.items():
        if len(found.get(name, [])) != count:
            raise ModelError(f"the en testbench printed {name} {len(found.get(name, []))} times, not {count}")
    try:
        times = [float(text) * 1e-9 for text in found["first_edge_ns"] + found["period_ns"]]
        faults = [int(found[name][0]) for name in ("edges_disabled", "high_disabled", "high_after_fall")]
    except ValueError as error:
        raise ModelError(f"the en testbench printed a figure that is not a number: {error}") from None
    if not all(math.isfinite(time) and time > 0 for time in times):
        raise ModelError(f"the en testbench's times {times} are not all positive")
    return EnableCases(tuple(times[:-1]), times[-1], *faults)


def enable_cases(plusargs, code, binary=ENABLE, folder=None):
    """The model's en cases at one code."""
    return enable_from_output(simulate(binary, [*plusargs, f"+code={code}"], folder, f"model_enable_{code}.log"))


def min_step_pct(periods):
    """The smallest rise of frequency from one code to the next, in %, over consecutive codes."""
    codes = sorted(periods)
    if len(codes) < 2 or codes != list(range(codes[0], codes[-1] + 1)):
        raise ModelError(f"codes {codes} are not a run of at least two consecutive codes")
    steps = [100.0 * (periods[code] / periods[code + 1] - 1.0) for code in codes[:-1]]
    return min(steps)


def carry_step_pct(periods):
    """The rise of frequency from code 31 to code 32, in %, where b5 alone takes over from b0 to b4."""
    try:
        low, high = periods[31], periods[32]
    except KeyError:
        raise ModelError(f"the sweep lacks code 31 or 32: codes {sorted(periods)}") from None
    for code, period in ((31, low), (32, high)):
        if not (isinstance(period, (int, float)) and math.isfinite(period) and period > 0):
            raise ModelError(f"code {code}: period {period!r} s is not a positive number")
    return 100.0 * (low / high - 1.0)


def end_ratio(periods):
    """f(63) / f(0), which the production procedure needs within 2.0 to 2.5."""
    return periods[0] / periods[63]


def write_params(path, parameters, setup):
    """A parameter file for +kusnap_params: the corner on a comment line, then one plusarg a line."""
    lines = [f"# {setup.process}, {setup.vdd:g} V, {setup.temp:g} C", *parameters.plusargs()]
    path.write_text("\n".join(lines) + "\n")


def first_edge_errors(cases, parameters):
    """The model's first edge against the transistors' at codes 0 and 63, in %."""
    return [100.0 * (cases[code].first_edges[0] / edge - 1.0) for code, edge in zip((0, 63), parameters.first_edges)]


def main():
    """The model_params bench: the parameters at the corner's own supply and temperature, written to
    PARAMS_FILE, and the model's sweep ends and en cases run from that file."""
    try:
        setup = spice.Setup.from_environment()
        parameters = model_blocks.measure(setup, first_edge=True)
        path = setup.folder / PARAMS_FILE
        write_params(path, parameters, setup)
        loaded = [f"+kusnap_params={path}"]
        periods = sweep(loaded, folder=setup.folder)
        cases = {code: enable_cases(loaded, code, folder=setup.folder) for code in (0, 63)}
        errors = first_edge_errors(cases, parameters)
    except (spice.SimulationError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"f_code0_khz = {1e-3 / periods[0]:.4f}")
    print(f"f_code63_khz = {1e-3 / periods[63]:.4f}")
    for code in (0, 63):
        print(f"wake_us = {parameters.wake[code // 63] * 1e6:.3f}")
    for code in (0, 63):
        print(f"first_edge_transistors_us = {parameters.first_edges[code // 63] * 1e6:.3f}")
    for code in (0, 63):
        for edge in cases[code].first_edges:
            print(f"first_edge_us = {edge * 1e6:.3f}")
    for error in errors:
        print(f"first_edge_err_pct = {error:.4f}")
    faults = sum(case.edges_disabled + case.high_disabled + case.high_after_fall for case in cases.values())
    print(f"en_faults = {faults}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
