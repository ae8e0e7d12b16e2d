"""Writes the known-period cases of the production procedure's tests."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from prodtest.procedure import BASE_UNITS  # noqa: E402

PARTS = {
    "typical_periods": (21000.0, 0.0, 0.0, "typical part: f(code) = 21.0 kHz * (44 + code) / 44"),
    "slow_periods": (16170.0, 0.3e-6, 0.0, "slow part: 23 % below typical, plus 0.3 us of trigger delay in each period"),
    "fast_periods": (27930.0, 0.0, 0.0, "fast part: 33 % above typical"),
    "narrow_periods": (13000.0, 0.0, 0.0, "part whose code 63 stays below 32.0 kHz"),
    "delayed_periods": (25000.0, 3.7e-6, 0.0, "typical ramp plus 3.7 us of trigger and buffer delay in each period"),
    "bowed_slightly_periods": (21000.0, 0.0, 0.005, "typical part bowed up by 0.5 % at mid-code: code 23 reads above 32.0 kHz and is kept"),
    "bowed_up_periods": (21000.0, 0.0, 0.01, "typical part bowed up by 1 % at mid-code: code 23 reads above 32.0 kHz, code 22 is kept"),
    "bowed_down_periods": (21000.0, 0.0, -0.01, "typical part bowed down by 1 % at mid-code: code 23 reads below 32.0 kHz, code 24 is kept"),
}

# the bow multiplies the frequency by 1 + bow * 4 * code * (63 - code) / 63^2, which leaves the end codes alone
for name, (first_hz, delay, bow, note) in PARTS.items():
    lines = [f"# {note} (written by make_periods.py)", "code,period_s"]
    lines += [f"{code},{BASE_UNITS / (first_hz * (BASE_UNITS + code) * (1 + bow * 4 * code * (63 - code) / 63 ** 2)) + delay:.9e}"
              for code in range(64)]
    Path(__file__).with_name(f"{name}.csv").write_text("\n".join(lines) + "\n")
