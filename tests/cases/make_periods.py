"""Writes the known-period cases of the production procedure's tests."""

from pathlib import Path

PARTS = {
    "typical_periods": (21000.0, 0.0, "typical part: f(code) = 21.0 kHz * (48 + code) / 48"),
    "slow_periods": (16170.0, 0.3e-6, "slow part: 23 % below typical, plus 0.3 us of trigger delay in each period"),
    "fast_periods": (27930.0, 0.0, "fast part: 33 % above typical"),
    "narrow_periods": (13000.0, 0.0, "part whose code 63 stays below 32.0 kHz"),
    "delayed_periods": (25000.0, 3.7e-6, "typical ramp plus 3.7 us of trigger and buffer delay in each period"),
}

for name, (first_hz, delay, note) in PARTS.items():
    lines = [f"# {note} (written by make_periods.py)", "code,period_s"]
    lines += [f"{code},{48 / (first_hz * (48 + code)) + delay:.9e}" for code in range(64)]
    Path(__file__).with_name(f"{name}.csv").write_text("\n".join(lines) + "\n")
