import math
import shutil
import subprocess

import pytest

from bench import model, model_blocks
from prodtest import spice

CT = 1.2e-12
VLH, VHL = 0.29, 0.49
UNITS = {"base": 44, "b0": 1, "b1": 2, "b2": 4, "b3": 8, "b4": 16, "b5": 32}


def sweep_text(periods_ns):
    return "\n".join(f"code {code} period_ns {period:.6f}" for code, period in periods_ns.items())


def test_periods_read_in_seconds():
    periods = model.periods_from_output(sweep_text({code: 1000.0 + code for code in range(64)}))
    assert periods[0] == pytest.approx(1.0e-6)
    assert periods[63] == pytest.approx(1.063e-6)


@pytest.mark.parametrize("text", [
    sweep_text({code: 1000.0 for code in range(63)}),
    sweep_text({code: 1000.0 for code in range(64)}) + "\ncode 5 period_ns 1000.0",
    sweep_text({code: 1000.0 for code in range(64)}).replace("code 7 period_ns 1000.000000", "code 7 period_ns 1e3x"),
    sweep_text({code: (0.0 if code == 9 else 1000.0) for code in range(64)}),
    sweep_text({code: 1000.0 for code in range(64)}) + "\ncode 64 period_ns 1000.0",
    "",
])
def test_garbled_sweeps_fail(text):
    with pytest.raises(model.ModelError):
        model.periods_from_output(text)


def frequencies_to_periods(frequencies):
    return {code: 1.0 / hertz for code, hertz in enumerate(frequencies)}


@pytest.mark.parametrize("where", [1, 62])
def test_min_step_finds_the_one_falling_step(where):
    frequencies = [20e3 * 1.01 ** code for code in range(64)]
    frequencies[where] = frequencies[where - 1] * 0.995
    frequencies[where + 1:] = [frequencies[where] * 1.01 ** (code - where) for code in range(where + 1, 64)]
    assert model.min_step_pct(frequencies_to_periods(frequencies)) == pytest.approx(-0.5, abs=1e-9)


def test_min_step_of_a_rising_sweep():
    periods = frequencies_to_periods([20e3 * 1.02 ** code for code in range(64)])
    assert model.min_step_pct(periods) == pytest.approx(2.0, abs=1e-9)


def test_min_step_needs_consecutive_codes():
    with pytest.raises(model.ModelError):
        model.min_step_pct({0: 1e-6, 2: 0.9e-6})


def test_carry_step_is_f32_over_f31():
    frequencies = [20e3 + 500.0 * code for code in range(64)]
    frequencies[32] = frequencies[31] * 1.013
    assert model.carry_step_pct(frequencies_to_periods(frequencies)) == pytest.approx(1.3, abs=1e-9)


def test_carry_step_changes_sign_with_the_codes_swapped():
    periods = frequencies_to_periods([30e3 * 1.01 ** code for code in range(64)])
    assert model.carry_step_pct(periods) == pytest.approx(1.0, abs=1e-9)
    periods[31], periods[32] = periods[32], periods[31]
    assert model.carry_step_pct(periods) == pytest.approx(-1.0 / 1.01, abs=1e-9)


@pytest.mark.parametrize("periods", [
    {code: 1e-6 for code in range(31)},
    {31: 1e-6},
    {31: 1e-6, 32: 0.0},
    {31: -1e-6, 32: 1e-6},
    {31: math.nan, 32: 1e-6},
    {31: 1e-6, 32: "0.99e-6"},
])
def test_carry_step_refuses_a_short_or_garbled_sweep(periods):
    with pytest.raises(model.ModelError):
        model.carry_step_pct(periods)


def test_end_ratio_is_f63_over_f0():
    periods = {code: 50e-6 - code * 1e-7 for code in range(64)}
    periods[63] = 20e-6
    assert model.end_ratio(periods) == pytest.approx(2.5)


