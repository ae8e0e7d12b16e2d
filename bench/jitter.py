"""Period jitter at code 0, estimated from the trigger's noise at its two trips and the ramp's slope there.

ngspice's devices make no noise in a transient, so each trip's timing error is taken as the trigger's
input-referred rms noise over its own bandwidth, divided by the slope of vc at that trip (the current at
the trip over Ct). The two trips of a period are taken as independent."""

import math
import sys

from bench import model_blocks
from prodtest import spice

# each copy of the trigger is biased this far short of its trip, on the branch that leads to it; the
# fold itself has no stable operating point
APPROACH = 0.002
NOISE_START = 1e3
NOISE_STOP = 1e9
CT_FREQUENCY = 1e3

CURRENTS = """
vdd vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 10k
vclk clksrc 0 pwl(0 0 300u 0 300.1u {vdd})
rclk clksrc clk 10k
vc vc 0 pwl(0 {vhl} 300u {vhl} 301u {vlh})
xiref vdd 0 en enb iout hold kusnap_iref
xdac vdd 0 iout 0 0 0 0 0 0 vbp vbn kusnap_dac
xramp vdd 0 vbp vbn clk hold vc kusnap_ramp
.control
save i(vc)
tran 0.2u 360u
meas tran ich avg i(vc) from=280u to=300u
meas tran idis avg i(vc) from=350u to=360u
.endc
"""

# the trigger, buffer and flop as in the trips testbench, once short of each trip; the ramp with its
# sources off gives Ct on vc, switches and source node included
NOISE = """
vdd vdd 0 {vdd}
vin_hl in_hl 0 dc {below_hl} ac 1
xst_hl vdd 0 in_hl x_hl clk_hl kusnap_schmitt
xbuf_hl vdd 0 x_hl clk_hl 0 kusnap_buf
xff_hl clk_hl 0 0 0 vdd vdd q_hl sky130_fd_sc_hd__dfxtp_1
cl_hl clk_hl 0 20f
vin_lh in_lh 0 dc {above_lh} ac 1
xst_lh vdd 0 in_lh x_lh clk_lh kusnap_schmitt
xbuf_lh vdd 0 x_lh clk_lh 0 kusnap_buf
xff_lh clk_lh 0 0 0 vdd vdd q_lh sky130_fd_sc_hd__dfxtp_1
cl_lh clk_lh 0 20f
.nodeset v(x_hl)={vdd} v(clk_hl)=0 v(x_lh)=0 v(clk_lh)={vdd}
vct ct 0 dc {vhl} ac 1
xramp vdd 0 vdd 0 0 0 ct kusnap_ramp
.control
op
let x_hl_mv = 1e3 * v(x_hl)
let x_lh_mv = 1e3 * v(x_lh)
print x_hl_mv x_lh_mv
ac lin 1 {ct_frequency} {ct_frequency}
let ct_f = abs(imag(i(vct))) / (2 * pi * {ct_frequency})
print ct_f
noise v(x_hl) vin_hl dec 20 {start} {stop}
noise v(x_lh) vin_lh dec 20 {start} {stop}
let hl_gain = abs(noise1.onoise_spectrum[0] / noise1.inoise_spectrum[0])
let hl_onoise_v = noise2.onoise_total
let lh_gain = abs(noise3.onoise_spectrum[0] / noise3.inoise_spectrum[0])
let lh_onoise_v = noise4.onoise_total
print hl_gain hl_onoise_v lh_gain lh_onoise_v
.endc
"""


class JitterError(spice.SimulationError):
    """A reading that the estimate needs is missing or makes no sense."""


def positive(values, name):
    value = values.get(name)
    if value is None:
        raise JitterError(f"no {name}")
    if not (math.isfinite(value) and value > 0):
        raise JitterError(f"{name} is {value:g}, not a positive number")
    return value


def input_noise(values, trip):
    """Input-referred rms noise (V) at one trip: the output noise over the whole band, which the
    trigger's own roll-off limits, over the gain at the low end of the band."""
    return positive(values, f"{trip}_onoise_v") / positive(values, f"{trip}_gain")


def period_jitter(noise_hl, noise_lh, ich, idis, ct, window):
    """rms period jitter (s) and the period (s) of the period equation without delays. The ramp rises
    through VHL at ich/Ct and falls through VLH at idis/Ct."""
    for name, value in (("noise at vhl", noise_hl), ("noise at vlh", noise_lh), ("charging current", ich),
                        ("discharging current", idis), ("Ct", ct), ("window", window)):
        if not (math.isfinite(value) and value > 0):
            raise JitterError(f"{name} is {value:g}, not a positive number")
    at_hl = noise_hl * ct / ich
    at_lh = noise_lh * ct / idis
    period = ct * window * (1 / ich + 1 / idis)
    return math.hypot(at_hl, at_lh), period


def main():
    try:
        setup = spice.Setup.from_environment()
        vlh, vhl = model_blocks.trips(setup, setup.temp, setup.vdd, "jitter_trips")
        currents = spice.run(setup, "jitter_currents", CURRENTS.format(vdd=f"{setup.vdd:g}", vlh=f"{vlh:.6g}", vhl=f"{vhl:.6g}"),
                             required=("ich", "idis"))
        ich, idis = currents["ich"], -currents["idis"]
        body = NOISE.format(vdd=f"{setup.vdd:g}", vhl=f"{vhl:.6g}", below_hl=f"{vhl - APPROACH:.6g}",
                            above_lh=f"{vlh + APPROACH:.6g}", start=f"{NOISE_START:g}", stop=f"{NOISE_STOP:g}",
                            ct_frequency=f"{CT_FREQUENCY:g}")
        noise = spice.run(setup, "jitter_noise", body,
                          required=("x_hl_mv", "x_lh_mv", "ct_f", "hl_gain", "hl_onoise_v", "lh_gain", "lh_onoise_v"))

        # a copy that has already tripped would give the noise of the other branch
        if not noise["x_hl_mv"] > 500 * setup.vdd > noise["x_lh_mv"]:
            raise JitterError(f"the trigger copies sit on the wrong branch: x {noise['x_hl_mv']:.0f} mV short of vhl, "
                              f"{noise['x_lh_mv']:.0f} mV short of vlh")
        noise_hl, noise_lh = input_noise(noise, "hl"), input_noise(noise, "lh")
        ct = positive(noise, "ct_f")
        sigma, period = period_jitter(noise_hl, noise_lh, ich, idis, ct, vhl - vlh)
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1

    print(f"vlh_mv = {vlh * 1e3:.2f}")
    print(f"vhl_mv = {vhl * 1e3:.2f}")
    print(f"ich_na = {ich * 1e9:.3f}")
    print(f"idis_na = {idis * 1e9:.3f}")
    print(f"ct_pf = {ct * 1e12:.4f}")
    print(f"gain_hl = {noise['hl_gain']:.4g}")
    print(f"gain_lh = {noise['lh_gain']:.4g}")
    print(f"noise_hl_uv = {noise_hl * 1e6:.3f}")
    print(f"noise_lh_uv = {noise_lh * 1e6:.3f}")
    print(f"period_us = {period * 1e6:.3f}")
    print(f"jitter_ns = {sigma * 1e9:.4f}")
    print(f"jitter_ppm = {sigma / period * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
