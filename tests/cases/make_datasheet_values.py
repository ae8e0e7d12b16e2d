"""Writes datasheet_values.csv, the known-answer run of the datasheet's curves and tables."""

from pathlib import Path

CORNERS = ("tt", "slow", "fast")
TRIM_POINT = "temp=27 vdd=0.6"
lines = ["row,where,value,unit,netlist"]


def add(row, where, values, unit, digits=None):
    for value in values:
        text = f"{value:{digits}}" if digits else f"{value:g}"
        lines.append(f"{row},{where},{text},{unit},schematic")


# curves, a corner at a time
sweeps = {"tt": (22.0, 0.5), "slow": (17.6, 0.4), "fast": (26.4, 0.6)}
drifts = {"tt": [-3, -2, -1, 0, 1, 2, 3, 4, 5], "slow": [-2.4, -1.4, -0.4, 0, 1, 2, 2.4, 3.4, 4.4],
          "fast": [-3.6, -2.6, -1.6, 0, 1, 2, 3.6, 4.6, 5.6]}
trips = {"vhl_predicted": 420, "vhl_simulated": 410, "vlh_predicted": 240, "vlh_simulated": 260}
for corner in CORNERS:
    first, step = sweeps[corner]
    add("frequency_sweep", corner, [first + step * code for code in range(64)], "kHz", ".4f")
    add("drift", corner, drifts[corner], "%", ".4f")
    for row, lowest in trips.items():
        add(row, corner, [lowest + 40 * index for index in range(4)], "mV", ".2f")
for time in range(4, 21, 4):
    add("startup_wave_time", "tt", [time], "us")
    add("startup_wave_vc", "tt", [10 * time], "mV")
add("startup_clk_edges", "tt", [6.5, 9, 13.5, 17], "us")

# one value a corner at the corner's own supply and temperature; the extremes fall on different corners
OWN = {
    "clock_error_corners": ((0.12, -3.4, 6.8), "%"),
    "power_corners": ((87.1, 59.8, 452.5), "nW"),
    "disabled_current": ((0.32, 0.12, 14.7), "nA"),
    "clock_low_level": ((-1.3, -4.0, -2.9), "mV"),
    "clock_high_level": ((603.0, 573.0, 631.0), "mV"),
    "clock_rise": ((28.0, 182.0, 14.0), "ns"),
    "clock_fall": ((13.0, 45.0, 4.0), "ns"),
    "clock_duty": ((45.8, 44.6, 46.9), "%"),
    "trigger_vlh": ((288.0, 262.0, 301.0), "mV"),
    "trigger_vhl": ((491.0, 446.0, 506.0), "mV"),
    "trigger_hysteresis": ((203.0, 184.0, 205.0), "mV"),
    "window_tc": ((-2381.0, -1975.0, -3211.0), "ppm/K"),
    "phi_tc": ((3259.0, 3259.0, 3259.0), "ppm/K"),
    "period_jitter": ((22.2, 25.9, 19.6), "ns"),
    "period_jitter_relative": ((477.0, 412.0, 692.0), "ppm"),
    "trigger_noise_vhl": ((153.0, 171.0, 140.0), "uV"),
    "trigger_noise_vlh": ((117.0, 128.0, 109.0), "uV"),
    "ramp_noise_charge": ((121.0, 104.0, 128.0), "uV"),
    "ramp_noise_discharge": ((238.0, 215.0, 259.0), "uV"),
    "en_input_low": ((309.4, 281.0, 322.5), "mV"),
    "en_input_high": ((428.7, 415.2, 440.1), "mV"),
    "trim_input_low": ((195.1, 201.4, 170.3), "mV"),
    "trim_input_high": ((533.2, 511.9, 560.0), "mV"),
    "model_agreement": ((0.31, -1.27, 0.65), "%"),
}
for row, (values, unit) in OWN.items():
    for corner, value in zip(CORNERS, values):
        add(row, corner, [value], unit)

