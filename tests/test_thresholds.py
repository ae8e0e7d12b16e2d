import math

import pytest

from bench.thresholds import MeasurementError, find_trip, hysteresis, read_table, split_triangle

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def loop(vhl, vlh, vdd=0.6, samples=601):
    """A hysteresis loop with known trips: the input goes 0 to vdd and back, the output switches exactly at vhl and vlh."""
    up = [vdd * k / (samples - 1) for k in range(samples)]
    down = list(reversed(up))[1:]
    inputs = up + down
    outputs, p, n = [], [], []
    high = True
    for k, value in enumerate(inputs):
        rising = k < samples
        if rising and high and value > vhl:
            high = False
        if not rising and not high and value < vlh:
            high = True
        outputs.append(vdd if high else 0.0)
        p.append(vdd if high else 0.4)
        n.append(0.25 if high else 0.0)
    return {"scale": [1e-6 * k for k in range(len(inputs))], "input": inputs, "out": outputs, "p": p, "n": n}


def test_known_loop_gives_its_trips():
    rising, falling = split_triangle(loop(0.45, 0.15))
    high_to_low, low_to_high = hysteresis(rising, falling, 0.6)
    assert high_to_low.input == pytest.approx(0.45, abs=1.1e-3)
    assert low_to_high.input == pytest.approx(0.15, abs=1.1e-3)
    assert high_to_low.input - low_to_high.input == pytest.approx(0.30, abs=2.2e-3)


def test_inner_nodes_come_from_the_branch_before_the_trip():
    rising, falling = split_triangle(loop(0.45, 0.15))
    high_to_low, low_to_high = hysteresis(rising, falling, 0.6)
    assert (high_to_low.p, high_to_low.n) == (0.6, 0.25)
    assert (low_to_high.p, low_to_high.n) == (0.4, 0.0)


@pytest.mark.parametrize("vhl, vlh", [(0.50, 0.10), (0.35, 0.25)])
def test_unequal_trips_in_both_orders_are_not_swapped(vhl, vlh):
    rising, falling = split_triangle(loop(vhl, vlh))
    high_to_low, low_to_high = hysteresis(rising, falling, 0.6)
    assert high_to_low.input == pytest.approx(vhl, abs=1.1e-3)
    assert low_to_high.input == pytest.approx(vlh, abs=1.1e-3)


def test_interpolation_between_samples():
    trip = find_trip([0.0, 0.1, 0.2, 0.3], [0.6, 0.5, 0.1, 0.0], 0.3, True)
    assert trip.input == pytest.approx(0.15)


def test_halves_given_the_wrong_way_round_fail():
    rising, falling = split_triangle(loop(0.45, 0.15))
    with pytest.raises(MeasurementError):
        hysteresis(falling, rising, 0.6)


def test_output_that_never_switches_fails():
    record = loop(0.45, 0.15)
    record["out"] = [0.6] * len(record["out"])
    rising, falling = split_triangle(record)
    with pytest.raises(MeasurementError, match="never crosses"):
        hysteresis(rising, falling, 0.6)


def test_chatter_fails():
    outputs = [0.6, 0.6, 0.0, 0.6, 0.0, 0.0]
    with pytest.raises(MeasurementError, match="more than once"):
        find_trip([0.1, 0.2, 0.3, 0.4, 0.5, 0.6], outputs, 0.3, True)


def test_non_monotonic_input_fails():
    with pytest.raises(MeasurementError, match="monotonic"):
        find_trip([0.1, 0.3, 0.2, 0.4], [0.6, 0.6, 0.0, 0.0], 0.3, True)


def test_input_without_a_peak_inside_fails():
    record = loop(0.45, 0.15)
    record = {name: column[:601] for name, column in record.items()}
    with pytest.raises(MeasurementError, match="not a triangle"):
        split_triangle(record)


def test_table_reads_pairs():
    columns = read_table(CASES / "wrdata_good.txt", ["input", "out"])
    assert columns["scale"] == [0.0, 1e-6, 2e-6]
    assert columns["input"] == [0.0, 0.1, 0.2]
    assert columns["out"] == [0.6, 0.6, 0.0]


@pytest.mark.parametrize("name, message", [("wrdata_short_row.txt", "fields"), ("wrdata_text.txt", "not a number"),
                                           ("wrdata_scales.txt", "share a scale"), ("wrdata_nan.txt", "non-finite"),
                                           ("wrdata_missing.txt", "no such table")])
def test_garbled_tables_fail(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_table(CASES / name, ["input", "out"])


def test_empty_table_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasurementError, match="fewer than 3"):
        read_table(empty, ["input"])