def currents_values(unit_charge=0.25e-9, unit_discharge=0.23e-9, droop=0.97):
    """Printed figures of the currents deck for ideal groups of UNITS units, with the kicks."""
    values = {}
    for name, code in model_blocks.CODES.items():
        units = UNITS["base"] + sum(UNITS[f"b{bit}"] for bit in range(6) if code >> bit & 1)
        values[f"{name}_ich_lo"] = units * unit_charge
        values[f"{name}_ich_hi"] = units * unit_charge * droop
        values[f"{name}_idis_lo"] = -units * unit_discharge
        values[f"{name}_idis_hi"] = -units * unit_discharge * 1.01
        window = model_blocks.KICK_US * 1e-6
        values[f"{name}_kick_ch"] = values[f"{name}_ich_lo"] * window + 5e-15 * (1 + code / 63)
        values[f"{name}_kick_dis"] = values[f"{name}_idis_hi"] * window - 7e-15
    return values


def test_group_currents_are_increments_over_the_base():
    charge, discharge, kicks, fitted = model_blocks.group_currents(currents_values())
    assert fitted["ich_lo"] == pytest.approx(0.0, abs=1e3)
    assert charge["base"] == pytest.approx((44 * 0.25e-9, 44 * 0.25e-9 * 0.97))
    assert charge["b5"] == pytest.approx((32 * 0.25e-9, 32 * 0.25e-9 * 0.97))
    assert discharge["b0"] == pytest.approx((0.23e-9, 0.23e-9 * 1.01))
    assert kicks["base"] == pytest.approx((5e-15, 7e-15))
    assert kicks["all"] == pytest.approx((10e-15, 7e-15))


def test_group_currents_refuse_a_reversed_base():
    values = currents_values()
    values["base_ich_lo"] = -values["base_ich_lo"]
    with pytest.raises(model_blocks.BlockError):
        model_blocks.group_currents(values)


def test_schedule_reads_each_code_once_in_order():
    readings, clk, vc, trims, stop = model_blocks.current_schedule(VLH, VHL, 0.6)
    names = [name for name, _, _, _ in readings]
    assert len(names) == len(set(names)) == 6 * len(model_blocks.CODES)
    starts = [start for _, _, start, _ in readings]
    assert starts == sorted(starts) and stop >= max(end for _, _, _, end in readings)
    # clk is low while the charging current is read, vc at the trip named
    def level(points, time):
        return [value for moment, value in points if moment <= time][-1]
    for name, _, start, end in readings:
        if name.endswith("ich_lo"):
            assert level(clk, start) == 0.0 and level(vc, start) == VLH
        if name.endswith("idis_hi"):
            assert level(clk, start) == 0.6 and level(vc, start) == VHL
        if name.startswith("b4_"):
            assert [level(trims[bit], start) for bit in range(6)] == [0, 0, 0, 0, 0.6, 0]


def delay_values(td_rise=0.3e-6, td_fall=1.5e-6, ct=1.15e-12, ich=10e-9, idis=11e-9, step=0.008):
    """Crossing times of an ideal ramp into ct, for the delays deck at code 0 (and 63 twice as fast)."""
    values, phases = {}, []
    low, high = model_blocks.levels(VLH, VHL)
    for code, scale in ((0, 1.0), (63, 2.0)):
        up_slope, down_slope = scale * ich / ct, scale * idis / ct
        values[f"c{code}_a"] = 90e-6
        values[f"c{code}_b"] = 90e-6 + (high - low) / up_slope
        at_vhl = values[f"c{code}_b"] + (VHL - high) / up_slope
        values[f"c{code}_rise"] = at_vhl + td_rise
        values[f"c{code}_c"] = 105e-6
        values[f"c{code}_d"] = 105e-6 + (high - low) / down_slope
        at_vlh = values[f"c{code}_d"] + (low - VLH) / down_slope
        values[f"c{code}_fall"] = at_vlh + td_fall
        values[f"c{code}_top_after"] = VHL + up_slope * td_rise - step - down_slope * 1e-6
        values[f"c{code}_bottom_after"] = VLH - down_slope * td_fall + step / 4 + up_slope * 1e-6
        phases.append((code, scale * ich, scale * idis, 80.0, 140.0, 15.0))
    return values, phases