# two values a run, in the order that the bench prints them
for row, values in {"first_period": ((152, 54), (200, 85), (96, 36)), "restart_period": ((125, 40), (134, 62), (94, 32)),
                    "reference_start": ((30, 22), (60, 41), (18, 12))}.items():
    for corner, pair in zip(CORNERS, values):
        add(row, corner, pair, "us")

# four values a run, one for each supply of the trip sweep
for row, values in {"ekv_vhl": ((13, 21, 17, 15), (25, 30, 28, 27), (38, 54, 41, 47)),
                    "ekv_vlh": ((29, 35, 31, 33), (40, 44, 42, 43), (51, 73, 60, 66))}.items():
    for corner, four in zip(CORNERS, values):
        add(row, corner, four, "mV")

# at the trim insertion
for row, values, unit in (("bracket_code0", (22.48, 17.96, 27.64), "kHz"), ("bracket_code63", (53.36, 39.66, 67.06), "kHz"),
                          ("trimmed_frequency", (0.05, 0.28, -0.41), "%"), ("trim_code", (19, 40, 7), ""),
                          ("power_trim_point", (87.1, 61.3, 150.2), "nW")):
    for corner, value in zip(CORNERS, values):
        add(row, f"{corner} {TRIM_POINT}", [value], unit)


def sample_values(centre, spread, count, stride=7):
    """count values around centre in a scrambled order, the k-th off by spread * ((stride * k mod 11) - 5) / 5."""
    return [centre + spread * ((stride * sample) % 11 - 5) / 5 for sample in range(1, count + 1)]


def add_samples(row, where, values, unit, digits=".4f"):
    for sample, value in enumerate(values, 1):
        add(row, f"{where} sample {sample}", [value], unit, digits)


# the model over 50 samples at each corner, at the trim insertion
for corner, (f0, f63, ratio, step) in zip(CORNERS, ((22.5, 53.4, 2.36, 1.2), (18.0, 39.7, 2.20, 0.9), (27.6, 67.0, 2.45, 1.4))):
    where = f"{corner} {TRIM_POINT}"
    add_samples("bracket_code0_mismatch", where, sample_values(f0, 1.0, 50), "kHz")
    add_samples("bracket_code63_mismatch", where, sample_values(f63, 2.0, 50), "kHz")
    add_samples("model_end_ratio", where, sample_values(ratio, 0.05, 50), "")
    add_samples("monotonic_mismatch", where, sample_values(step, 0.5, 50), "%")

# start-up at slow over 50 samples
for row, centre, spread, unit in (("first_period_mismatch", 200.0, 15.0, "us"), ("mismatch_hysteresis", 238.0, 25.0, "mV"),
                                  ("mismatch_swing_low", 0.5, 0.3, "%"), ("mismatch_swing_high", 99.5, 0.3, "%")):
    add_samples(row, "slow", sample_values(centre, spread, 50), unit, ".2f")

# the engine's flow, once
for row, value, unit in (("cal_cells", 11566, ""), ("cal_area", 77944.3, "um2"), ("cal_routed", 0, ""),
                         ("cal_slack_slow_setup", 7.63, "ns"), ("cal_slack_slow_hold", 0.64, "ns"),
                         ("cal_slack_fast_setup", 9.11, "ns"), ("cal_slack_fast_hold", 0.13, "ns")):
    add(row, "tt", [value], unit)

# bounding boxes of the drawn blocks
for block, width, height in (("dac", 122.27, 100.2), ("refmirror", 96.67, 42.315), ("schmitt", 15.64, 26.59)):
    where = f"the bounding box of kusnap_{block}"
    add(f"{block}_width", where, [width], "um")
    add(f"{block}_height", where, [height], "um")
    add(f"{block}_area", where, [width * height], "um2", ".4f")

Path(__file__).with_name("datasheet_values.csv").write_text("\n".join(lines) + "\n")
