"""Block testbenches that set the behavioural model's parameters at one corner and mismatch sample."""

import math
from dataclasses import dataclass, field

from prodtest import spice

GROUPS = ("base", "b0", "b1", "b2", "b3", "b4", "b5")

# the trigger and buffer on a slow triangle; 40 ms per sweep keeps the lag near 1 mV at tt, and the 10 kohm
# source charges the ramp capacitor within 11 ns
TRIANGLE_MS = 40.0

# The trigger, its buffer, the flop and a ramp capacitor come in the same order in this deck and in the
# delays deck, so that a mismatch sample draws the same devices in both.
TRIPS = """
vsrc source 0 pwl(0 0 {ramp}m {vdd} {twice}m 0)
rin source in 10k
xct in 0 sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2
xst vdd 0 in x clk kusnap_schmitt
xbuf vdd 0 x clk 0 kusnap_buf
xff clk 0 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
cl clk 0 20f
vdd vdd 0 {vdd}
.control
save v(source) v(x)
tran 4u {twice}m
meas tran vhl find v(source) when v(x)={half} fall=1
meas tran vlh find v(source) when v(x)={half} rise=1
.endc
"""

# the reference, dac and ramp with vc held by a source, each code in turn. At each code the ramp
# discharges at vhl and then at vlh, starts to charge at vlh, charges at vhl and starts to discharge at
# vhl; every steady reading is the mean of the last AVERAGE_US of its step, and the charge that each
# switching of clk injects into vc is read over KICK_US after it
START_US = 220.0
SETTLE_US = 80.0
READ_US = 10.0
AVERAGE_US = 5.0
KICK_US = 10.0
CHARGE_US = 20.0
CODES = {"base": 0, "b0": 1, "b1": 2, "b2": 4, "b3": 8, "b4": 16, "b5": 32, "all": 63}

CURRENTS = """
vdd vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 10k
vclk clksrc 0 pwl({clk})
rclk clksrc clk 10k
vc vc 0 pwl({vc})
{trims}
xiref vdd 0 en enb iout hold kusnap_iref
xdac vdd 0 iout trim0 trim1 trim2 trim3 trim4 trim5 vbp vbn kusnap_dac
xramp vdd 0 vbp vbn clk hold vc kusnap_ramp
.control
save i(vc)
tran 0.2u {stop}u
{measures}
.endc
"""

# the trigger, buffer and ramp capacitor in a loop, with an ideal current switched by clk into vc; the
# delays are read at the slopes of the charging and discharging currents at codes 0 and 63
DELAY_PERIODS = 4
READ_AFTER = 1.5
CT_BOUND = 1.4e-12
DELAY_BOUND_US = 10.0
SETTLED_US = 1.0

DELAYS = """
vdd vdd 0 {vdd}
bramp 0 vc i={current}
xct vc 0 sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2
xst vdd 0 vc x clk kusnap_schmitt
xbuf vdd 0 x clk 0 kusnap_buf
xff clk 0 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
cl clk 0 20f
.ic v(vc)={start}
.options reltol=1e-4
.control
save v(vc) v(clk)
tran 0.05u {stop}u 0 0.05u uic
{measures}
.endc
"""


# the whole timer at codes 0 and 63 from a settled operating point with en low; en rises through 10 kohm
# with a 100 ns edge as in the startup testbench, and the first clk edge after it sets the wake-up time
WAKE_EN_US = 5.0
WAKE_STOP_US = 300.0

