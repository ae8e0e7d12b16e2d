"""The behavioural model's 64-code sweep, and the figures read from it."""

import math
import re
import subprocess

from prodtest import spice

SWEEP = spice.ROOT / "build" / "model" / "kusnap_sweep"
CODES = range(64)
LINE = re.compile(r"^code (\d+) period_ns (\S+)$")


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


def sweep(plusargs, binary=SWEEP, folder=None):
    """The model's period at every code, from its compiled sweep."""
    if not binary.exists():
        raise ModelError(f"{binary} is not built: run make model")
    done = subprocess.run([str(binary), *plusargs], capture_output=True, text=True, cwd=folder, timeout=120)
    if folder is not None:
        (folder / "model_sweep.log").write_text(" ".join(plusargs) + "\n" + done.stdout + done.stderr)
    if done.returncode:
        raise ModelError(f"the model stopped with exit code {done.returncode}: {done.stderr.strip()[-300:]}")
    return periods_from_output(done.stdout)


def min_step_pct(periods):
    """The smallest rise of frequency from one code to the next, in %, over consecutive codes."""
    codes = sorted(periods)
    if len(codes) < 2 or codes != list(range(codes[0], codes[-1] + 1)):
        raise ModelError(f"codes {codes} are not a run of at least two consecutive codes")
    steps = [100.0 * (periods[code] / periods[code + 1] - 1.0) for code in codes[:-1]]
    return min(steps)


def end_ratio(periods):
    """f(63) / f(0), which the production procedure needs within 2.0 to 2.5."""
    return periods[0] / periods[63]