def test_delay_figures_known_ramp():
    values, phases = delay_values()
    rise, fall, ct, top, bottom = model_blocks.delay_figures(values, phases, VLH, VHL)
    assert rise == pytest.approx((0.3e-6, 0.3e-6))
    assert fall == pytest.approx((1.5e-6, 1.5e-6))
    assert ct == pytest.approx(1.15e-12)
    assert top == pytest.approx((0.008, 0.008))
    assert bottom == pytest.approx((0.002, 0.002))


def test_delay_figures_early_trip_gives_a_negative_delay():
    values, phases = delay_values(td_rise=-0.2e-6)
    rise, _, _, _, _ = model_blocks.delay_figures(values, phases, VLH, VHL)
    assert rise == pytest.approx((-0.2e-6, -0.2e-6))


def test_delay_figures_refuse_a_reversed_ramp():
    values, phases = delay_values()
    values["c63_b"] = values["c63_a"] - 1e-8
    with pytest.raises(model_blocks.BlockError):
        model_blocks.delay_figures(values, phases, VLH, VHL)


def test_delay_figures_refuse_a_clk_edge_a_period_away():
    values, phases = delay_values()
    values["c0_fall"] += 12e-6
    with pytest.raises(model_blocks.BlockError):
        model_blocks.delay_figures(values, phases, VLH, VHL)


def ideal_parameters(ich_unit=0.25e-9, idis_unit=0.25e-9):
    charge = {name: (units * ich_unit, units * ich_unit) for name, units in UNITS.items()}
    discharge = {name: (units * idis_unit, units * idis_unit) for name, units in UNITS.items()}
    charge["all"], discharge["all"] = (107 * ich_unit,) * 2, (107 * idis_unit,) * 2
    kappas = {table: 0.0 for table in ("ich_lo", "ich_hi", "idis_lo", "idis_hi")}
    return model_blocks.Parameters(VLH, VHL, CT, (0.0, 0.0), (0.0, 0.0), (0.0, 0.0), (0.0, 0.0),
                                   (0.0, 0.0), (0.0, 0.0), charge, discharge, kappas, (0.0, 0.0))


def test_plusargs_refuse_a_missing_figure():
    parameters = ideal_parameters()
    parameters.ct = math.nan
    with pytest.raises(model_blocks.BlockError):
        parameters.plusargs()


def test_model_period_equation():
    """Constant currents, no delays, steps or shared charge: T = Ct (VHL - VLH) (1/Ich + 1/Idis)."""
    periods = model.sweep(ideal_parameters(0.25e-9, 0.2e-9).plusargs())
    for code in (0, 17, 63):
        units = 44 + code
        expected = CT * (VHL - VLH) * (1 / (units * 0.25e-9) + 1 / (units * 0.2e-9))
        assert periods[code] == pytest.approx(expected, rel=1e-6)


def test_model_delays_count_twice():
    """Equal currents: each delay adds 2 td (DR7), and a step at the top takes step Ct / I off."""
    parameters = ideal_parameters()
    parameters.td_rise = (1e-7, 1e-7)
    parameters.td_fall = (3e-7, 3e-7)
    parameters.step_top = (0.01, 0.01)
    current = 44 * 0.25e-9
    expected = 2 * CT * (VHL - VLH) / current + 2 * (1e-7 + 3e-7) - 0.01 * CT / current
    assert model.sweep(parameters.plusargs())[0] == pytest.approx(expected, rel=1e-6)


def test_model_stops_on_a_missing_parameter():
    with pytest.raises(model.ModelError):
        model.sweep(ideal_parameters().plusargs()[1:])


def test_delay_figures_refuse_a_period_past_its_phase():
    values, phases = delay_values()
    phases[1] = phases[1][:4] + (115.0, 15.0)
    with pytest.raises(model_blocks.BlockError):
        model_blocks.delay_figures(values, phases, VLH, VHL)


