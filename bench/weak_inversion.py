"""Weak-inversion slope factor and I0 from a gate sweep, and the EKV trip points of the six-transistor trigger.

The trip points are equations (8) and (12) of Weak Inversion Model of an Inverting CMOS Schmitt Trigger
(Nowbahari, Marchetti and Azadmehr, ICCCAS 2022, section II).
"""

import math
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class FitError(ValueError):
    """The sweep can't give a weak-inversion fit."""


@dataclass(frozen=True)
class Device:
    """Slope factor n and I0, the current at VGS = 0 extrapolated from the exponential region."""

    n: float
    i0: float


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def fit(vgs, current, phi, low, high, tolerance=0.03):
    """Least-squares line through ln(Id) against VGS for low <= VGS <= high.

    The fit fails when fewer than 5 samples fall in the window, a current is not positive, or a sample
    leaves the line by more than tolerance in ln(Id), because the device is then not in weak inversion.
    """
    if len(vgs) != len(current):
        raise FitError("VGS and Id need the same length")
    points = [(v, i) for v, i in zip(vgs, current) if low <= v <= high]
    if len(points) < 5:
        raise FitError(f"{len(points)} samples between {low} and {high} V, need 5")
    if any(not (i > 0 and math.isfinite(i)) for _, i in points):
        raise FitError("a current in the window is not a positive number")
    xs = [v for v, _ in points]
    ys = [math.log(i) for _, i in points]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise FitError("VGS does not vary in the window")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    intercept = mean_y - slope * mean_x
    worst = max(abs(y - (intercept + slope * x)) for x, y in zip(xs, ys))
    if worst > tolerance:
        raise FitError(f"ln(Id) leaves the line by {worst:.3f}, not weak inversion")
    if slope <= 0:
        raise FitError("current does not rise with VGS")
    return Device(1.0 / (slope * phi), math.exp(intercept))


def vhl(vdd, phi, n_n, n_p, i0_n2, i0_p1, i0_n6):
    """Equation (8): the input at which the output falls."""
    bracket = math.log(i0_n2 / i0_p1) + n_n * math.log(i0_n6 / i0_p1)
    return n_n * (vdd * (1 + n_n) - n_p * phi * bracket) / (n_n * n_n + n_n + n_p)


def vlh(vdd, phi, n_n, n_p, i0_n2, i0_p1, i0_p5):
    """Equation (12): the input at which the output rises."""
    bracket = n_p * math.log(i0_n2 / i0_p5) + math.log(i0_n2 / i0_p1)
    return n_n * (vdd - n_p * phi * bracket) / (n_p * n_p + n_p + n_n)


def log_lambda(i0_n2, i0_p1, i0_n6, i0_p5):
    """ln of (I0,n2 * I0,p1) / (I0,n6 * I0,p5), the sizing term of the hysteresis."""
    return math.log(i0_n2 * i0_p1 / (i0_n6 * i0_p5))
