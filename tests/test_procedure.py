import math
from pathlib import Path

import pytest

from prodtest.procedure import BASE_UNITS, TrimError, trim

CASES = Path(__file__).with_name("cases")


def periods(name):
    table = {}
    for line in (CASES / f"{name}.csv").read_text().splitlines()[2:]:
        code, period = line.split(",")
        table[int(code)] = float(period)
    return table


class Reader:
    """Answers period readings from a table and records the codes asked for."""

    def __init__(self, table, changed=None):
        self.table, self.changed, self.asked = table, changed or {}, []

    def __call__(self, code):
        self.asked.append(code)
        return self.changed.get(code, self.table[code])


def test_typical_part_trims_to_code_23():
    reader = Reader(periods("typical_periods"))
    result = trim(reader)
    assert result.code == 23
    assert result.frequency_hz == pytest.approx(21000.0 * 67 / 44, rel=1e-6)
    assert result.error_pct == pytest.approx(-0.0710, abs=1e-3)


def test_four_readings_at_most():
    reader = Reader(periods("typical_periods"))
    trim(reader)
    assert reader.asked[:2] == [0, 63]
    assert len(reader.asked) == 4
    assert set(reader.asked) == {0, 63, 23, 24}


@pytest.mark.parametrize("name, code", [("slow_periods", 44), ("fast_periods", 6), ("delayed_periods", 20)])
def test_corner_parts_land_within_half_a_step(name, code):
    result = trim(Reader(periods(name)))
    assert result.code == code
    assert abs(result.error_pct) < 1.04


def test_delayed_part_is_found_in_four_readings():
    # a straight line through the end codes would ask for code 21, whose neighbour 20 is still above
    # the target, so that the readings would not bracket it
    table = periods("delayed_periods")
    crossing = min(code for code in table if 1 / table[code] >= 32000.0)
    assert crossing == 20
    reader = Reader(table)
    result = trim(reader)
    assert result.code in (19, 20)
    assert len(reader.asked) == 4
    assert set(reader.asked) == {0, 63, 19, 20}


def test_target_above_a_delayed_part_fails():
    table = {code: 1 / (21000.0 * (BASE_UNITS + code) / BASE_UNITS) + 40e-6 for code in range(64)}
    with pytest.raises(TrimError):
        trim(Reader(table), target_hz=1 / (20e-6))


def test_result_is_nearer_of_the_bracketing_pair():
    table = periods("typical_periods")
    result = trim(Reader(table))
    others = [1 / table[result.code - 1], 1 / table[result.code + 1]]
    assert all(abs(result.frequency_hz - 32000.0) <= abs(other - 32000.0) for other in others)


def test_reversed_slope_fails():
    table = periods("typical_periods")
    reversed_table = {code: table[63 - code] for code in table}
    with pytest.raises(TrimError, match="reversed"):
        trim(Reader(reversed_table))


@pytest.mark.parametrize("code, factor", [(0, 2.0), (63, 2.0), (0, 0.5), (63, 0.5)])
def test_halved_or_doubled_end_reading_fails(code, factor):
    # factor 2 on the period halves the frequency reading, 0.5 doubles it
    table = periods("typical_periods")
    with pytest.raises(TrimError):
        trim(Reader(table, {code: table[code] * factor}))


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_halved_or_doubled_middle_reading_fails(factor):
    table = periods("typical_periods")
    with pytest.raises(TrimError):
        trim(Reader(table, {23: table[23] * factor}))


def test_target_outside_range_fails():
    with pytest.raises(TrimError, match="outside the trim range"):
        trim(Reader(periods("narrow_periods")))


@pytest.mark.parametrize("reading", [None, "", "abc", "3.1e-5x", 0, 0.0, -3.1e-5, math.inf, -math.inf, math.nan, True])
@pytest.mark.parametrize("code", [0, 63, 23])
def test_garbled_reading_fails(code, reading):
    table = periods("typical_periods")
    with pytest.raises(TrimError, match=f"code {code}"):
        trim(Reader(table, {code: reading}))


def test_numeric_text_reading_is_read():
    table = periods("typical_periods")
    result = trim(Reader(table, {23: f"{table[23]:.9e}"}))
    assert result.code == 23


def test_other_target():
    result = trim(Reader(periods("typical_periods")), target_hz=42000.0)
    assert result.code == 44
    assert abs(result.error_pct) < 1.04


# (part, interpolated code, its neighbour, kept code) with the true readings
NEAR_TARGET = [
    ("typical_periods", 23, 24, 23),
    ("bowed_slightly_periods", 23, 22, 23),
    ("bowed_up_periods", 23, 22, 22),
    ("bowed_down_periods", 23, 24, 24),
]


@pytest.mark.parametrize("name, middle, neighbour, kept", NEAR_TARGET)
def test_near_target_cases_trim_as_labelled(name, middle, neighbour, kept):
    reader = Reader(periods(name))
    assert trim(reader).code == kept
    assert reader.asked[2:] == [middle, neighbour]


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("name, middle, neighbour, kept", NEAR_TARGET)
def test_halved_or_doubled_neighbour_reading_fails(name, middle, neighbour, kept, factor):
    table = periods(name)
    with pytest.raises(TrimError):
        trim(Reader(table, {neighbour: table[neighbour] * factor}))


@pytest.mark.parametrize("name, middle, neighbour, factor", [
    ("typical_periods", 23, 24, 0.5), ("bowed_slightly_periods", 23, 22, 2.0),
    ("bowed_up_periods", 23, 22, 2.0), ("bowed_down_periods", 23, 24, 0.5)])
def test_garbled_neighbour_that_still_brackets_fails_on_the_step(name, middle, neighbour, factor):
    # the neighbour's garbled reading lies on the same side of 32.0 kHz as its true one
    table = periods(name)
    assert (1 / table[neighbour] > 32000.0) == (1 / (table[neighbour] * factor) > 32000.0)
    with pytest.raises(TrimError, match="step"):
        trim(Reader(table, {neighbour: table[neighbour] * factor}))


@pytest.mark.parametrize("factor", [0.55, 1.9])
def test_step_off_by_less_than_two_is_accepted(factor):
    # codes 23 and 24 read 31977.3 and 32454.5 Hz; their step is scaled about code 23's reading
    table = periods("typical_periods")
    step_hz = (1 / table[24] - 1 / table[23]) * factor
    result = trim(Reader(table, {24: 1 / (1 / table[23] + step_hz)}))
    assert result.code == 23
