import pytest

from bench import cal_bench

GOOD = """
segment code 0 from_ns 1000.0 to_ns 62501000.0
segment code 63 from_ns 62501000.0 to_ns 125001000.0
result typical_27 done 1 failed 0 out_of_range 0 trim 19 latched 19
busy_edges = 4375
bench_errors = 0
"""

# the model's periods: 20 kHz at code 0, 50 kHz at code 63
PERIODS = {code: 1.0 / (20e3 + code * 30e3 / 63) for code in range(64)}


def test_parse_reads_the_result_and_the_segments():
    outcome = cal_bench.parse(GOOD)
    assert (outcome.done, outcome.failed, outcome.trim, outcome.busy_edges) == (1, 0, 19, 4375)
    assert outcome.segments == [(0, pytest.approx(1e-6), pytest.approx(62.501e-3)),
                                (63, pytest.approx(62.501e-3), pytest.approx(125.001e-3))]


@pytest.mark.parametrize("text", [
    GOOD.replace("bench_errors = 0\n", ""),
    GOOD.replace("busy_edges = 4375", "busy_edges = 4375\nbusy_edges = 4375"),
    GOOD + "result again done 1 failed 0 out_of_range 0 trim 19 latched 19\n",
    GOOD.replace("result typical_27", "resulting typical_27"),
    GOOD.replace("to_ns 62501000.0", "to_ns 500.0"),
    "",
])
def test_garbled_output_fails(text):
    with pytest.raises(cal_bench.BenchError):
        cal_bench.parse(text)


def test_expected_edges_known_answer():
    segments = [(0, 0.0, 0.1), (63, 0.1, 0.2)]
    assert cal_bench.expected_edges(segments, PERIODS) == pytest.approx(0.1 * 20e3 + 0.1 * 50e3)


def test_judge_accepts_the_right_code_and_count():
    outcome = cal_bench.parse(GOOD)
    assert cal_bench.judge(outcome, "done", {19}, 25, PERIODS) == []


@pytest.mark.parametrize("change, expect, codes", [
    (dict(trim=20, latched=20), "done", {19}),
    (dict(done=0, failed=1), "done", {19}),
    (dict(busy_edges=4375 * 2), "done", {19}),
    (dict(busy_edges=4375 // 2), "done", {19}),
    (dict(bench_errors=1), "done", {19}),
    (dict(latched=25), "done", {19}),
    (dict(), "failed", {19}),
    (dict(out_of_range=0), "out_of_range", {19}),
])
def test_judge_finds_each_slip(change, expect, codes):
    outcome = cal_bench.parse(GOOD)
    for key, value in change.items():
        setattr(outcome, key, value)
    assert cal_bench.judge(outcome, expect, codes, 25, PERIODS)


def test_judge_refuses_an_unknown_expectation():
    with pytest.raises(ValueError):
        cal_bench.judge(cal_bench.parse(GOOD), "maybe", {19}, 25, PERIODS)


def test_procedure_codes_add_a_tied_neighbour():
    # codes 23 and 24 read 240 Hz below and 250 Hz above 32.0 kHz, a tie within two counts
    hertz = {code: 21e3 * (44 + code) / 44 for code in range(64)}
    hertz[23], hertz[24] = 31760.0, 32250.0
    codes = cal_bench.procedure_codes({code: 1 / value for code, value in hertz.items()})
    assert codes == {23, 24}


def test_procedure_codes_keep_one_code_away_from_a_tie():
    hertz = {code: 21e3 * (44 + code) / 44 for code in range(64)}
    hertz[23], hertz[24] = 31900.0, 32380.0
    assert cal_bench.procedure_codes({code: 1 / value for code, value in hertz.items()}) == {23}


def test_procedure_outcome_done_with_its_code():
    hertz = {code: 21e3 * (44 + code) / 44 for code in range(64)}
    assert cal_bench.procedure_outcome({code: 1 / value for code, value in hertz.items()}) == ("done", {23})


@pytest.mark.parametrize("first_hz, end_code", [(33e3, 0), (13e3, 63)])
def test_procedure_outcome_clamps_beyond_the_range(first_hz, end_code):
    hertz = {code: first_hz * (44 + code) / 44 for code in range(64)}
    outcome = cal_bench.procedure_outcome({code: 1 / value for code, value in hertz.items()})
    assert outcome == ("out_of_range", {end_code})


def test_procedure_outcome_fails_a_flat_part():
    hertz = {code: 21e3 * (1 + 0.8 * code / 63) for code in range(64)}
    assert cal_bench.procedure_outcome({code: 1 / value for code, value in hertz.items()}) == ("failed", None)


def test_nearest_code_known_answer():
    hertz = {code: 21e3 * (44 + code) / 44 for code in range(64)}
    hertz[40] = 32010.0
    assert cal_bench.nearest_code({code: 1 / value for code, value in hertz.items()}) == 40


def parameters():
    groups = ("base", "b0", "b1", "b2", "b3", "b4", "b5")
    return cal_bench.model_blocks.Parameters(
        td_rise=(1e-6, 2e-6), td_fall=(3e-6, 4e-6),
        charge={group: (1e-9 * (index + 1), 2e-9 * (index + 1)) for index, group in enumerate(groups)},
        discharge={group: (3e-9 * (index + 1), 4e-9 * (index + 1)) for index, group in enumerate(groups)})


def test_base_part_scales_the_base_alone():
    original = parameters()
    part = cal_bench.base_part(original, 40)
    assert part.charge["base"] == pytest.approx((1e-9 * 40 / 44, 2e-9 * 40 / 44))
    assert part.discharge["base"] == pytest.approx((3e-9 * 40 / 44, 4e-9 * 40 / 44))
    assert part.charge["b3"] == original.charge["b3"] and part.discharge["b5"] == original.discharge["b5"]
    assert original.charge["base"] == (1e-9, 2e-9)


def test_delayed_part_scales_both_delays():
    original = parameters()
    part = cal_bench.delayed_part(original, 2.0)
    assert part.td_rise == pytest.approx((2e-6, 4e-6)) and part.td_fall == pytest.approx((6e-6, 8e-6))
    assert original.td_rise == (1e-6, 2e-6)
