"""Levels of en and trim5 at which the timer switches, from slow ramps on the reference, dac and ramp."""

import sys

from prodtest import spice
from bench import thresholds

# en rises, rests high and falls; trim5 rises once on a second copy with en high
EN_RISE = (0.2e-3, 5.2e-3)
EN_FALL = (5.6e-3, 10.6e-3)
TRIM_RISE = (1.0e-3, 9.0e-3)
STOP = 11.0e-3
PLATEAU = 0.2e-3

# vc held near the middle of the window, so the charging current is read with clk low
VC_SHARE = 0.65

# a level counts as read when the current is within half a step of the least significant bit: the code
# 0 current holds 44 steps, and trim5 switches 32 of them
BASE_STEPS = 44
TRIM5_STEPS = 32


def body():
    return f"""
vdd vdd 0 {{vdd}}

* en ramp at code 0
ven ensrc 0 pwl(0 0 {EN_RISE[0]:g} 0 {EN_RISE[1]:g} {{vdd}} {EN_FALL[0]:g} {{vdd}} {EN_FALL[1]:g} 0)
ren ensrc en 10k
xiref_e vdd 0 en enb_e iout_e hold_e kusnap_iref
xdac_e vdd 0 iout_e 0 0 0 0 0 0 vbp_e vbn_e kusnap_dac
xramp_e vdd 0 vbp_e vbn_e 0 hold_e vc_e kusnap_ramp
vc_e vc_e 0 {{{VC_SHARE}*vdd}}

* trim5 ramp with en high
vent entsrc 0 pwl(0 0 2u 0 2.1u {{vdd}})
rent entsrc en_t 10k
vtrim trimsrc 0 pwl(0 0 {TRIM_RISE[0]:g} 0 {TRIM_RISE[1]:g} {{vdd}})
rtrim trimsrc trim5 10k
xiref_t vdd 0 en_t enb_t iout_t hold_t kusnap_iref
xdac_t vdd 0 iout_t 0 0 0 0 0 trim5 vbp_t vbn_t kusnap_dac
xramp_t vdd 0 vbp_t vbn_t 0 hold_t vc_t kusnap_ramp
vc_t vc_t 0 {{{VC_SHARE}*vdd}}

.control
save v(en) v(hold_e) i(vc_e) v(trim5) i(vc_t)
tran 1u {STOP:g} 0 2u
wrdata inputs_en.txt v(en) v(hold_e) i(vc_e)
wrdata inputs_trim.txt v(trim5) i(vc_t)
echo inputs_done = 1
.endc
"""


def window(record, start, stop):
    """The columns of a record between two times, ends included."""
    keep = [k for k, time in enumerate(record["scale"]) if start <= time <= stop]
    if len(keep) < 3:
        raise thresholds.MeasurementError(f"fewer than 3 samples from {start:g} to {stop:g} s")
    return {name: [column[k] for k in keep] for name, column in record.items()}


def mean(record, name, start, stop):
    values = window(record, start, stop)[name]
    return sum(values) / len(values)


def en_levels(record, vdd):
    """VIL and VIH of en, over its rising and its falling ramp.

    VIL is the lowest en at which hold is low on either ramp, so hold is high at every en below it. VIH is
    the highest en at which hold is high or the charging current lies more than half a step from its value
    with en at the rail, so the timer runs at its full current at every en above it.
    """
    if not vdd > 0:
        raise thresholds.MeasurementError("supply must be positive")
    full = mean(record, "current", EN_RISE[1] + PLATEAU, EN_FALL[0])
    if not full > 0:
        raise thresholds.MeasurementError(f"no charging current with en high ({full:g} A)")
    band = 0.5 / BASE_STEPS

    # the start-up leg can toggle hold many times while en sits between the two levels, so each level is
    # the outermost sample of its kind rather than one crossing
    lows, highs = [], []
    for start, stop in (EN_RISE, EN_FALL):
        part = window(record, start, stop)
        samples = list(zip(part["input"], part["hold"], part["current"]))
        running = [en for en, hold, _ in samples if hold < 0.5 * vdd]
        if not running:
            raise thresholds.MeasurementError(f"hold stays high on the en ramp from {start:g} to {stop:g} s")
        short = [en for en, hold, current in samples if hold >= 0.5 * vdd or abs(current / full - 1.0) > band]
        top = max(part["input"])
        if not short or max(short) >= top:
            raise thresholds.MeasurementError(f"the charging current is not within half a step of its full value "
                                              f"below the top of the en ramp from {start:g} to {stop:g} s")
        lows.append(min(running))
        highs.append(max(short))
    return min(lows), max(highs)


def rising(record, start, stop):
    """The part of a record on a ramp. A sample that repeats the input before it is left out, since the
    source rests on it at either end of the ramp."""
    part = window(record, start, stop)
    inputs = part["input"]
    keep = [0] + [k for k in range(1, len(inputs)) if inputs[k] != inputs[k - 1]]
    return {name: [column[k] for k in keep] for name, column in part.items()}


def trim_levels(record):
    """VIL and VIH of trim5: half a step of the switched current above that of trim5 low, and short of that of trim5 high."""
    low = mean(record, "current", TRIM_RISE[0] - PLATEAU, TRIM_RISE[0])
    high = mean(record, "current", STOP - PLATEAU, STOP)
    if not high > low > 0:
        raise thresholds.MeasurementError(f"trim5 does not raise the charging current ({low:g} to {high:g} A)")
    share = [(current - low) / (high - low) for current in record["current"]]
    up = rising(dict(record, share=share), *TRIM_RISE)
    half_step = 0.5 / TRIM5_STEPS
    low_level = thresholds.find_trip(up["input"], up["share"], half_step, False).input
    high_level = thresholds.find_trip(up["input"], up["share"], 1.0 - half_step, False).input
    return low_level, high_level


def main():
    try:
        setup = spice.Setup.from_environment()
        spice.run(setup, "inputs", body(), required=("inputs_done",), parents=("ip/kusnap_iref.spice",))
        en = thresholds.read_table(setup.folder / "inputs_en.txt", ["input", "hold", "current"])
        trim = thresholds.read_table(setup.folder / "inputs_trim.txt", ["input", "current"])
        en_low, en_high = en_levels(en, setup.vdd)
        trim_low, trim_high = trim_levels(trim)
        print(f"en_vil_mv = {1e3 * en_low:.1f}")
        print(f"en_vih_mv = {1e3 * en_high:.1f}")
        print(f"trim_vil_mv = {1e3 * trim_low:.1f}")
        print(f"trim_vih_mv = {1e3 * trim_high:.1f}")
    except (spice.SimulationError, thresholds.MeasurementError, OSError) as error:
        print(f"inputs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
