"""Period jitter at code 0, an estimate from the trigger's noise at its two trips and the ramp devices' own
noise on Ct.

ngspice's devices make no noise in a transient, so each part is a noise voltage on vc divided by the
slope of vc where it ends a half period (the current over Ct). The trigger's part is its input-referred
rms noise over its own bandwidth at each trip. The ramp's part is the charge that the drain-current noise
of the source or sink, with its switch, integrates on Ct over its half period. Its density comes from a
.noise run of the ramp at the operating point of the currents deck, with vbp and vbn held by noiseless
sources, so the reference's and the dac's noise are left out. The four parts are taken as independent."""

import math
import sys

from bench import model_blocks
from bench.thresholds import MeasurementError, read_table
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
save i(vc) v(vbp) v(vbn)
tran 0.2u 360u
meas tran ich avg i(vc) from=280u to=300u
meas tran idis avg i(vc) from=350u to=360u
meas tran vbp avg v(vbp) from=280u to=300u
meas tran vbn avg v(vbn) from=350u to=360u
.endc
"""

# two copies of the ramp, one charging at vhl and one discharging at vlh as in the currents deck, each
# with vc held through a sense source; a current-controlled source turns its current into volts for .noise
RAMP_NOISE = """
vdd vdd 0 {vdd}
vbp vbp 0 {vbp}
vbn vbn 0 {vbn}
vclk_ch clk_ch 0 0
vc_ch vc_ch sense_ch {vhl} ac 1
vsense_ch sense_ch 0 0
hout_ch out_ch 0 vsense_ch 1
xramp_ch vdd 0 vbp vbn clk_ch 0 vc_ch kusnap_ramp
vclk_dis clk_dis 0 {vdd}
vc_dis vc_dis sense_dis {vlh} ac 1
vsense_dis sense_dis 0 0
hout_dis out_dis 0 vsense_dis 1
xramp_dis vdd 0 vbp vbn clk_dis 0 vc_dis kusnap_ramp
.control
op
let ich_dc = i(vsense_ch)
let idis_dc = -i(vsense_dis)
print ich_dc idis_dc
noise v(out_ch) vc_ch dec {points} {start} {stop}
wrdata ramp_noise_charge.txt noise1.onoise_spectrum
noise v(out_dis) vc_dis dec {points} {start} {stop}
wrdata ramp_noise_discharge.txt noise3.onoise_spectrum
.endc
"""
RAMP_POINTS = 20
RAMP_START = 1.0
RAMP_STOP = 1e9

# the operating point of the noise deck must carry the transient's current
DC_AGREEMENT = 0.01

# the kernel's sin^2 is taken at its mean of 1/2 beyond this many cycles over the half period, and the
# density is interpolated on this many points between two of the noise run's
MEAN_AFTER = 20.0
SUBSTEPS = 50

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


def integrated_charge(frequencies, density, duration):
    """rms charge (C) that a current noise puts on a capacitor over duration (s), from its one-sided density
    (A/sqrt(Hz)) at increasing frequencies: the square root of the integral of S(f) sin^2(pi f T) / (pi f)^2.

    The density is interpolated log-log between its points, held at its first value below the band, where
    the kernel is T^2, and at its last value above it, where the kernel's mean is 1 / (2 pi^2 f^2)."""
    if len(frequencies) != len(density) or len(frequencies) < 3:
        raise JitterError(f"{len(frequencies)} frequencies and {len(density)} densities: not a spectrum")
    if not (math.isfinite(duration) and duration > 0):
        raise JitterError(f"the half period {duration:g} s is not a positive number")
    for frequency, value in zip(frequencies, density):
        if not (math.isfinite(frequency) and frequency > 0 and math.isfinite(value) and value > 0):
            raise JitterError(f"density {value:g} at {frequency:g} Hz is not a positive number")
    if any(high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise JitterError("the spectrum's frequencies do not increase")
    if not (frequencies[0] * duration < 1e-3 and frequencies[-1] * duration > 100 * MEAN_AFTER):
        raise JitterError(f"the band {frequencies[0]:g} to {frequencies[-1]:g} Hz does not cover a half period of "
                          f"{duration:g} s")

    def kernel(frequency):
        if frequency * duration > MEAN_AFTER:
            return 1 / (2 * (math.pi * frequency) ** 2)
        return (math.sin(math.pi * frequency * duration) / (math.pi * frequency)) ** 2

    variance = density[0] ** 2 * duration ** 2 * frequencies[0]
    variance += density[-1] ** 2 / (2 * math.pi ** 2 * frequencies[-1])
    for index in range(len(frequencies) - 1):
        low, high = frequencies[index], frequencies[index + 1]
        slope = math.log(density[index + 1] / density[index]) / math.log(high / low)
        points = [low * (high / low) ** (step / SUBSTEPS) for step in range(SUBSTEPS + 1)]
        values = [(density[index] * (point / low) ** slope) ** 2 * kernel(point) for point in points]
        variance += sum((b - a) * (va + vb) / 2 for a, b, va, vb in zip(points, points[1:], values, values[1:]))
    return math.sqrt(variance)


def period_jitter(noise_hl, noise_lh, ramp_charge, ramp_discharge, ich, idis, ct, window):
    """rms period jitter (s), the period (s) of the period equation without delays, and each part (s).
    Each noise is a voltage on vc: the trigger's at VHL and VLH, and the ramp's over its charging and
    discharging half. The charging parts end where vc rises at ich/Ct, the discharging ones where it
    falls at idis/Ct."""
    for name, value in (("noise at vhl", noise_hl), ("noise at vlh", noise_lh), ("charging noise", ramp_charge),
                        ("discharging noise", ramp_discharge), ("charging current", ich),
                        ("discharging current", idis), ("Ct", ct), ("window", window)):
        if not (math.isfinite(value) and value > 0):
            raise JitterError(f"{name} is {value:g}, not a positive number")
    parts = {"trigger_hl": noise_hl * ct / ich, "trigger_lh": noise_lh * ct / idis,
             "ramp_charge": ramp_charge * ct / ich, "ramp_discharge": ramp_discharge * ct / idis}
    period = ct * window * (1 / ich + 1 / idis)
    return math.sqrt(sum(part ** 2 for part in parts.values())), period, parts


def ramp_noise(setup, vlh, vhl, vbp, vbn, ich, idis, ct):
    """rms noise voltage (V) that the ramp's own devices put on Ct over the charging and the discharging
    half of the period equation."""
    body = RAMP_NOISE.format(vdd=f"{setup.vdd:g}", vbp=f"{vbp:.7g}", vbn=f"{vbn:.7g}", vhl=f"{vhl:.6g}",
                             vlh=f"{vlh:.6g}", points=RAMP_POINTS, start=f"{RAMP_START:g}", stop=f"{RAMP_STOP:g}")
    values = spice.run(setup, "jitter_ramp_noise", body, required=("ich_dc", "idis_dc"))
    for name, dc, transient in (("charging", values["ich_dc"], ich), ("discharging", values["idis_dc"], idis)):
        if not abs(dc / transient - 1) <= DC_AGREEMENT:
            raise JitterError(f"the {name} current at the noise run's operating point is {dc:g} A against "
                              f"{transient:g} A in the transient")
    noise = []
    for name, current in (("charge", ich), ("discharge", idis)):
        try:
            table = read_table(setup.folder / f"ramp_noise_{name}.txt", ["density"])
        except MeasurementError as error:
            raise JitterError(str(error)) from None
        half = ct * (vhl - vlh) / current
        noise.append(integrated_charge(table["scale"], table["density"], half) / ct)
    return tuple(noise)


def main():
    try:
        setup = spice.Setup.from_environment()
        vlh, vhl = model_blocks.trips(setup, setup.temp, setup.vdd, "jitter_trips")
        currents = spice.run(setup, "jitter_currents", CURRENTS.format(vdd=f"{setup.vdd:g}", vlh=f"{vlh:.6g}", vhl=f"{vhl:.6g}"),
                             required=("ich", "idis", "vbp", "vbn"))
        ich, idis = positive(currents, "ich"), -currents["idis"]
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
        ramp_charge, ramp_discharge = ramp_noise(setup, vlh, vhl, currents["vbp"], currents["vbn"], ich, idis, ct)
        sigma, period, parts = period_jitter(noise_hl, noise_lh, ramp_charge, ramp_discharge, ich, idis, ct,
                                             vhl - vlh)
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
    print(f"ramp_charge_uv = {ramp_charge * 1e6:.3f}")
    print(f"ramp_discharge_uv = {ramp_discharge * 1e6:.3f}")
    for name, part in parts.items():
        print(f"jitter_{name}_ns = {part * 1e9:.4f}")
    print(f"period_us = {period * 1e6:.3f}")
    print(f"jitter_ns = {sigma * 1e9:.4f}")
    print(f"jitter_ppm = {sigma / period * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
