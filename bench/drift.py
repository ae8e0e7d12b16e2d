"""Code trimmed at 27 C and 0.60 V, then held over the supply and temperature grid."""

import math
import sys

from prodtest import backend, spice
from prodtest.procedure import TrimError
from bench.trim import trimmed

SUPPLIES = (0.57, 0.60, 0.63)
TEMPERATURES = (0.0, 27.0, 70.0)

# the grid's runs are long enough for a clock at half its trimmed frequency
SLOWEST = 2.0

LIMIT_PCT = 10.0


def deviation_pct(frequency_hz, reference_hz):
    """Frequency off the trimmed reference, in percent of the reference."""
    for name, value in (("frequency", frequency_hz), ("reference", reference_hz)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} {value!r} Hz is not a positive number")
    return 100.0 * (frequency_hz / reference_hz - 1.0)


def margin_pct(deviations, limit=LIMIT_PCT):
    """Room left under the limit by the largest deviation of either sign, negative where the limit is missed."""
    deviations = list(deviations)
    if not deviations:
        raise ValueError("no deviations to judge")
    for deviation in deviations:
        if isinstance(deviation, bool) or not isinstance(deviation, (int, float)) or not math.isfinite(deviation):
            raise ValueError(f"deviation {deviation!r} is not a finite number")
    return limit - max(abs(deviation) for deviation in deviations)


def main():
    try:
        setup = spice.Setup.from_environment()
        timer, result = trimmed(setup, "drift")
        reference = timer.read([(result.code, backend.INSERTION_VDD)], backend.INSERTION_TEMP)[0]

        deviations = []

        # one run per grid point: timers side by side share every time step that each one's edges
        # force, and three of them took twice the CPU time of three runs alone
        for temp in TEMPERATURES:
            for vdd in SUPPLIES:
                point = timer.read([(result.code, vdd)], temp, slowest=SLOWEST * reference.period)[0]
                deviation = deviation_pct(point.frequency_hz, reference.frequency_hz)
                deviations.append(deviation)
                print(f"at {temp:g} C and {point.vdd:.2f} V: {point.frequency_hz / 1e3:.4f} kHz")
                print(f"dev_pct = {deviation:.4f}")
                print(f"vlh_mv = {1e3 * point.vlh:.2f}")
                print(f"vdd_vhl_mv = {1e3 * (point.vdd - point.vhl):.2f}")

        print(f"margin_pct = {margin_pct(deviations):.4f}")
    except (TrimError, ValueError, spice.SimulationError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
