import math

import pytest

from bench.drift import deviation_pct, margin_pct


def test_margin_of_a_known_grid():
    assert margin_pct([-2.8, 0.0, 7.7, 1.7]) == pytest.approx(2.3, abs=1e-12)


def test_missed_limit_gives_a_negative_margin():
    assert margin_pct([-8.6, 0.0, 15.3]) == pytest.approx(-5.3, abs=1e-12)


@pytest.mark.parametrize("deviations", [[-6.0, 4.0], [4.0, -6.0]])
def test_worst_negative_deviation_is_picked_in_either_order(deviations):
    assert margin_pct(deviations) == pytest.approx(4.0, abs=1e-12)


@pytest.mark.parametrize("deviations", [[-4.0, 6.0], [6.0, -4.0]])
def test_worst_positive_deviation_is_picked_in_either_order(deviations):
    assert margin_pct(deviations) == pytest.approx(4.0, abs=1e-12)


def test_other_limit():
    assert margin_pct([3.0, -1.0], limit=5.0) == pytest.approx(2.0, abs=1e-12)


def test_generator_is_read_once():
    assert margin_pct(value for value in (1.0, -9.5)) == pytest.approx(0.5, abs=1e-12)


def test_empty_list_fails():
    with pytest.raises(ValueError, match="no deviations"):
        margin_pct([])


@pytest.mark.parametrize("bad", [float("nan"), math.inf, -math.inf, None, "7.7", True])
def test_garbled_deviation_fails(bad):
    with pytest.raises(ValueError, match="not a finite number"):
        margin_pct([1.0, bad, -2.0])


def test_deviation_of_a_fast_point():
    assert deviation_pct(33600.0, 32000.0) == pytest.approx(5.0, abs=1e-9)


def test_deviation_of_a_slow_point():
    assert deviation_pct(28800.0, 32000.0) == pytest.approx(-10.0, abs=1e-9)


def test_deviation_at_the_reference_is_zero():
    assert deviation_pct(31881.0, 31881.0) == 0.0


@pytest.mark.parametrize("frequency, reference", [(0.0, 32000.0), (32000.0, 0.0), (-1.0, 32000.0),
                                                  (float("nan"), 32000.0), (32000.0, math.inf), (None, 32000.0)])
def test_garbled_frequency_fails(frequency, reference):
    with pytest.raises(ValueError, match="not a positive number"):
        deviation_pct(frequency, reference)
