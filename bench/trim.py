"""Production trim on the transistors at 27 C and 0.60 V, followed by the bias path's coefficients."""

import sys

from bench import biaspath
from prodtest import backend, spice
from prodtest.procedure import TrimError, trim


def trimmed(setup, prefix):
    """The production trim through the ngspice back end, with its readings written to the log."""
    timer = backend.Backend(setup, prefix=prefix)
    result = trim(timer.period_at_insertion)
    for code, hertz in sorted(result.readings.items()):
        print(f"code {code} reads {hertz / 1e3:.4f} kHz at 27 C and 0.60 V")
    print(f"trim_code = {result.code}")
    return timer, result


def main():
    try:
        setup = spice.Setup.from_environment()
        _, result = trimmed(setup, "trim")
        print(f"f_trimmed_khz = {result.frequency_hz / 1e3:.4f}")
        print(f"err_pct = {result.error_pct:.4f}")
        slope, drift = biaspath.coefficients(setup)
        print(f"dlni_dvdd = {slope:.4g}")
        print(f"tc_ppm = {drift:.4g}")
    except (TrimError, ValueError, spice.SimulationError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
