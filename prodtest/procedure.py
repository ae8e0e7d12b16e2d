"""Production trim of the Kusnap timer at one insertion (27 C, 0.60 V)."""

import math
from dataclasses import dataclass, field

FIRST_CODE = 0
LAST_CODE = 63
RATIO_RANGE = (2.0, 2.5)
BASE_UNITS = 44

# the step measured between the two codes read near the target, against the period equation's
STEP_RANGE = (0.5, 2.0)

# the kept code's distance from the target, in the period equation's local step. The nearer of two
# bracketing codes lies within half of their measured step, and a healthy part's step exceeds the
# equation's by a few per cent, so half of the equation's step failed parts whose target fell midway.
KEPT_RANGE = 0.75


class TrimError(Exception):
    """The part or its readings can't be trimmed; the message says why."""


@dataclass
class TrimResult:
    code: int
    frequency_hz: float
    target_hz: float
    readings: dict = field(default_factory=dict)

    @property
    def error_pct(self):
        return 100.0 * (self.frequency_hz / self.target_hz - 1.0)


def frequency(code, period):
    """The frequency of one period reading, refusing anything that is not a positive finite number of seconds."""
    if period is None:
        raise TrimError(f"code {code}: no period reading")
    if isinstance(period, bool):
        raise TrimError(f"code {code}: period reading {period!r} is not a number")
    try:
        seconds = float(period)
    except (TypeError, ValueError):
        raise TrimError(f"code {code}: period reading {period!r} is not a number") from None
    if math.isnan(seconds) or math.isinf(seconds):
        raise TrimError(f"code {code}: period reading {period!r} is not finite")
    if seconds <= 0.0:
        raise TrimError(f"code {code}: period reading {period!r} is not positive")
    return 1.0 / seconds


def period_equation(period_first, period_last):
    """a and b of the period equation T = a / (BASE_UNITS + code) + b through the readings at the two end codes.

    The charging current is proportional to BASE_UNITS + code, so the ramp time goes as
    1 / (BASE_UNITS + code), and the trigger and buffer delays add a constant b.
    """
    a = (period_first - period_last) / (1.0 / (BASE_UNITS + FIRST_CODE) - 1.0 / (BASE_UNITS + LAST_CODE))
    return a, period_first - a / (BASE_UNITS + FIRST_CODE)


def trim(measure_period, target_hz=32000.0):
    """Measure codes 0 and 63, interpolate, measure the neighbour across the target, and keep the nearer code.

    The interpolation follows the period equation through the end codes (period_equation), which holds the
    trigger's delays as well as the ramp. The two codes read near the target must bracket it, the step
    between them must lie within STEP_RANGE of the step that the same equation predicts there, and the kept
    code must lie within KEPT_RANGE of the equation's local step at that code.
    """
    readings = {}

    def read(code):
        if code not in readings:
            readings[code] = frequency(code, measure_period(code))
        return readings[code]

    low, high = read(FIRST_CODE), read(LAST_CODE)

    # range checks
    if high <= low:
        raise TrimError(f"reversed code slope: f({LAST_CODE}) = {high:.1f} Hz is not above f({FIRST_CODE}) = {low:.1f} Hz")
    ratio = high / low
    if not RATIO_RANGE[0] <= ratio <= RATIO_RANGE[1]:
        raise TrimError(f"f({LAST_CODE})/f({FIRST_CODE}) = {ratio:.3f} lies outside {RATIO_RANGE[0]} to {RATIO_RANGE[1]}")
    if not low <= target_hz <= high:
        raise TrimError(f"target {target_hz:.1f} Hz lies outside the trim range {low:.1f} to {high:.1f} Hz")

    # interpolated code, on the period equation; the range check above keeps 1 / target_hz above b
    a, b = period_equation(1.0 / low, 1.0 / high)

    def predicted_hz(code):
        return 1.0 / (a / (BASE_UNITS + code) + b)

    exact = a / (1.0 / target_hz - b) - BASE_UNITS
    code = min(LAST_CODE, max(FIRST_CODE, round(exact)))
    middle = read(code)

    if middle == target_hz:
        return TrimResult(code, middle, target_hz, dict(readings))

    # neighbour across the target, always inside the range because the end codes bracket the target
    neighbour = code + (1 if middle < target_hz else -1)
    other = read(neighbour)
    below, above = sorted((middle, other))
    if not below <= target_hz <= above:
        raise TrimError(f"codes {code} and {neighbour} read {middle:.1f} and {other:.1f} Hz, "
                        f"which do not bracket {target_hz:.1f} Hz")

    # a reading garbled by a factor of two can still bracket the target, but not with the right step
    measured_step = above - below
    predicted_step = abs(predicted_hz(neighbour) - predicted_hz(code))
    if not STEP_RANGE[0] * predicted_step <= measured_step <= STEP_RANGE[1] * predicted_step:
        raise TrimError(f"codes {code} and {neighbour} read {middle:.1f} and {other:.1f} Hz, a step of "
                        f"{measured_step:.1f} Hz against {predicted_step:.1f} Hz from the period equation")

    # nearer code, within KEPT_RANGE of the step that the period equation predicts there
    kept, kept_hz = min((code, middle), (neighbour, other), key=lambda pair: abs(pair[1] - target_hz))
    step = predicted_hz(kept + 1) - predicted_hz(kept)
    if abs(kept_hz - target_hz) > KEPT_RANGE * step:
        raise TrimError(f"code {kept} reads {kept_hz:.1f} Hz, more than {KEPT_RANGE} of a local step "
                        f"({step:.1f} Hz) from {target_hz:.1f} Hz")
    return TrimResult(kept, kept_hz, target_hz, dict(readings))
