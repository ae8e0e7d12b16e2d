"""Drift of one mismatch sample: the production trim at 27 C and 0.60 V, then the kept code at the bench's own point."""

import sys

from bench.drift import SLOWEST, deviation_pct, margin_pct
from bench.trim import trimmed
from prodtest import backend, spice
from prodtest.procedure import TrimError


def main():
    try:
        setup = spice.Setup.from_environment()
        timer, result = trimmed(setup, "drift_mc")
        reference = timer.read([(result.code, backend.INSERTION_VDD)], backend.INSERTION_TEMP)[0]

        # the point gets its own back end, so that even at 27 C and 0.60 V it is a deck of its own and
        # not the trim's cached reading; each deck holds one timer, so both draw the sample's deviates
        # in the same order
        point = backend.Backend(setup, prefix="drift_mc_point").read(
            [(result.code, setup.vdd)], setup.temp, slowest=SLOWEST * reference.period)[0]
        deviation = deviation_pct(point.frequency_hz, reference.frequency_hz)

        print(f"code {result.code} at {setup.temp:g} C and {setup.vdd:.2f} V: {point.frequency_hz / 1e3:.4f} kHz")
        print(f"f_trim_khz = {reference.frequency_hz / 1e3:.4f}")
        print(f"f_point_khz = {point.frequency_hz / 1e3:.4f}")
        print(f"dev_pct = {deviation:.4f}")
        print(f"margin_pct = {margin_pct([deviation]):.4f}")
        print(f"vlh_mv = {1e3 * point.vlh:.2f}")
        print(f"vdd_vhl_mv = {1e3 * (point.vdd - point.vhl):.2f}")
    except (TrimError, ValueError, spice.SimulationError) as error:
        print(f"drift_mc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