WAKE = """
vdd vdd 0 {vdd}
ven ensrc 0 pwl(0 0 {en_us:g}u 0 {en_top_us:g}u {vdd})
ren0 ensrc en0 10k
rlow0 0 low0 10k
xdut0 vdd 0 en0 low0 low0 low0 low0 low0 low0 clk0 kusnap
xff0 clk0 0 0 0 vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
cl0 clk0 0 20f
ren63 ensrc en63 10k
rhigh0 vdd trim63_0 10k
rhigh1 vdd trim63_1 10k
rhigh2 vdd trim63_2 10k
rhigh3 vdd trim63_3 10k
rhigh4 vdd trim63_4 10k
rhigh5 vdd trim63_5 10k
xdut63 vdd 0 en63 trim63_0 trim63_1 trim63_2 trim63_3 trim63_4 trim63_5 clk63 kusnap
xff63 clk63 0 0 0 vdd vdd q63 sky130_fd_sc_hd__dfxtp_1
cl63 clk63 0 20f
.options reltol=1e-4
.control
save v(en0) v(en63) v(clk0) v(clk63)
tran 50n {stop_us:g}u 0 50n
meas tran on0 when v(en0)={half} rise=1
meas tran on63 when v(en63)={half} rise=1
meas tran edge0 when v(clk0)={half} rise=1 td=$&on0
meas tran edge63 when v(clk63)={half} rise=1 td=$&on63
meas tran clk0_before max v(clk0) from=0 to=$&on0
meas tran clk63_before max v(clk63) from=0 to=$&on63
let first_edge0_us = 1e6 * (edge0 - on0)
let first_edge63_us = 1e6 * (edge63 - on63)
print first_edge0_us first_edge63_us clk0_before clk63_before
.endc
"""


class BlockError(spice.SimulationError):
    """A block testbench gave no usable parameter."""


@dataclass
class Parameters:
    """Everything the model reads: trips (V); delays (s), the trigger's steps on vc at the clk edges (V)
    and the charges (C) injected into vc as charging and discharging start, each at codes 0 and 63; Ct
    (F); each group's charging and discharging current (A, both positive) at VLH and VHL; and the wake-up
    time (s) by which the first ramp from 0 V after en rises is longer than a settled one, at codes 0 and
    63. first_edges holds
    the transistors' first edges (s) that set the wake-up times, and is no plusarg."""

    vlh: float = math.nan
    vhl: float = math.nan
    ct: float = math.nan
    td_rise: tuple = (math.nan, math.nan)
    td_fall: tuple = (math.nan, math.nan)
    step_top: tuple = (math.nan, math.nan)
    step_bottom: tuple = (math.nan, math.nan)
    q_charge: tuple = (math.nan, math.nan)
    q_discharge: tuple = (math.nan, math.nan)
    charge: dict = field(default_factory=dict)
    discharge: dict = field(default_factory=dict)
    compression: dict = field(default_factory=dict)
    wake: tuple = (math.nan, math.nan)
    first_edges: tuple = (math.nan, math.nan)

    def plusargs(self):
        """The model's command line, one +name=value for each parameter."""
        args = [f"+vlh={self.vlh:.9g}", f"+vhl={self.vhl:.9g}", f"+ct={self.ct:.9g}",
                f"+td_rise0={self.td_rise[0]:.9g}", f"+td_rise63={self.td_rise[1]:.9g}",
                f"+td_fall0={self.td_fall[0]:.9g}", f"+td_fall63={self.td_fall[1]:.9g}",
                f"+step_top0={self.step_top[0]:.9g}", f"+step_top63={self.step_top[1]:.9g}",
                f"+step_bottom0={self.step_bottom[0]:.9g}", f"+step_bottom63={self.step_bottom[1]:.9g}",
                f"+q_ch0={self.q_charge[0]:.9g}", f"+q_ch63={self.q_charge[1]:.9g}",
                f"+q_dis0={self.q_discharge[0]:.9g}", f"+q_dis63={self.q_discharge[1]:.9g}",
                f"+t_wake0={self.wake[0]:.9g}", f"+t_wake63={self.wake[1]:.9g}"]
        for table, kappa in self.compression.items():
            args.append(f"+kappa_{table}={kappa:.9g}")
        for group in GROUPS:
            low, high = self.charge[group]
            args += [f"+ich_lo_{group}={low:.9g}", f"+ich_hi_{group}={high:.9g}"]
            low, high = self.discharge[group]
            args += [f"+idis_lo_{group}={low:.9g}", f"+idis_hi_{group}={high:.9g}"]
        for arg in args:
            value = float(arg.split("=", 1)[1])
            if not math.isfinite(value):
                raise BlockError(f"model parameter {arg} is not a finite number")
        return args


def pwl(points):
    return " ".join(f"{time:g}u {value:g}" for time, value in points)


