import math

import pytest

from bench.biaspath import body, current, from_currents
from prodtest.spice import SimulationError


def exponential(slope, points, scale=20e-9):
    return {point: scale * math.exp(slope * point) for point in points}


def test_known_coefficients():
    supply = exponential(1.3, (0.57, 0.63))
    temperature = exponential(500e-6, (0.0, 70.0))
    slope, drift = from_currents(supply, temperature)
    assert slope == pytest.approx(1.3, rel=1e-9)
    assert drift == pytest.approx(500, rel=1e-9)


def test_falling_current_gives_negative_signs():
    slope, drift = from_currents(exponential(-0.8, (0.57, 0.63)), exponential(-2000e-6, (0.0, 70.0)))
    assert slope == pytest.approx(-0.8)
    assert drift == pytest.approx(-2000)


def test_order_of_points_does_not_matter():
    supply = {0.63: 21e-9, 0.57: 19.5e-9}
    temperature = {70.0: 30e-9, 0.0: 18e-9}
    forward = from_currents(dict(sorted(supply.items())), dict(sorted(temperature.items())))
    backward = from_currents(supply, temperature)
    assert forward == pytest.approx(backward)
    assert forward[0] == pytest.approx(math.log(21 / 19.5) / 0.06)


@pytest.mark.parametrize("supply", [{0.57: 20e-9}, {0.57: 20e-9, 0.63: 0.0}, {0.57: float("nan"), 0.63: 20e-9},
                                    {0.57: -20e-9, 0.63: 20e-9}])
def test_bad_points_fail(supply):
    with pytest.raises(ValueError):
        from_currents(supply, {0.0: 18e-9, 70.0: 30e-9})


def test_missing_or_dead_current_fails():
    with pytest.raises(SimulationError):
        current({"other": 1.0}, "run")
    with pytest.raises(SimulationError):
        current({"icharge": 0.0}, "run")
    assert current({"icharge": -2.1e-8}, "run") == pytest.approx(2.1e-8)


def test_code_sets_the_trim_pins():
    text = body(0.6, 25)
    assert "rt0 ens trim0" in text and "rt3 ens trim3" in text and "rt4 ens trim4" in text
    assert "rt1 0 trim1" in text and "rt5 0 trim5" in text
    with pytest.raises(ValueError):
        body(0.6, 64)
