"""The production procedure trims the model at 27 C and 0.60 V; then the model and the transistors run at
that code at the corner's own supply and temperature."""

import sys

from bench import model, model_blocks
from prodtest import backend, spice
from prodtest.procedure import TrimError, trim

# the transistor run lasts long enough for a clock at half the model's frequency
SLOWEST = 2.0


def main():
    try:
        setup = spice.Setup.from_environment()
        insertion = model_blocks.measure(setup, backend.INSERTION_TEMP, backend.INSERTION_VDD)
        periods = model.sweep(insertion.plusargs(), folder=setup.folder)
        for code in sorted(periods):
            print(f"f_sweep_khz = {1e-3 / periods[code]:.4f}")
        own = (setup.temp, setup.vdd) == (backend.INSERTION_TEMP, backend.INSERTION_VDD)
        running = insertion if own else model_blocks.measure(setup)
        here = periods if own else model.sweep(running.plusargs(), folder=setup.folder)
        print(f"min_step_pct = {min(model.min_step_pct(periods), model.min_step_pct(here)):.4f}")
    except (spice.SimulationError, model.ModelError) as error:
        print(f"model_agree: {error}", file=sys.stderr)
        return 1

    # a sweep that the production procedure rejects leaves err_pct unprinted, so its row fails
    try:
        result = trim(lambda code: periods[code])
    except TrimError as error:
        print(f"model_agree: the production procedure rejects the model: {error}", file=sys.stderr)
        return 0
    print(f"trim_code = {result.code}")

    try:
        model_period = here[result.code]
        timer = backend.Backend(setup, prefix="agree")
        point = timer.read([(result.code, setup.vdd)], setup.temp, slowest=SLOWEST * model_period)[0]
    except spice.SimulationError as error:
        print(f"model_agree: {error}", file=sys.stderr)
        return 1
    print(f"f_model_khz = {1e-3 / model_period:.4f}")
    print(f"f_transistors_khz = {1e-3 / point.period:.4f}")
    print(f"err_pct = {100.0 * (model_period / point.period - 1.0):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
