"""The model at one mismatch sample: its block testbenches at 27 C and 0.60 V, then all 64 codes."""

import sys

from bench import model, model_blocks
from prodtest import spice
from prodtest.procedure import TrimError, trim


def report(parameters, periods):
    print(f"f_code0_khz = {1e-3 / periods[0]:.4f}")
    print(f"f_code63_khz = {1e-3 / periods[63]:.4f}")
    print(f"min_step_pct = {model.min_step_pct(periods):.4f}")
    print(f"carry_step_pct = {model.carry_step_pct(periods):.4f}")
    print(f"end_ratio = {model.end_ratio(periods):.4f}")
    print(f"vlh_mv = {1e3 * parameters.vlh:.2f}")
    print(f"vhl_mv = {1e3 * parameters.vhl:.2f}")
    print(f"ct_pf = {1e12 * parameters.ct:.4f}")
    print(f"td_rise_ns = {1e9 * parameters.td_rise[0]:.2f}")
    print(f"td_fall_ns = {1e9 * parameters.td_fall[0]:.2f}")

    # the production procedure on the sweep; a part that it fails counts as a miss
    try:
        result = trim(lambda code: periods[code])
    except TrimError as error:
        print(f"production trim fails: {error}")
        print("trim_miss = 1")
        return
    print(f"production trim keeps code {result.code} after reading codes {sorted(result.readings)}")
    print(f"trim_err_pct = {result.error_pct:.4f}")

    # trim raises on a kept code outside its KEPT_PCT, so a returned result is within it
    print("trim_miss = 0")


def main():
    try:
        setup = spice.Setup.from_environment()
        parameters = model_blocks.measure(setup)
        report(parameters, model.sweep(parameters.plusargs(), folder=setup.folder))
    except (spice.SimulationError, model.ModelError) as error:
        print(f"model_mc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