def trips(setup, temp, vdd, name="model_trips"):
    body = TRIPS.format(vdd=f"{vdd:g}", ramp=f"{TRIANGLE_MS:g}", twice=f"{2 * TRIANGLE_MS:g}", half=f"{vdd / 2:g}")
    values = spice.run(setup, name, body, required=("vlh", "vhl"), temp=temp, vdd=vdd)
    vlh, vhl = values["vlh"], values["vhl"]
    if not 0.0 < vlh < vhl < vdd:
        raise BlockError(f"{name}: trips vlh {vlh:g} V and vhl {vhl:g} V are not ordered within the supply")
    return vlh, vhl


def current_schedule(vlh, vhl, vdd):
    """The currents deck's waveforms (clk, vc and each trim pin, as time and level points) and its
    readings, as (name, kind, start, stop) with kind 'avg' or 'integ'."""
    clk, vc = [(0, vdd)], [(0, vhl)]
    trims = {bit: [(0, 0.0)] for bit in range(6)}
    readings = []

    def step(points, time, level):
        points += [(time, points[-1][1]), (time + 0.1, level)]

    time = START_US - SETTLE_US
    for name, code in CODES.items():
        for bit in range(6):
            step(trims[bit], time, vdd if code >> bit & 1 else 0.0)
        step(clk, time, vdd)
        step(vc, time, vhl)
        time += SETTLE_US
        readings.append((f"{name}_idis_hi", "avg", time - AVERAGE_US, time))
        step(vc, time, vlh)
        time += READ_US
        readings.append((f"{name}_idis_lo", "avg", time - AVERAGE_US, time))
        step(clk, time, 0.0)
        readings.append((f"{name}_kick_ch", "integ", time, time + KICK_US))
        time += CHARGE_US
        readings.append((f"{name}_ich_lo", "avg", time - AVERAGE_US, time))
        step(vc, time, vhl)
        time += READ_US
        readings.append((f"{name}_ich_hi", "avg", time - AVERAGE_US, time))
        step(clk, time, vdd)
        readings.append((f"{name}_kick_dis", "integ", time, time + KICK_US))
        time += KICK_US
    return readings, clk, vc, trims, time


def currents(setup, temp, vdd, vlh, vhl, name="model_currents"):
    """Each group's own charging and discharging current at both trips, and the charge injected into
    vc when charging and discharging start at codes 0 and 63."""
    readings, clk, vc, trims, stop = current_schedule(vlh, vhl, vdd)
    trim_lines = [f"vt{bit} ts{bit} 0 pwl({pwl(points)})\nrt{bit} ts{bit} trim{bit} 10k" for bit, points in trims.items()]
    measures = [f"meas tran {reading} {kind} i(vc) from={start:g}u to={stop_:g}u"
                for reading, kind, start, stop_ in readings]
    body = CURRENTS.format(vdd=f"{vdd:g}", clk=pwl(clk), vc=pwl(vc), trims="\n".join(trim_lines),
                           stop=f"{stop:g}", measures="\n".join(measures))
    values = spice.run(setup, name, body, required=[reading for reading, _, _, _ in readings], temp=temp, vdd=vdd)
    return group_currents(values)


