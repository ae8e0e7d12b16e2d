import pytest

from bench import inputs
from bench.thresholds import MeasurementError

VDD = 0.6
STEP = 2e-6
BAND = 1.0 - 0.5 / inputs.BASE_STEPS


def times():
    return [index * STEP for index in range(round(inputs.STOP / STEP) + 1)]


def ramp(time, start, stop, low, high):
    if time <= start:
        return low
    if time >= stop:
        return high
    return low + (high - low) * (time - start) / (stop - start)


def en_record(hold_up=0.30, hold_down=0.28, settle_up=0.42, settle_down=0.40, full=40e-9):
    """en up and down; hold falls and rises at the given levels, and the current reaches the band at settle."""
    record = {"scale": [], "input": [], "hold": [], "current": []}
    for time in times():
        rising = time < inputs.EN_FALL[0]
        en = ramp(time, *inputs.EN_RISE, 0.0, VDD) if rising else ramp(time, *inputs.EN_FALL, VDD, 0.0)
        hold = (en < hold_up) if rising else (en < hold_down)
        share = min(1.0, en * BAND / (settle_up if rising else settle_down))
        record["scale"].append(time)
        record["input"].append(en)
        record["hold"].append(VDD if hold else 0.0)
        record["current"].append(full * share)
    return record


def trim_record(start=0.2, stop=0.5, low=40e-9, high=56e-9):
    """trim5 up once; the current moves linearly from low to high while trim5 goes from start to stop."""
    record = {"scale": [], "input": [], "current": []}
    for time in times():
        trim = ramp(time, *inputs.TRIM_RISE, 0.0, VDD)
        record["scale"].append(time)
        record["input"].append(trim)
        record["current"].append(low + (high - low) * min(1.0, max(0.0, (trim - start) / (stop - start))))
    return record


def test_en_levels_known_answer():
    low, high = inputs.en_levels(en_record(), VDD)
    assert low == pytest.approx(0.28, abs=1e-3)
    assert high == pytest.approx(0.42, abs=1e-3)


def test_en_levels_take_the_worse_ramp_in_either_order():
    low, high = inputs.en_levels(en_record(hold_up=0.26, hold_down=0.31, settle_up=0.38, settle_down=0.45), VDD)
    assert low == pytest.approx(0.26, abs=1e-3)
    assert high == pytest.approx(0.45, abs=1e-3)


def test_trim_levels_known_answer():
    low, high = inputs.trim_levels(trim_record())
    half_step = 0.3 * 0.5 / inputs.TRIM5_STEPS
    assert low == pytest.approx(0.2 + half_step, abs=1e-3)
    assert high == pytest.approx(0.5 - half_step, abs=1e-3)


def test_trim_current_that_falls_fails():
    with pytest.raises(MeasurementError, match="does not raise"):
        inputs.trim_levels(trim_record(low=56e-9, high=40e-9))


def test_no_current_with_en_high_fails():
    with pytest.raises(MeasurementError, match="no charging current"):
        inputs.en_levels(en_record(full=0.0), VDD)


def test_hold_that_never_falls_fails():
    with pytest.raises(MeasurementError):
        inputs.en_levels(en_record(hold_up=0.7), VDD)


def test_short_record_fails():
    record = {name: column[:100] for name, column in en_record().items()}
    with pytest.raises(MeasurementError, match="fewer than 3 samples"):
        inputs.en_levels(record, VDD)


def test_hold_that_toggles_between_the_levels():
    # hold bounces while en lies from 0.30 to 0.36 V on the rising ramp, as the start-up leg does at fast
    record = en_record(hold_up=0.30, hold_down=0.28, settle_up=0.42, settle_down=0.40)
    for index, en in enumerate(record["input"]):
        if record["scale"][index] < inputs.EN_FALL[0] and 0.30 <= en < 0.36:
            record["hold"][index] = VDD if int(en * 1000) % 2 else 0.0
    low, high = inputs.en_levels(record, VDD)
    assert low == pytest.approx(0.28, abs=1e-3)
    assert high == pytest.approx(0.42, abs=1e-3)


def test_hold_high_above_the_settled_current_sets_vih():
    record = en_record(hold_up=0.45, hold_down=0.28, settle_up=0.42, settle_down=0.40)
    low, high = inputs.en_levels(record, VDD)
    assert low == pytest.approx(0.28, abs=1e-3)
    assert high == pytest.approx(0.45, abs=1e-3)


def test_current_short_at_the_top_of_the_ramp_fails():
    with pytest.raises(MeasurementError, match="not within half a step"):
        inputs.en_levels(en_record(settle_up=0.7), VDD)
