import random

import pytest

from prodtest.procedure import TrimError, trim

TARGET = 2000
FIRST_LOW, FIRST_HIGH = TARGET - TARGET * 12 // 100, TARGET + TARGET * 12 // 100
KEPT_COUNTS = TARGET * 15 // 1000
COUNT_MAX = 2 ** ((TARGET - 1).bit_length() + 2) - 1
MAX_STEPS = 3


def garbled(count):
    return count <= 0 or count >= COUNT_MAX


def interpolated_code(first, last):
    """The interpolation program of rtl/kusnap_cal.sv: code + 44 = round(num / den) by repeated subtraction."""
    span = last - first
    product = last * (TARGET - first)
    twice_den = span * 214 * TARGET - 126 * product
    remainder = 5607 * product - span * 107 * TARGET
    code = 0
    while remainder >= 0 and code < 63:
        remainder -= twice_den
        code += 1
    return code


def step_fails(first, last, low_code, measured):
    """The step program: KN / 2 <= measured * D(x) D(x + 1) <= 2 KN, with D(x) = 2772 n63 + x G."""
    span = last - first
    slope = 63 * first - 44 * span
    below = slope * low_code + 2772 * last
    above = below + slope
    error = below * above * measured
    kn = first * last * span * 296604
    difference = kn - 2 * error
    if difference > 0:
        return True
    return 2 * difference + 3 * error < 0


def engine(read, trim_count):
    """The decisions of rtl/kusnap_cal.sv on edge counts."""
    if garbled(trim_count) or not FIRST_LOW <= trim_count <= FIRST_HIGH:
        return "failed", None
    first = read(0)
    if garbled(first):
        return "failed", None
    last = read(63)
    if garbled(last) or last <= first or last < 2 * first or 2 * last > 5 * first:
        return "failed", None
    if TARGET < first:
        return "out_of_range", 0
    if TARGET > last:
        return "out_of_range", 63

    cache = {0: first, 63: last}

    def probe(code):
        return cache[code] if code in cache else read(code)

    code = interpolated_code(first, last)
    here = probe(code)
    if garbled(here):
        return "failed", None
    if here == TARGET:
        return "done", code

    up = here < TARGET
    for step in range(MAX_STEPS):
        neighbour = code + 1 if up else code - 1
        other = probe(neighbour)
        if garbled(other) or (other <= here if up else other >= here):
            return "failed", None
        if (other >= TARGET) if up else (other <= TARGET):
            break
        code, here = neighbour, other
    else:
        return "failed", None

    if step_fails(first, last, min(code, neighbour), abs(other - here)):
        return "failed", None
    kept, count = (code, here) if abs(here - TARGET) <= abs(other - TARGET) else (neighbour, other)
    if abs(count - TARGET) > KEPT_COUNTS:
        return "failed", None
    return "done", kept


def part(rng):
    base = rng.choice([40, 44, 44, 48, 52])
    first_hz, delay, bow = rng.uniform(900, 2200), rng.uniform(0, 80e-6), rng.uniform(-0.02, 0.02)
    odd = {rng.randrange(64): rng.choice([1.0, 1.0, 1.0, 0.99, 1.01, 0.5, 2.0])}

    def count(code):
        hz = first_hz * (base + code) / base * (1 + bow * 4 * code * (63 - code) / 63 ** 2)
        hz = 1 / (1 / hz + delay) * odd.get(code, 1.0)
        return max(0, min(COUNT_MAX, round(hz)))
    return count


def procedure(count):
    try:
        result = trim(lambda code: None if garbled(count(code)) else 1 / count(code), target_hz=TARGET)
    except TrimError as error:
        if "outside the trim range" in str(error):
            return "out_of_range", 0 if count(0) > TARGET else 63
        return "failed", None
    return "done", result.code


@pytest.mark.parametrize("seed", range(4))
def test_engine_steps_agree_with_the_procedure(seed):
    rng = random.Random(seed)
    outcomes = set()
    for _ in range(1000):
        count = part(rng)
        status, code = engine(count, TARGET)
        expected = procedure(count)
        outcomes.add(expected[0])
        if (status, code) == expected:
            continue
        # the procedure's floats meet two edges that counts hit exactly: a tie between the two codes,
        # which the engine gives to the code read first, and an error of exactly 1.5 %
        readings = [count(c) for c in (code, expected[1]) if c is not None]
        assert any(abs(abs(n - TARGET) - KEPT_COUNTS) == 0 for n in readings) or (
            status == expected[0] == "done" and abs(count(code) - TARGET) == abs(count(expected[1]) - TARGET))
    assert outcomes == {"done", "failed", "out_of_range"}


def test_interpolated_code_reaches_the_end_codes():
    for first, last in [(800, 2000), (1000, 2000), (2000, 4500), (2000, 5000)]:
        assert interpolated_code(first, last) == (0 if first == TARGET else 63)


def test_interpolated_code_known_answer():
    # f = f0 (44 + code) / 44 with no delay crosses 32.0 kHz at 44 (2000 / first - 1)
    assert interpolated_code(1400, 1400 * 107 // 44) == 19
    assert interpolated_code(1000, 1000 * 107 // 44) == 44


@pytest.mark.parametrize("first, last", [(1400, 3400), (1000, 2431), (1800, 4200)])
def test_step_check_brackets_the_equation_step(first, last):
    # the equation's own step at x passes, and half or twice of it (beyond rounding) fails
    span = last - first
    for x in (0, 20, 62):
        below = (63 * first - 44 * span) * x + 2772 * last
        step = first * last * span * 296604 / (below * (below + 63 * first - 44 * span))
        assert not step_fails(first, last, x, round(step))
        assert step_fails(first, last, x, int(step / 2) - 1)
        assert step_fails(first, last, x, int(step * 2) + 2)


@pytest.mark.parametrize("trim_count, status", [(2000, "done"), (1760, "done"), (2240, "done"), (1759, "failed"),
                                                (2241, "failed"), (4000, "failed"), (1000, "failed"), (0, "failed")])
def test_first_count_bounds(trim_count, status):
    def count(code):
        return round(1400 * (44 + code) / 44)
    assert engine(count, trim_count)[0] == status


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_scaled_counts_of_the_code_on_trim_fail(factor):
    def count(code):
        return round(factor * 1400 * (44 + code) / 44)
    assert engine(count, count(19))[0] == "failed"


def test_uniform_scale_is_not_seen_past_the_first_count():
    # every check after the first count is scale-free, so a part read 1.3 times fast trims as a real one
    def count(code):
        return round(1.3 * 1100 * (44 + code) / 44)
    assert engine(count, TARGET) == procedure(count)


def test_small_scale_passes_every_check():
    # readings 1.1 times high on a part that reads the target at its code pass the first count, and the
    # engine keeps a code that runs about 9 % slow
    def true_count(code):
        return 1400 * (44 + code) / 44

    def count(code):
        return round(1.1 * true_count(code))
    status, code = engine(count, count(19))
    assert status == "done"
    assert 0.89 * TARGET < true_count(code) < 0.92 * TARGET
