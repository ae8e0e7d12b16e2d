import math

import pytest

from bench.drift import margin_pct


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
