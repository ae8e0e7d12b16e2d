"""Production trim of the Kusnap timer at one insertion (27 C, 0.60 V)."""

import math
from dataclasses import dataclass, field

FIRST_CODE = 0
LAST_CODE = 63
RATIO_RANGE = (2.0, 2.5)
BASE_UNITS = 44

# the step measured between the two codes that bracket the target, against the period equation's
STEP_RANGE = (0.5, 2.0)

# codes read beyond the interpolated one, walking toward the target, before the part fails. A part whose
# base or delay share departs from the equation lands up to two codes off.
MAX_STEPS = 3

# the kept code's measured error, the trimmed_frequency row
KEPT_PCT = 1.5

# a reading exactly at the limit (a count of 2030 of 2000 in the engine) passes, although the period
# read back as a frequency can land a few parts in 1e15 beyond it
ROUNDING = 1e-9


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
    """Measure codes 0 and 63, interpolate, walk toward the target until two codes bracket it, and keep the
    nearer of the two.

    The interpolation follows the period equation through the end codes (period_equation), which holds the
    trigger's delays as well as the ramp. The walk reads at most MAX_STEPS codes beyond the interpolated
    one, and every reading must move toward the target. The step between the bracketing codes must lie
    within STEP_RANGE of the step that the same equation predicts there, and the kept code's measured error
    must lie within KEPT_PCT.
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
    hertz = read(code)
    if hertz == target_hz:
        return TrimResult(code, hertz, target_hz, dict(readings))

    # walk toward the target; the end codes bracket it, so the walk never leaves the range
    direction = 1 if hertz < target_hz else -1
    for _ in range(MAX_STEPS):
        neighbour = code + direction
        other = read(neighbour)
        if (other - hertz) * direction <= 0:
            raise TrimError(f"codes {code} and {neighbour} read {hertz:.1f} and {other:.1f} Hz, "
                            f"which do not rise with the code")
        if (other - target_hz) * direction >= 0:
            break
        code, hertz = neighbour, other
    else:
        raise TrimError(f"{MAX_STEPS} codes beyond the interpolated one, code {code} still reads "
                        f"{hertz:.1f} Hz, short of {target_hz:.1f} Hz")

    # a reading garbled by a factor of two can still bracket the target, but not with the right step
    measured_step = abs(other - hertz)
    predicted_step = abs(predicted_hz(neighbour) - predicted_hz(code))
    if not STEP_RANGE[0] * predicted_step <= measured_step <= STEP_RANGE[1] * predicted_step:
        raise TrimError(f"codes {code} and {neighbour} read {hertz:.1f} and {other:.1f} Hz, a step of "
                        f"{measured_step:.1f} Hz against {predicted_step:.1f} Hz from the period equation")

    # nearer code, the one read first on a tie, within KEPT_PCT of the target
    kept, kept_hz = min((code, hertz), (neighbour, other), key=lambda pair: abs(pair[1] - target_hz))
    error_pct = 100.0 * (kept_hz / target_hz - 1.0)
    if abs(error_pct) > KEPT_PCT + ROUNDING:
        raise TrimError(f"code {kept} reads {kept_hz:.1f} Hz, {error_pct:+.2f} % from {target_hz:.1f} Hz, "
                        f"outside {KEPT_PCT} %")
    return TrimResult(kept, kept_hz, target_hz, dict(readings))
