import random

import pytest

from prodtest.procedure import TrimError, trim

TARGET = 1000
STEP_FACTOR = 44 * 63 * 107


def denominator(code, first, last):
    return last * (2772 - 44 * code) + first * 107 * code


def engine(read):
    """The integer steps of rtl/kusnap_cal.sv on edge counts."""
    first, last = read(0), read(63)
    if first == 0 or last <= first or last < 2 * first or 2 * last > 5 * first:
        return "failed", None
    if TARGET < first:
        return "out_of_range", 0
    if TARGET > last:
        return "out_of_range", 63

    span = last - first
    num = span * 4708 * TARGET
    den = 107 * TARGET * span - 63 * last * (TARGET - first)
    code = min(63, max(0, (2 * num + den) // (2 * den) - 44))
    middle = read(code)
    if middle == 0:
        return "failed", None
    if middle == TARGET:
        return "done", code

    neighbour = code + 1 if middle < TARGET else code - 1
    other = read(neighbour)
    if not min(middle, other) <= TARGET <= max(middle, other):
        return "failed", None
    kn = STEP_FACTOR * first * last * span
    low = min(code, neighbour)
    measured = abs(middle - other) * denominator(low, first, last) * denominator(low + 1, first, last)
    if kn > 2 * measured or measured > 2 * kn:
        return "failed", None
    kept, count = (code, middle) if abs(middle - TARGET) <= abs(other - TARGET) else (neighbour, other)
    error = 4 * abs(count - TARGET) * denominator(kept, first, last) * denominator(kept + 1, first, last)
    return ("failed", None) if error > 3 * kn else ("done", kept)


def part(rng):
    first_hz, delay, bow = rng.uniform(11000, 34000), rng.uniform(0, 4e-6), rng.uniform(-0.02, 0.02)
    odd = {rng.randrange(64): rng.choice([1.0, 1.0, 1.0, 0.99, 1.01, 0.5, 2.0])}

    def count(code):
        hz = 1 / (44 / (first_hz * (44 + code) * (1 + bow * 4 * code * (63 - code) / 63 ** 2)) + delay)
        return round(hz * odd.get(code, 1.0) * TARGET / 32000)
    return count


@pytest.mark.parametrize("seed", range(4))
def test_engine_steps_agree_with_the_procedure(seed):
    rng = random.Random(seed)
    for _ in range(1000):
        count = part(rng)
        status, code = engine(count)
        try:
            result = trim(lambda c: 1 / count(c), target_hz=TARGET)
        except TrimError as error:
            expected = "out_of_range" if "outside the trim range" in str(error) else "failed"
            assert status == expected
            continue
        if status == "done" and code != result.code:
            # the procedure's floats break exact ties in counts, which the engine gives to the middle code
            assert abs(count(code) - TARGET) == abs(count(result.code) - TARGET)
        else:
            assert (status, code) == ("done", result.code)


def test_interpolated_code_reaches_the_end_codes():
    for first, last in [(400, 1000), (500, 1000), (1000, 2500), (1000, 2000)]:
        span = last - first
        for target, code in [(first, 0), (last, 63)]:
            num = span * 4708 * target
            den = 63 * first * last - 63 * target * last + 107 * span * target
            assert num == (code + 44) * den