def group_currents(values):
    """{group: (at vlh, at vhl)} for charging and for discharging, both positive, and the injected
    charges (C) at codes 0 and 63. The current into the vc source is positive while the ramp charges and
    negative while it discharges; a kick is the charge over KICK_US beyond the steady current."""
    charge, discharge = {}, {}
    for group in GROUPS:
        charge[group] = (values[f"{group}_ich_lo"], values[f"{group}_ich_hi"])
        discharge[group] = (-values[f"{group}_idis_lo"], -values[f"{group}_idis_hi"])
    for table, what in ((charge, "charging"), (discharge, "discharging")):
        for current in table["base"]:
            if not current > 0:
                raise BlockError(f"the base {what} current {current:g} A is not positive")
        for group in GROUPS[1:]:
            table[group] = tuple(total - base for total, base in zip(table[group], table["base"]))
    charge["all"] = (values["all_ich_lo"], values["all_ich_hi"])
    discharge["all"] = (-values["all_idis_lo"], -values["all_idis_hi"])
    totals = {"ich_lo": values["all_ich_lo"], "ich_hi": values["all_ich_hi"],
              "idis_lo": -values["all_idis_lo"], "idis_hi": -values["all_idis_hi"]}
    fitted = {}
    for name, table, index in (("ich_lo", charge, 0), ("ich_hi", charge, 1), ("idis_lo", discharge, 0),
                               ("idis_hi", discharge, 1)):
        fitted[name] = compression(table["base"][index], [table[group][index] for group in GROUPS[1:]],
                                   totals[name])
    kicks = {}
    for group in ("base", "all"):
        charging = values[f"{group}_kick_ch"] - values[f"{group}_ich_lo"] * KICK_US * 1e-6
        discharging = -values[f"{group}_kick_dis"] + values[f"{group}_idis_hi"] * KICK_US * 1e-6
        kicks[group] = (charging, discharging)
    return charge, discharge, kicks, fitted


def compression(base, increments, total):
    """kappa of I = base + X - kappa X**2, where X sums the unit currents of the groups switched on.

    A group measured alone on top of the base reads x = L - kappa L**2, so its own L is
    (1 - sqrt(1 - 4 kappa x)) / (2 kappa); kappa is the value at which all groups together read total.
    The current falls short of the sum of the groups at low supply, where the units near the edge of
    saturation as their drain line drops with the current."""
    if not (base > 0 and all(x > 0 for x in increments) and total > base):
        raise BlockError(f"base {base:g} A, groups {increments} and all {total:g} A are not a rising current")

    def reading(kappa):
        if abs(kappa) < 1e-30:
            whole = sum(increments)
        else:
            whole = sum((1 - math.sqrt(1 - 4 * kappa * x)) / (2 * kappa) for x in increments)
        return base + whole - kappa * whole ** 2 - total

    low, high = -10.0 / sum(increments), 0.999 / (4 * max(increments))
    if reading(low) * reading(high) > 0:
        raise BlockError(f"no compression fits base {base:g} A, groups {increments} and all {total:g} A")
    for _ in range(200):
        middle = (low + high) / 2
        if reading(low) * reading(middle) <= 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def code_currents(table, code):
    """Mean of a code's current at the two trips, as read at code 0 or code 63."""
    if code not in (0, 63):
        raise ValueError(f"only codes 0 and 63 are read whole, not {code}")
    return sum(table["base" if code == 0 else "all"]) / 2


def delays(setup, temp, vdd, vlh, vhl, charge, discharge, name="model_delays"):
    """Delays from each trip to the clk edge, and the capacitance on vc, at the slopes of codes 0 and 63.

    The current source switches with clk, so the loop runs at the code's slope. Each code runs for
    DELAY_PERIODS periods of a generous estimate, and one whole period is read from READ_AFTER of them."""
    half = vdd / 2
    swing = vhl - vlh
    phases = []
    start = 0.0
    for code in (0, 63):
        ich, idis = code_currents(charge, code), code_currents(discharge, code)
        period_us = 1e6 * CT_BOUND * swing * (1 / ich + 1 / idis) + 2 * DELAY_BOUND_US
        phases.append((code, ich, idis, start, start + DELAY_PERIODS * period_us, period_us))
        start += DELAY_PERIODS * period_us
    switch = phases[1][3]
    smooth = f"0.5*(1+tanh((v(clk)-{half:g})/0.01))"
    ich_expr = f"(time<{switch:g}e-6 ? {phases[0][1]:.6g} : {phases[1][1]:.6g})"
    idis_expr = f"(time<{switch:g}e-6 ? {phases[0][2]:.6g} : {phases[1][2]:.6g})"
    current = f"{ich_expr}*(1-{smooth})-{idis_expr}*{smooth}"
    low, high = levels(vlh, vhl)
    measures = []
    for code, _, _, begin, _, period_us in phases:
        after = f"td={begin + READ_AFTER * period_us:g}u"
        measures += [f"meas tran c{code}_a when v(vc)={low:g} rise=1 {after}",
                     f"meas tran c{code}_b when v(vc)={high:g} rise=1 td=$&c{code}_a",
                     f"meas tran c{code}_rise when v(clk)={half:g} rise=1 td=$&c{code}_b",
                     f"meas tran c{code}_c when v(vc)={high:g} fall=1 td=$&c{code}_rise",
                     f"meas tran c{code}_d when v(vc)={low:g} fall=1 td=$&c{code}_c",
                     f"meas tran c{code}_fall when v(clk)={half:g} fall=1 td=$&c{code}_d",
                     f"let c{code}_rise_after = c{code}_rise + {SETTLED_US:g}e-6",
                     f"let c{code}_fall_after = c{code}_fall + {SETTLED_US:g}e-6",
                     f"meas tran c{code}_top_after find v(vc) at=$&c{code}_rise_after",
                     f"meas tran c{code}_bottom_after find v(vc) at=$&c{code}_fall_after"]
    body = DELAYS.format(vdd=f"{vdd:g}", current=current, start=f"{vlh:g}", stop=f"{phases[1][4]:g}",
                         measures="\n".join(measures))
    keys = "a b rise c d fall top_after bottom_after".split()
    required = [f"c{code}_{key}" for code in (0, 63) for key in keys]
    values = spice.run(setup, name, body, required=required, temp=temp, vdd=vdd)
    return delay_figures(values, phases, vlh, vhl)


