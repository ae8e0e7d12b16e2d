"""Code trimmed at 27 C and 0.60 V, then the clock at the corner's own supply and temperature."""

import sys

from prodtest import spice
from prodtest.procedure import TrimError
from bench.trim import trimmed

TARGET_HZ = 32000.0

# the run is long enough for a clock at half its trimmed frequency
SLOWEST = 2.0


def main():
    try:
        setup = spice.Setup.from_environment()
        timer, result = trimmed(setup, "clock")
        slowest = SLOWEST / result.frequency_hz
        point = timer.read([(result.code, setup.vdd)], setup.temp, slowest=slowest)[0]
        print(f"f_clock_khz = {point.frequency_hz / 1e3:.4f}")
        print(f"clk_low_mv = {1e3 * point.clk_low:.2f}")
        print(f"clk_high_mv = {1e3 * point.clk_high:.2f}")
        print(f"err_pct = {100.0 * (point.frequency_hz / TARGET_HZ - 1.0):.4f}")
        print(f"rail_gap_pct = {point.rail_gap_pct:.4f}")
        print(f"duty_pct = {point.duty_pct:.2f}")
    except (TrimError, spice.SimulationError) as error:
        print(f"clock: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
