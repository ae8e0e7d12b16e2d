import math

import pytest

from bench.weak_inversion import FitError, fit, log_lambda, thermal_voltage, vhl, vlh

PHI = thermal_voltage(27.0)


def sweep(n, i0, points=31, top=0.3):
    vgs = [top * k / (points - 1) for k in range(points)]
    return vgs, [i0 * math.exp(v / (n * PHI)) for v in vgs]


def test_thermal_voltage():
    assert PHI == pytest.approx(0.025865, rel=1e-4)
    assert thermal_voltage(70.0) / thermal_voltage(0.0) == pytest.approx(343.15 / 273.15)


@pytest.mark.parametrize("n, i0", [(1.3, 5e-13), (1.7, 4e-11)])
def test_fit_recovers_slope_and_intercept(n, i0):
    device = fit(*sweep(n, i0), PHI, 0.10, 0.25)
    assert device.n == pytest.approx(n, rel=1e-6)
    assert device.i0 == pytest.approx(i0, rel=1e-6)


def test_fit_rejects_a_bend():
    vgs, current = sweep(1.4, 1e-12)
    bent = [i * (1 + 20 * max(0.0, v - 0.18) ** 1) for v, i in zip(vgs, current)]
    with pytest.raises(FitError, match="not weak inversion"):
        fit(vgs, bent, PHI, 0.10, 0.25, tolerance=0.03)


@pytest.mark.parametrize("current, message", [([0.0] * 31, "positive"), ([float("nan")] * 31, "positive")])
def test_fit_rejects_bad_currents(current, message):
    with pytest.raises(FitError, match=message):
        fit(sweep(1.4, 1e-12)[0], current, PHI, 0.10, 0.25)


def test_fit_rejects_a_window_without_samples():
    with pytest.raises(FitError, match="samples"):
        fit(*sweep(1.4, 1e-12), PHI, 0.40, 0.50)


def test_fit_rejects_a_falling_current():
    vgs, current = sweep(1.4, 1e-12)
    with pytest.raises(FitError):
        fit(vgs, list(reversed(current)), PHI, 0.10, 0.25)


def test_vhl_matches_the_reference_example():
    # section iii of the reference: n = 1.25 and 1.3, vth 515.8 and -731.3 mv, beta 160 and 908 ua/v2,
    # pfets alike and nfets alike, 0.60 v, model vhl 317 mv
    phi = thermal_voltage(27.0)
    i0_p = 2 * 1.3 * 908e-6 * phi ** 2 * math.exp(-0.7313 / (1.3 * phi))
    i0_n = 2 * 1.25 * 160e-6 * phi ** 2 * math.exp(-0.5158 / (1.25 * phi))
    assert vhl(0.6, phi, 1.25, 1.3, i0_n, i0_p, i0_n) == pytest.approx(0.317, abs=1.5e-3)


def test_equal_currents_leave_only_slope_factors():
    n = 1.4
    assert vhl(0.6, PHI, n, n, 1e-12, 1e-12, 1e-12) == pytest.approx(0.6 * (1 + n) / (n + 2))
    assert vlh(0.6, PHI, n, n, 1e-12, 1e-12, 1e-12) == pytest.approx(0.6 / (n + 2))


def test_hysteresis_follows_the_closed_form():
    n = 1.4
    i0 = {"n2": 4e-12, "p1": 4e-11, "n6": 5e-13, "p5": 4e-12}
    spread = vhl(0.6, PHI, n, n, i0["n2"], i0["p1"], i0["n6"]) - vlh(0.6, PHI, n, n, i0["n2"], i0["p1"], i0["p5"])
    logarithm = log_lambda(i0["n2"], i0["p1"], i0["n6"], i0["p5"])
    assert logarithm == pytest.approx(math.log(4e-12 * 4e-11 / (5e-13 * 4e-12)))
    assert spread == pytest.approx(n / (n + 2) * 0.6 + n * n / (n + 2) * PHI * logarithm)


def test_stronger_pfet_raises_both_trips():
    base = (0.6, PHI, 1.36, 1.6, 4e-12)
    assert vhl(*base, 8e-11, 5e-13) > vhl(*base, 4e-11, 5e-13)
    assert vlh(*base, 8e-11, 4e-12) > vlh(*base, 4e-11, 4e-12)
