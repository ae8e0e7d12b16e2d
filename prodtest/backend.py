"""ngspice back end of the production trim: the whole timer's clock period at one code, supply and temperature."""

import math
import re
from dataclasses import dataclass

from prodtest import spice

TRIM_BITS = 6
INSERTION_TEMP = 27.0
INSERTION_VDD = 0.60

# rising clock edges read after SETTLE_US, three whole periods
EDGES = 4

# the start-up leg overdrives the dac gate line, and the first periods run off until it has settled,
# which takes up to 300 us at ss and 0 c
SETTLE_US = 300.0

# the periods must agree this closely, or the timer was not in its steady state; at ff and 70 c the
# periods of a settled clock still differ by up to 0.54 % with 50 ns steps
SETTLED = 0.01

STOP_US = 750.0

# the trigger's slow regenerative trip makes the period depend on the time step: 0.2 us steps at the
# default reltol read 1.5 to 3 % off, while 50 ns steps at reltol 1e-4 agree with 10 ns steps within 0.05 %
STEP_US = 0.05
RELTOL = 1e-4


class MeasurementError(spice.SimulationError):
    """A run's readings are missing, garbled or not those of a steady clock."""


@dataclass(frozen=True)
class Reading:
    """One instance of the timer at one code, supply and temperature."""

    code: int
    vdd: float
    temp: float
    period: float
    clk_low: float
    clk_high: float
    vlh: float
    vhl: float
    high_time: float

    @property
    def frequency_hz(self):
        return 1.0 / self.period

    @property
    def duty_pct(self):
        """Share of the period with CLK above half the supply."""
        return 100.0 * self.high_time / self.period

    @property
    def rail_gap_pct(self):
        """The larger distance of CLK from a rail. An edge that overshoots a rail counts as reaching it."""
        return 100.0 * max(0.0, self.clk_low, self.vdd - self.clk_high) / self.vdd


def code_bits(code):
    """TRIM0 first."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 1 << TRIM_BITS:
        raise MeasurementError(f"trim code {code!r} is not an integer from 0 to {(1 << TRIM_BITS) - 1}")
    return [(code >> bit) & 1 for bit in range(TRIM_BITS)]


def label(code, vdd):
    return f"c{code}v{round(vdd * 1000):d}"


def instance(code, vdd):
    """The timer on its own supply, EN and TRIM through 10 kohm, CLK into the counter's flop and 20 fF."""
    name = label(code, vdd)
    lines = [f"* code {code} at {vdd:g} V",
             f"vdd_{name} vdd_{name} 0 {vdd:g}",
             f"ven_{name} ensrc_{name} 0 pwl(0 0 2u 0 2.1u {vdd:g})",
             f"ren_{name} ensrc_{name} en_{name} 10k",
             f"vhigh_{name} high_{name} 0 pwl(0 0 100n {vdd:g})"]
    pins = []
    for bit, level in enumerate(code_bits(code)):
        lines.append(f"rtrim{bit}_{name} {'high_' + name if level else '0'} trim{bit}_{name} 10k")
        pins.append(f"trim{bit}_{name}")
    lines += [f"xdut_{name} vdd_{name} 0 en_{name} {' '.join(pins)} clk_{name} kusnap",
              f"xff_{name} clk_{name} 0 0 0 vdd_{name} vdd_{name} q_{name} sky130_fd_sc_hd__dfxtp_1",
              f"cload_{name} clk_{name} 0 20f"]
    return "\n".join(lines)


def measures(code, vdd):
    """Rising CLK edges, then CLK's extremes and the trigger's input at both trips over the kept periods."""
    name = label(code, vdd)
    clk, x, vc = f"v(clk_{name})", f"v(xdut_{name}.x)", f"v(xdut_{name}.vc)"
    half = f"{vdd / 2:g}"
    lines = [f"meas tran {name}_rise{edge} when {clk}={half} rise={edge} td={SETTLE_US:g}u" for edge in range(1, EDGES + 1)]
    lines.append(f"meas tran {name}_fall1 when {clk}={half} fall=1 td=$&{name}_rise1")
    window = f"from=$&{name}_rise1 to=$&{name}_rise{EDGES}"
    lines += [f"meas tran {name}_low min {clk} {window}",
              f"meas tran {name}_high max {clk} {window}",
              f"meas tran {name}_vhl find {vc} when {x}={half} fall=1 td=$&{name}_rise1",
              f"meas tran {name}_vlh find {vc} when {x}={half} rise=1 td=$&{name}_rise1"]
    return lines