def levels(vlh, vhl):
    """The two levels between which the delays testbench times the ramp."""
    swing = vhl - vlh
    return vlh + 0.25 * swing, vlh + 0.75 * swing


def delay_figures(values, phases, vlh, vhl):
    """td_rise and td_fall (s) at codes 0 and 63, the mean capacitance on vc (F), and the step that
    the trigger's switching puts on vc at each clk edge (V, positive when it moves vc the way the next
    ramp goes) at codes 0 and 63.

    The ramps are drawn on straight through their two timed levels, as the model runs them. A delay runs
    from where the ramp meets the static trip to the clk edge, so it is negative where the trigger trips
    early. A step is where the ramp meets the edge less where the next ramp, drawn back from SETTLED_US
    after the edge, meets it."""
    low, high = levels(vlh, vhl)
    span = high - low
    rise, fall, capacitance, slopes = [], [], [], []
    for code, ich, idis, begin, end, _ in phases:
        first, last = values[f"c{code}_a"], values[f"c{code}_fall"] + SETTLED_US * 1e-6
        if not begin * 1e-6 <= first < last <= end * 1e-6:
            raise BlockError(f"code {code}: the period read from {first:g} s to {last:g} s leaves its phase "
                             f"from {begin * 1e-6:g} s to {end * 1e-6:g} s")
        up = values[f"c{code}_b"] - values[f"c{code}_a"]
        down = values[f"c{code}_d"] - values[f"c{code}_c"]
        if not (up > 0 and down > 0):
            raise BlockError(f"code {code}: the ramp's crossing times do not increase")
        up_slope, down_slope = span / up, span / down
        rise.append(values[f"c{code}_rise"] - (values[f"c{code}_b"] + (vhl - high) / up_slope))
        fall.append(values[f"c{code}_fall"] - (values[f"c{code}_d"] + (low - vlh) / down_slope))
        capacitance += [ich * up / span, idis * down / span]
        slopes.append((up_slope, down_slope))
    for delay in rise + fall:
        if not -1e-5 < delay < 1e-5:
            raise BlockError(f"a trip delay of {delay:g} s is not a trigger delay")
    settled = SETTLED_US * 1e-6
    step_top, step_bottom = [], []
    for (code, *_), (up_slope, down_slope), td_rise, td_fall in zip(phases, slopes, rise, fall):
        top = values[f"c{code}_top_after"] + down_slope * settled
        bottom = values[f"c{code}_bottom_after"] - up_slope * settled
        step_top.append(vhl + up_slope * td_rise - top)
        step_bottom.append(bottom - (vlh - down_slope * td_fall))
    return tuple(rise), tuple(fall), sum(capacitance) / len(capacitance), tuple(step_top), tuple(step_bottom)