def compressed(base, unit_currents, kappa):
    """Readings of groups alone and all together for I = base + X - kappa X**2."""
    alone = [x - kappa * x * x for x in unit_currents]
    whole = sum(unit_currents)
    return alone, base + whole - kappa * whole * whole


def test_compression_recovers_kappa():
    unit_currents = [UNITS[f"b{bit}"] * 0.25e-9 for bit in range(6)]
    alone, total = compressed(11e-9, unit_currents, 6e6)
    assert model_blocks.compression(11e-9, alone, total) == pytest.approx(6e6, rel=1e-6)


def test_compression_of_a_linear_dac_is_zero():
    unit_currents = [UNITS[f"b{bit}"] * 0.25e-9 for bit in range(6)]
    assert model_blocks.compression(11e-9, unit_currents, 11e-9 + sum(unit_currents)) == pytest.approx(0.0, abs=1.0)


def test_compression_refuses_a_falling_total():
    with pytest.raises(model_blocks.BlockError):
        model_blocks.compression(11e-9, [1e-9] * 6, 10e-9)


def test_model_compression_matches_the_readings():
    """With kappa, each group alone and all groups together give back what was read."""
    parameters = ideal_parameters()
    unit_currents = {f"b{bit}": UNITS[f"b{bit}"] * 0.25e-9 for bit in range(6)}
    base = UNITS["base"] * 0.25e-9
    alone, total = compressed(base, list(unit_currents.values()), 6e6)
    for (group, _), reading in zip(unit_currents.items(), alone):
        parameters.charge[group] = (reading, reading)
    parameters.compression = {"ich_lo": 6e6, "ich_hi": 6e6, "idis_lo": 0.0, "idis_hi": 0.0}
    periods = model.sweep(parameters.plusargs())
    discharge = (44 + 63) * 0.25e-9
    for code, charge in ((63, total), (32, base + alone[5])):
        if code == 32:
            discharge = (44 + 32) * 0.25e-9
        expected = CT * (VHL - VLH) * (1 / charge + 1 / discharge)
        assert periods[code] == pytest.approx(expected, rel=1e-6)


def woken(wake=(50e-6, 20e-6)):
    parameters = ideal_parameters()
    parameters.wake = wake
    return parameters


@pytest.mark.parametrize("code, wake, units", [(0, 50e-6, 44), (63, 20e-6, 107)])
def test_first_edge_is_the_wake_up_and_a_ramp_from_zero(code, wake, units):
    cases = model.enable_cases(woken().plusargs(), code)
    expected = wake + CT * VHL / (units * 0.25e-9)
    assert cases.first_edges == pytest.approx((expected,) * model.ENABLE_RISES, rel=1e-6)


def test_wake_up_between_the_end_codes_goes_with_one_over_the_current():
    code = 21
    share = (1 / 65 - 1 / 44) / (1 / 107 - 1 / 44)
    expected = 50e-6 + (20e-6 - 50e-6) * share + CT * VHL / (65 * 0.25e-9)
    assert model.enable_cases(woken().plusargs(), code).first_edges[0] == pytest.approx(expected, rel=1e-6)


def test_en_low_holds_clk_low_with_no_edge():
    for code in (0, 63):
        cases = model.enable_cases(woken().plusargs(), code)
        assert (cases.edges_disabled, cases.high_disabled, cases.high_after_fall) == (0, 0, 0)


def shaped_parameters():
    """Drooping currents, delays, steps and shared charge, as the block testbenches give them."""
    parameters = woken((30e-6, 4e-6))
    parameters.charge = {name: (units * 0.25e-9, units * 0.24e-9) for name, units in UNITS.items()}
    parameters.charge["all"] = (107 * 0.25e-9, 107 * 0.24e-9)
    parameters.td_rise = (0.4e-6, -0.1e-6)
    parameters.q_charge = (3e-15, 6e-15)
    parameters.step_top = (0.004, 0.006)
    return parameters