def body(points, stop_us=STOP_US):
    """A whole run: every (code, vdd) point as its own instance, all simulated together."""
    saves = []
    for code, vdd in points:
        name = label(code, vdd)
        saves += [f"v(clk_{name})", f"v(xdut_{name}.x)", f"v(xdut_{name}.vc)"]
    lines = [instance(code, vdd) for code, vdd in points]
    lines += [f".options reltol={RELTOL:g}", ".control", "save " + " ".join(saves),
              f"tran {STEP_US:g}u {stop_us:g}u 0 {STEP_US:g}u"]
    for code, vdd in points:
        lines += measures(code, vdd)
    lines.append(".endc")
    return "\n".join(lines)


def period_from_edges(times):
    """Mean period between rising edges, which must increase and agree within SETTLED."""
    if len(times) < 3:
        raise MeasurementError(f"{len(times)} rising edges, at least 3 are needed")
    for time in times:
        if not isinstance(time, (int, float)) or not math.isfinite(time):
            raise MeasurementError(f"edge time {time!r} is not a finite number")
    periods = [later - earlier for earlier, later in zip(times, times[1:])]
    if min(periods) <= 0.0:
        raise MeasurementError(f"edge times {times} do not increase")
    mean = (times[-1] - times[0]) / len(periods)
    spread = (max(periods) - min(periods)) / mean
    if spread > SETTLED:
        raise MeasurementError(f"periods {[f'{period:.4e}' for period in periods]} differ by {100 * spread:.2f} %, "
                               "so the clock has not settled")
    return mean


def reading(values, code, vdd, temp):
    """The Reading of one instance from a run's printed figures."""
    name = label(code, vdd)

    def figure(key):
        key = f"{name}_{key}".lower()
        if key not in values:
            raise MeasurementError(f"no {key} in the run's output")
        number = values[key]
        if not isinstance(number, (int, float)) or not math.isfinite(number):
            raise MeasurementError(f"{key} = {number!r} is not a finite number")
        return float(number)

    period = period_from_edges([figure(f"rise{edge}") for edge in range(1, EDGES + 1)])
    low, high = figure("low"), figure("high")
    if not low < high:
        raise MeasurementError(f"{name}: CLK low level {low:g} V is not below its high level {high:g} V")
    high_time = figure("fall1") - figure("rise1")
    if not 0.0 < high_time < period:
        raise MeasurementError(f"{name}: CLK stays high {high_time:g} s of a {period:g} s period")
    return Reading(code, vdd, temp, period, low, high, figure("vlh"), figure("vhl"), high_time)


class Backend:
    """Runs the whole timer through the bench's own ngspice set-up and keeps every reading."""

    def __init__(self, setup, prefix="timer", stop_us=STOP_US):
        self.setup = setup
        self.prefix = prefix
        self.stop_us = stop_us
        self.readings = {}

    def read(self, points, temp=INSERTION_TEMP, slowest=None):
        """Simulate (code, vdd) points together at one temperature and return their readings in order.

        With slowest, the longest period expected in seconds, the run stops once EDGES edges of that
        period have passed after SETTLE_US, instead of at the stop time that the end codes need.
        """
        points = [(code, float(vdd)) for code, vdd in points]
        missing = [point for point in points if (point[0], point[1], float(temp)) not in self.readings]
        if missing:
            name = f"{self.prefix}_t{temp:g}_" + "_".join(label(code, vdd) for code, vdd in missing)
            name = re.sub(r"[^\w]", "_", name)
            stop_us = self.stop_us if slowest is None else SETTLE_US + (EDGES + 0.5) * slowest * 1e6
            values = spice.run(self.setup, name, body(missing, stop_us), temp=temp, vdd=INSERTION_VDD)
            for code, vdd in missing:
                self.readings[(code, vdd, float(temp))] = reading(values, code, vdd, float(temp))
        return [self.readings[(code, vdd, float(temp))] for code, vdd in points]

    def measure_period(self, code, temp=INSERTION_TEMP, vdd=INSERTION_VDD):
        return self.read([(code, vdd)], temp)[0].period

    def period_at_insertion(self, code):
        """The measure_period of the production procedure, at 27 C and 0.60 V."""
        return self.measure_period(code, INSERTION_TEMP, INSERTION_VDD)