def first_edges(setup, temp, vdd, name="model_wake"):
    """Time (s) from en rising to the first rising clk edge of the transistors, codes 0 and 63."""
    body = WAKE.format(vdd=f"{vdd:g}", half=f"{vdd / 2:g}", en_us=WAKE_EN_US, en_top_us=WAKE_EN_US + 0.1,
                       stop_us=WAKE_STOP_US)
    values = spice.run(setup, name, body, temp=temp, vdd=vdd,
                       required=("first_edge0_us", "first_edge63_us", "clk0_before", "clk63_before"))
    return wake_edges(values, vdd)


def wake_edges(values, vdd):
    """The two first edges (s) from the wake deck's figures; clk must be low until en rises."""
    edges = []
    for code in (0, 63):
        before, edge = values[f"clk{code}_before"], values[f"first_edge{code}_us"]
        if not before < vdd / 2:
            raise BlockError(f"code {code}: clk reached {before:g} V while en was low")
        if not 0.0 < edge < WAKE_STOP_US - WAKE_EN_US:
            raise BlockError(f"code {code}: first clk edge {edge:g} us after en is not within the run")
        edges.append(edge * 1e-6)
    return tuple(edges)


def ramp_from_zero(parameters, code):
    """Time (s) that the model takes from the start of its first ramp at 0 V to the first rising clk edge,
    at code 0 or 63: the source node's shared charge, the ramp to VHL and the trip delay."""
    index = {0: 0, 63: 1}[code]
    low, high = parameters.charge["base" if code == 0 else "all"]
    start = parameters.q_charge[index] / parameters.ct
    span = parameters.vhl - parameters.vlh

    def at(v):
        return low + (high - low) * (v - parameters.vlh) / span

    begin, end = at(start), at(parameters.vhl)
    if not (begin > 0 and end > 0 and start < parameters.vhl):
        raise BlockError(f"code {code}: no first ramp from {start:g} V at {begin:g} A to {parameters.vhl:g} V at {end:g} A")
    if abs(end / begin - 1) < 1e-6:
        ramp = parameters.ct * (parameters.vhl - start) / begin
    else:
        ramp = parameters.ct * (parameters.vhl - start) / (end - begin) * math.log(end / begin)
    return ramp + parameters.td_rise[index]


def wake_times(parameters, edges):
    """The wake-up times (s) at codes 0 and 63 that put the model's first edge on the transistors'. A time
    is negative where the transistors' first ramp runs faster than the settled one (code 63 at fast)."""
    for code, edge in zip((0, 63), edges):
        if not edge > 0:
            raise BlockError(f"code {code}: a first edge {edge:g} s after en")
    return tuple(edge - ramp_from_zero(parameters, code) for code, edge in zip((0, 63), edges))


def measure(setup, temp=None, vdd=None, prefix="model", first_edge=False):
    """The model's parameters at the bench's corner and sample, from its block testbenches, at the
    corner's own supply and temperature unless others are given.

    The wake deck simulates the whole timer, and no period depends on it, so it runs only for first_edge.
    Without it the wake-up times are zero and the model's first ramp starts as en rises."""
    temp = setup.temp if temp is None else temp
    vdd = setup.vdd if vdd is None else vdd
    tag = f"{prefix}_t{temp:g}_v{round(1000 * vdd)}"
    vlh, vhl = trips(setup, temp, vdd, f"{tag}_trips")
    charge, discharge, kicks, fitted = currents(setup, temp, vdd, vlh, vhl, f"{tag}_currents")
    td_rise, td_fall, ct, step_top, step_bottom = delays(setup, temp, vdd, vlh, vhl, charge, discharge, f"{tag}_delays")
    q_charge = (kicks["base"][0], kicks["all"][0])
    q_discharge = (kicks["base"][1], kicks["all"][1])
    parameters = Parameters(vlh, vhl, ct, td_rise, td_fall, step_top, step_bottom, q_charge, q_discharge, charge,
                            discharge, fitted)
    parameters.wake = (0.0, 0.0)
    if first_edge:
        parameters.first_edges = first_edges(setup, temp, vdd, f"{tag}_wake")
        parameters.wake = wake_times(parameters, parameters.first_edges)
    return parameters