@pytest.mark.parametrize("code", [0, 63])
def test_model_first_edge_agrees_with_the_wake_up_fit(code):
    parameters = shaped_parameters()
    expected = parameters.wake[code // 63] + model_blocks.ramp_from_zero(parameters, code)
    assert model.enable_cases(parameters.plusargs(), code).first_edges[0] == pytest.approx(expected, rel=1e-6)


def test_wake_times_put_the_model_on_the_transistors_edges():
    parameters = shaped_parameters()
    edges = (100e-6, 30e-6)
    wake = model_blocks.wake_times(parameters, edges)
    for code, edge, time in zip((0, 63), edges, wake):
        assert time + model_blocks.ramp_from_zero(parameters, code) == pytest.approx(edge, rel=1e-12)
    assert wake[0] > wake[1]


def test_ramp_from_zero_known_answer():
    parameters = ideal_parameters()
    assert model_blocks.ramp_from_zero(parameters, 0) == pytest.approx(CT * VHL / 11e-9, rel=1e-9)
    assert model_blocks.ramp_from_zero(parameters, 63) == pytest.approx(CT * VHL / 26.75e-9, rel=1e-9)


def test_a_first_ramp_faster_than_a_settled_one_gives_a_negative_wake_up():
    parameters = ideal_parameters()
    parameters.wake = model_blocks.wake_times(parameters, (80e-6, 15e-6))
    assert parameters.wake[1] == pytest.approx(15e-6 - CT * VHL / 26.75e-9, rel=1e-9) and parameters.wake[1] < 0
    assert model.enable_cases(parameters.plusargs(), 63).first_edges[0] == pytest.approx(15e-6, rel=1e-6)


def test_wake_times_refuse_an_edge_at_en():
    with pytest.raises(model_blocks.BlockError):
        model_blocks.wake_times(ideal_parameters(), (80e-6, 0.0))


def test_model_stops_on_a_wake_up_longer_than_its_first_ramp():
    with pytest.raises(model.ModelError, match="exit code"):
        model.enable_cases(woken((-60e-6, 0.0)).plusargs(), 0)


@pytest.mark.parametrize("edges", [(80.0, 25.0), (25.0, 80.0)])
def test_wake_edges_keep_the_codes_apart(edges):
    values = {"first_edge0_us": edges[0], "first_edge63_us": edges[1], "clk0_before": 0.01, "clk63_before": 0.02}
    assert model_blocks.wake_edges(values, 0.6) == pytest.approx((edges[0] * 1e-6, edges[1] * 1e-6))


@pytest.mark.parametrize("change", [{"clk63_before": 0.45}, {"first_edge0_us": -3.0},
                                    {"first_edge63_us": model_blocks.WAKE_STOP_US}])
def test_wake_edges_refuse_a_bad_run(change):
    values = {"first_edge0_us": 80.0, "first_edge63_us": 25.0, "clk0_before": 0.01, "clk63_before": 0.02}
    values.update(change)
    with pytest.raises(model_blocks.BlockError):
        model_blocks.wake_edges(values, 0.6)


def test_plusargs_refuse_an_unmeasured_wake_up():
    parameters = ideal_parameters()
    parameters.wake = (math.nan, math.nan)
    with pytest.raises(model_blocks.BlockError):
        parameters.plusargs()


ENABLE_TEXT = """first_edge_ns 80000.0
period_ns 46000.0
first_edge_ns 80000.0
first_edge_ns 80000.0
first_edge_ns 80000.0
edges_disabled 0
high_disabled 0
high_after_fall 2
"""


def test_enable_output_read_in_seconds():
    cases = model.enable_from_output(ENABLE_TEXT)
    assert cases.first_edges == pytest.approx((80e-6,) * 4)
    assert cases.period == pytest.approx(46e-6)
    assert (cases.edges_disabled, cases.high_disabled, cases.high_after_fall) == (0, 0, 2)


@pytest.mark.parametrize("text", [
    ENABLE_TEXT.replace("first_edge_ns 80000.0\n", "", 1),
    ENABLE_TEXT + "period_ns 46000.0\n",
    ENABLE_TEXT.replace("edges_disabled 0", "edges_disabled many"),
    ENABLE_TEXT.replace("high_after_fall 2\n", ""),
    ENABLE_TEXT.replace("period_ns 46000.0", "period_ns 0"),
    "",
])
def test_garbled_enable_output_fails(text):
    with pytest.raises(model.ModelError):
        model.enable_from_output(text)


def test_params_file_gives_the_plusargs_sweep(tmp_path):
    parameters = shaped_parameters()
    setup = type("Setup", (), {"process": "tt", "vdd": 0.6, "temp": 27.0})()
    path = tmp_path / "tt.args"
    model.write_params(path, parameters, setup)
    assert path.read_text().startswith("# tt, 0.6 V, 27 C\n+vlh=")
    assert model.sweep([f"+kusnap_params={path}"]) == model.sweep(parameters.plusargs())
    first = model.enable_cases([f"+kusnap_params={path}"], 0).first_edges[0]
    assert first == pytest.approx(model.enable_cases(parameters.plusargs(), 0).first_edges[0], rel=1e-9)


def test_command_line_wins_over_the_params_file(tmp_path):
    path = tmp_path / "tt.args"
    model.write_params(path, woken(), type("Setup", (), {"process": "tt", "vdd": 0.6, "temp": 27.0})())
    first = model.enable_cases([f"+kusnap_params={path}", "+t_wake0=10e-6"], 0).first_edges[0]
    assert first == pytest.approx(10e-6 + CT * VHL / 11e-9, rel=1e-6)


@pytest.mark.parametrize("change", [
    lambda lines: [line for line in lines if not line.startswith("+ct=")],
    lambda lines: lines + ["+ct=1e-12"],
    lambda lines: [line.replace("+vhl=", "+vhl=abc") if line.startswith("+vhl=") else line for line in lines],
    lambda lines: lines + ["vlh 0.3"],
])
def test_garbled_params_file_stops_the_model(tmp_path, change):
    path = tmp_path / "tt.args"
    lines = ["# tt, 0.6 V, 27 C", *woken().plusargs()]
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(model.ModelError):
        model.sweep([f"+kusnap_params={path}"])


def test_missing_params_file_stops_the_model(tmp_path):
    with pytest.raises(model.ModelError):
        model.sweep([f"+kusnap_params={tmp_path / 'none.args'}"])


def test_first_edge_errors_in_percent():
    parameters = woken()
    parameters.first_edges = (100e-6, 40e-6)
    cases = {0: model.EnableCases((101e-6,) * 4, 46e-6, 0, 0, 0), 63: model.EnableCases((38e-6,) * 4, 20e-6, 0, 0, 0)}
    assert model.first_edge_errors(cases, parameters) == pytest.approx([1.0, -5.0])


def test_en_cases_catch_a_model_that_ignores_en(tmp_path):
    """The model built with the deliberate bug of tests/faults/model_en_ignored.patch."""
    (tmp_path / "model").mkdir()
    for name in ("kusnap_model.sv", "tb_enable.sv"):
        shutil.copy(spice.ROOT / "model" / name, tmp_path / "model" / name)
    patch = spice.ROOT / "tests" / "faults" / "model_en_ignored.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    subprocess.run(["verilator", "--binary", "-Wno-lint", "-Wno-style", "-Wno-ZERODLY", "--top-module", "tb_enable",
                    "model/kusnap_model.sv", "model/tb_enable.sv", "--Mdir", "obj", "-o", "kusnap_enable"],
                   cwd=tmp_path, check=True, capture_output=True)
    cases = model.enable_cases(woken().plusargs(), 0, binary=tmp_path / "obj" / "kusnap_enable")
    assert cases.edges_disabled > 0 and cases.high_disabled > 0
