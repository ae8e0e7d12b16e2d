import math

import pytest

from bench.jitter import JitterError, input_noise, integrated_charge, period_jitter
from prodtest.spice import parse_values

LOG = """
hl_gain = 2.500000e+01
hl_onoise_v = 2.500000e-03
lh_gain = 1.000000e+01
lh_onoise_v = 1.000000e-03
"""


TINY = 1e-30


def test_a_known_period():
    # 100 uV at each trip on a 20 mV/us ramp is 5 ns a trip; the period is 20 us
    sigma, period, parts = period_jitter(100e-6, 100e-6, TINY, TINY, 20e-9, 20e-9, 1e-12, 0.2)
    assert period == pytest.approx(20e-6, rel=1e-9)
    assert sigma == pytest.approx(5e-9 * math.sqrt(2), rel=1e-6)
    assert 1e6 * sigma / period == pytest.approx(353.55, rel=1e-4)
    assert parts["trigger_hl"] == pytest.approx(5e-9, rel=1e-9)


def test_four_parts_add_in_squares():
    sigma, _, parts = period_jitter(100e-6, 200e-6, 300e-6, 400e-6, 20e-9, 20e-9, 1e-12, 0.2)
    assert [parts[name] for name in ("trigger_hl", "trigger_lh", "ramp_charge", "ramp_discharge")] == \
        pytest.approx([5e-9, 10e-9, 15e-9, 20e-9], rel=1e-9)
    assert sigma == pytest.approx(math.sqrt(30) * 5e-9, rel=1e-9)


@pytest.mark.parametrize("position, expected", [(0, 5e-9), (1, 2.5e-9), (2, 5e-9), (3, 2.5e-9)])
def test_each_part_takes_its_own_slope(position, expected):
    # the charging parts end on the 20 nA ramp, the discharging parts on the 40 nA one
    noises = [TINY] * 4
    noises[position] = 100e-6
    sigma, _, _ = period_jitter(*noises, 20e-9, 40e-9, 1e-12, 0.2)
    assert sigma == pytest.approx(expected, rel=1e-6)
    sigma, _, _ = period_jitter(*noises, 40e-9, 20e-9, 1e-12, 0.2)
    assert sigma == pytest.approx(7.5e-9 - expected, rel=1e-6)


def white(density, start=1.0, stop=1e9, per_decade=20):
    decades = round(math.log10(stop / start))
    frequencies = [start * 10 ** (step / per_decade) for step in range(decades * per_decade + 1)]
    return frequencies, [density] * len(frequencies)


def test_white_noise_integrates_to_half_the_period():
    # 2qI of 10 nA over 23 us on 1.1 pF: sqrt(S T / 2) / C, about 174.5 uV
    density = math.sqrt(2 * 1.602e-19 * 10e-9)
    charge = integrated_charge(*white(density), 23e-6)
    assert charge == pytest.approx(density * math.sqrt(23e-6 / 2), rel=2e-3)
    assert charge / 1.1e-12 == pytest.approx(174.5e-6, rel=5e-3)


def test_integrated_charge_scales_with_density_and_time():
    base = integrated_charge(*white(4e-14), 23e-6)
    assert integrated_charge(*white(8e-14), 23e-6) == pytest.approx(2 * base, rel=1e-6)
    assert integrated_charge(*white(4e-14), 92e-6) == pytest.approx(2 * base, rel=2e-3)


def test_flicker_adds_its_log_per_decade_below_the_half_period():
    # S = K / f: each decade far below 1 / T adds K T^2 ln(10) to the variance
    def variance(start):
        frequencies, _ = white(1.0, start=start)
        density = [math.sqrt(1e-26 / frequency) for frequency in frequencies]
        return integrated_charge(frequencies, density, 23e-6) ** 2
    assert variance(1e-2) - variance(1e-1) == pytest.approx(1e-26 * 23e-6 ** 2 * math.log(10), rel=1e-2)


@pytest.mark.parametrize("change", ["short", "falling", "negative", "nan", "narrow", "duration"])
def test_a_garbled_spectrum_fails(change):
    frequencies, density = white(4e-14)
    duration = 23e-6
    if change == "short":
        frequencies, density = frequencies[:2], density[:2]
    elif change == "falling":
        frequencies[5], frequencies[6] = frequencies[6], frequencies[5]
    elif change == "negative":
        density[7] = -density[7]
    elif change == "nan":
        density[3] = math.nan
    elif change == "narrow":
        frequencies, density = white(4e-14, start=1e3, stop=1e6)
    else:
        duration = 0.0
    with pytest.raises(JitterError):
        integrated_charge(frequencies, density, duration)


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


@pytest.mark.parametrize("position", range(8))
def test_a_bad_input_fails(position):
    arguments = [100e-6, 100e-6, 150e-6, 150e-6, 20e-9, 20e-9, 1e-12, 0.2]
    arguments[position] = -arguments[position]
    with pytest.raises(JitterError):
        period_jitter(*arguments)
