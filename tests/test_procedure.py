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


# typical readings from code 0 to 63, with codes 23 to 26 rising at 400 Hz a code from 31.0 kHz, so the
# interpolated code 23 lies three codes below the target
def flat_table(changes=None):
    table = periods("typical_periods")
    readings = {23: 31000.0, 24: 31400.0, 25: 31800.0, 26: 32150.0}
    readings.update(changes or {})
    table.update({code: 1 / hertz for code, hertz in readings.items()})
    return table


def test_walk_of_three_codes_keeps_the_nearer_code():
    reader = Reader(flat_table())
    result = trim(reader)
    assert reader.asked == [0, 63, 23, 24, 25, 26]
    assert result.code == 26
    assert result.error_pct == pytest.approx(100 * (32150.0 / 32000.0 - 1), rel=1e-9)


def test_walk_down_keeps_the_nearer_code():
    # the mirror image: codes 23 down to 20 fall at 400 Hz a code from 33.0 kHz
    table = periods("typical_periods")
    table.update({23: 1 / 33000.0, 22: 1 / 32600.0, 21: 1 / 32200.0, 20: 1 / 31850.0})
    reader = Reader(table)
    result = trim(reader)
    assert reader.asked == [0, 63, 23, 22, 21, 20]
    assert result.code == 20


def test_walk_that_needs_a_fourth_code_fails():
    reader = Reader(flat_table({26: 31990.0}))
    with pytest.raises(TrimError, match="3 codes beyond"):
        trim(reader)
    assert reader.asked == [0, 63, 23, 24, 25, 26]


def test_walk_reading_that_falls_fails():
    with pytest.raises(TrimError, match="do not rise"):
        trim(Reader(flat_table({25: 31300.0})))


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_halved_or_doubled_reading_in_the_walk_fails(factor):
    table = flat_table()
    with pytest.raises(TrimError):
        trim(Reader(table, {25: table[25] * factor}))


def test_kept_code_outside_the_row_fails():
    # near code 2 the equation's step is 2.2 %, so codes 2 and 3 can bracket 22.0 kHz with a step that
    # passes the step check while both lie more than 1.5 % away
    table = periods("typical_periods")
    table.update({2: 1 / 21640.0, 3: 1 / 22380.0})
    reader = Reader(table)
    with pytest.raises(TrimError, match="outside 1.5 %"):
        trim(reader, target_hz=22000.0)
    assert reader.asked == [0, 63, 2, 3]


@pytest.mark.parametrize("low_hz, high_hz, passes", [(21670.0, 22330.0, True), (21669.0, 22331.0, False),
                                                     (21680.0, 22331.0, True), (21669.0, 22320.0, True)])
def test_kept_code_at_the_limit(low_hz, high_hz, passes):
    # 1.5 % either side of 22.0 kHz is 21670 and 22330 Hz; the nearer code is kept
    table = periods("typical_periods")
    table.update({2: 1 / low_hz, 3: 1 / high_hz})
    if passes:
        result = trim(Reader(table), target_hz=22000.0)
        assert abs(result.error_pct) <= 1.5 + 1e-9
    else:
        with pytest.raises(TrimError, match="outside 1.5 %"):
            trim(Reader(table), target_hz=22000.0)


def test_tie_keeps_the_code_read_first():
    reader = Reader(flat_table({26: 32200.0}))
    assert trim(reader).code == 25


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


# Synthetic parts T(code) = A / (base + code) + D across the base (40 to 52 units) and the delay share
# D of the 31.25 us target period (0 to 30 %), with f(0) in 1 kHz steps. Only parts that can be trimmed
# are kept: f(63)/f(0) within 2.0 to 2.5 and 32.0 kHz within f(0) to f(63). A miss of the procedure is
# printed and listed in SWEEP_MISSES, and a miss that is not listed fails.
SWEEP_MISSES = set()


def synthetic_parts():
    for base in range(40, 53):
        for share_pct in range(0, 31, 5):
            for first_hz in range(14000, 32001, 1000):
                delay = share_pct / 100 / 32000.0
                period_first = 1.0 / first_hz
                if period_first <= delay:
                    continue
                a = (period_first - delay) * base
                table = {code: a / (base + code) + delay for code in range(64)}
                if 2.0 <= table[0] / table[63] <= 2.5 and table[63] <= 1 / 32000.0 <= table[0]:
                    yield (base, share_pct, first_hz), table


def test_synthetic_parts_across_base_and_delay_share(capsys):
    misses, errors, count = set(), [], 0
    for part, table in synthetic_parts():
        count += 1
        try:
            result = trim(Reader(table))
        except TrimError as error:
            misses.add(part)
            print(f"miss: base {part[0]} units, delay share {part[1]} %, f(0) {part[2]} Hz: {error}")
            continue
        errors.append(abs(result.error_pct))
        assert abs(result.error_pct) <= 1.5
    print(f"synthetic parts: {count}, trimmed {count - len(misses)}, worst error {max(errors):.3f} %")
    assert count > 400
    assert misses <= SWEEP_MISSES, f"misses not listed: {sorted(misses - SWEEP_MISSES)}"
