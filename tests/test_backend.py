from pathlib import Path

import pytest

from prodtest import backend, spice
from prodtest.backend import Backend, MeasurementError, Reading, code_bits, instance, period_from_edges, reading

CASES = Path(__file__).parent / "cases"


def values():
    return spice.parse_values((CASES / "backend_run.log").read_text())


def test_period_of_three_whole_periods():
    assert period_from_edges([50e-6, 81.25e-6, 112.5e-6, 143.75e-6]) == pytest.approx(31.25e-6, rel=1e-9)


@pytest.mark.parametrize("times", [[0.0, 10.1e-6, 20e-6, 30e-6], [0.0, 10e-6, 20e-6, 31e-6]])
def test_unsettled_periods_fail(times):
    with pytest.raises(MeasurementError, match="not settled"):
        period_from_edges(times)


def test_jitter_of_a_settled_clock_is_accepted():
    # periods of 20.825, 20.712 and 20.747 us, read at ff and 70 c
    times = [0.0, 20.825e-6, 41.537e-6, 62.284e-6]
    assert period_from_edges(times) == pytest.approx(62.284e-6 / 3, rel=1e-9)


@pytest.mark.parametrize("times", [[0.0, 30e-6, 20e-6, 10e-6], [0.0, 1e-5], [0.0, 1e-5, float("nan"), 3e-5]])
def test_bad_edges_fail(times):
    with pytest.raises(MeasurementError):
        period_from_edges(times)


def test_reading_from_a_log():
    point = reading(values(), 25, 0.60, 27.0)
    assert point.period == pytest.approx(31.25e-6, rel=1e-6)
    assert point.frequency_hz == pytest.approx(32000.0, rel=1e-6)
    assert (point.vlh, point.vhl) == (pytest.approx(0.2), pytest.approx(0.49))
    assert point.rail_gap_pct == pytest.approx(5.0)
    assert point.duty_pct == pytest.approx(48.0, rel=1e-6)


@pytest.mark.parametrize("fall", [1.0e-4, 1.4e-4])
def test_falling_edge_outside_the_period_fails(fall):
    with pytest.raises(MeasurementError, match="stays high"):
        reading(dict(values(), c25v600_fall1=fall), 25, 0.60, 27.0)


def test_reading_of_another_instance_fails():
    with pytest.raises(MeasurementError, match="no c26v600_rise1"):
        reading(values(), 26, 0.60, 27.0)


def test_garbled_log_fails():
    text = (CASES / "backend_run.log").read_text().replace("1.703731e-04", "1.70e731e-04")
    with pytest.raises(MeasurementError, match="rise3"):
        reading(spice.parse_values(text), 25, 0.60, 27.0)


def test_swapped_levels_fail():
    swapped = dict(values(), c25v600_low=0.57, c25v600_high=0.0012)
    with pytest.raises(MeasurementError, match="not below"):
        reading(swapped, 25, 0.60, 27.0)


@pytest.mark.parametrize("low, high, gap", [(0.03, 0.59, 5.0), (0.006, 0.54, 10.0), (-0.01, 0.61, 0.0)])
def test_rail_gap_takes_the_worse_rail(low, high, gap):
    point = Reading(0, 0.60, 27.0, 1e-5, low, high, 0.1, 0.5, 5e-6)
    assert point.rail_gap_pct == pytest.approx(gap)


def test_code_bits_put_trim0_first():
    assert code_bits(37) == [1, 0, 1, 0, 0, 1]
    assert code_bits(0) == [0] * 6


@pytest.mark.parametrize("code", [-1, 64, 2.0, True, "5"])
def test_codes_out_of_range_fail(code):
    with pytest.raises(MeasurementError):
        code_bits(code)


def test_instance_ties_set_bits_high():
    lines = instance(1, 0.57).splitlines()
    assert "rtrim0_c1v570 high_c1v570 trim0_c1v570 10k" in lines
    assert "rtrim5_c1v570 0 trim5_c1v570 10k" in lines
    assert "vdd_c1v570 vdd_c1v570 0 0.57" in lines


def test_backend_runs_each_point_once(monkeypatch):
    runs = []

    def fake_run(setup, name, body, required=(), temp=None, vdd=None):
        runs.append((name, temp))
        return values()

    monkeypatch.setattr(spice, "run", fake_run)
    timer = Backend(setup=None, prefix="trim")
    assert timer.period_at_insertion(25) == pytest.approx(31.25e-6, rel=1e-6)
    assert timer.measure_period(25, 27.0, 0.60) == pytest.approx(31.25e-6, rel=1e-6)
    assert runs == [("trim_t27_c25v600", 27.0)]


def test_silent_run_fails(monkeypatch):
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: {})
    with pytest.raises(MeasurementError, match="no c0v600_rise1"):
        Backend(setup=None).period_at_insertion(0)


def test_slowest_period_sets_the_stop_time(monkeypatch):
    bodies = []

    def fake_run(setup, name, body, required=(), temp=None, vdd=None):
        bodies.append(body)
        return values()

    monkeypatch.setattr(spice, "run", fake_run)
    Backend(setup=None).read([(25, 0.60)], 27.0, slowest=40e-6)
    Backend(setup=None).read([(25, 0.60)], 27.0)
    assert "tran 0.05u 480u 0 0.05u" in bodies[0]
    assert f"tran 0.05u {backend.STOP_US:g}u 0 0.05u" in bodies[1]
