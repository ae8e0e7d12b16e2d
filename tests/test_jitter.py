import math

import pytest

from bench.jitter import JitterError, input_noise, period_jitter
from prodtest.spice import parse_values

LOG = """
hl_gain = 2.500000e+01
hl_onoise_v = 2.500000e-03
lh_gain = 1.000000e+01
lh_onoise_v = 1.000000e-03
"""


def test_a_known_period():
    # 100 uV at each trip on a 20 mV/us ramp is 5 ns a trip; the period is 20 us
    sigma, period = period_jitter(100e-6, 100e-6, 20e-9, 20e-9, 1e-12, 0.2)
    assert period == pytest.approx(20e-6, rel=1e-9)
    assert sigma == pytest.approx(5e-9 * math.sqrt(2), rel=1e-6)
    assert 1e6 * sigma / period == pytest.approx(353.55, rel=1e-4)


def test_each_trip_takes_its_own_slope():
    sigma, _ = period_jitter(100e-6, 1e-30, 20e-9, 40e-9, 1e-12, 0.2)
    assert sigma == pytest.approx(5e-9, rel=1e-6)
    sigma, _ = period_jitter(1e-30, 100e-6, 20e-9, 40e-9, 1e-12, 0.2)
    assert sigma == pytest.approx(2.5e-9, rel=1e-6)


def test_noise_is_referred_through_the_gain():
    values = parse_values(LOG)
    assert input_noise(values, "hl") == pytest.approx(100e-6)
    assert input_noise(values, "lh") == pytest.approx(100e-6)


def test_a_missing_reading_fails():
    values = parse_values(LOG.replace("lh_gain", "lh_gian"))
    with pytest.raises(JitterError, match="no lh_gain"):
        input_noise(values, "lh")


@pytest.mark.parametrize("text", ["hl_gain = nan", "hl_gain = -2.5e+01", "hl_gain = 0"])
def test_a_garbled_reading_fails(text):
    values = parse_values(LOG + text + "\n")
    with pytest.raises(JitterError, match="hl_gain"):
        input_noise(values, "hl")


@pytest.mark.parametrize("position", range(6))
def test_a_bad_input_fails(position):
    arguments = [100e-6, 100e-6, 20e-9, 20e-9, 1e-12, 0.2]
    arguments[position] = -arguments[position]
    with pytest.raises(JitterError):
        period_jitter(*arguments)
