"""Supply and temperature coefficients of the charging current, from the reference through the DAC to the ramp."""

import math

from prodtest import spice

SUPPLIES = (0.57, 0.63)
TEMPERATURES = (0.0, 70.0)
NOMINAL_VDD = 0.60
NOMINAL_TEMP = 27.0

# the charging path alone: vc held at mid-window, clk low
BODY = """
ven ens 0 {vdd}
ren ens en 10k
rclk 0 clk 10k
{trims}
xiref vdd 0 en enb iout hold kusnap_iref
xdac vdd 0 iout trim0 trim1 trim2 trim3 trim4 trim5 vbp vbn kusnap_dac
xramp vdd 0 vbp vbn clk hold vc kusnap_ramp
vdd vdd 0 {vdd}
vc vc 0 0.3
.control
save i(vc)
tran 1u 400u
meas tran icharge avg i(vc) from=350u to=400u
.endc
"""


def body(vdd, code):
    if not 0 <= code <= 63:
        raise ValueError(f"trim code {code} is outside 0 to 63")
    trims = "\n".join(f"rt{bit} {'ens' if code >> bit & 1 else '0'} trim{bit} 10k" for bit in range(6))
    return BODY.format(vdd=f"{vdd:g}", trims=trims)


def current(values, name):
    """The charging current that one run printed, as a positive number."""
    if "icharge" not in values:
        raise spice.SimulationError(f"{name}: no icharge")
    amperes = abs(values["icharge"])
    if not math.isfinite(amperes) or amperes < 1e-12:
        raise spice.SimulationError(f"{name}: charging current {values['icharge']} A is not a current")
    return amperes


def log_slope(table, what):
    """d ln y/dx between the two points of {x: y}, whatever their order; every y must be positive."""
    if len(table) != 2:
        raise ValueError(f"{what} needs exactly two points, got {len(table)}")
    (low, low_value), (high, high_value) = sorted(table.items())
    if high == low:
        raise ValueError(f"{what} points coincide")
    for value in (low_value, high_value):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{what} value {value} is not a positive number")
    return math.log(high_value / low_value) / (high - low)


def from_currents(supply, temperature):
    """d ln I/dVDD in 1/V and the temperature coefficient in ppm/K, from {vdd: amperes} and {temp: amperes}."""
    return log_slope(supply, "supply"), 1e6 * log_slope(temperature, "temperature")


def coefficients(setup, code=25):
    """Simulate the charging path at 0.57 and 0.63 V (27 C) and at 0 and 70 C (0.60 V)."""
    supply, temperature = {}, {}
    for vdd in SUPPLIES:
        name = f"biaspath_v{round(vdd * 100)}"
        supply[vdd] = current(spice.run(setup, name, body(vdd, code), ("icharge",), temp=NOMINAL_TEMP, vdd=vdd), name)
    for temp in TEMPERATURES:
        name = f"biaspath_t{round(temp)}"
        temperature[temp] = current(spice.run(setup, name, body(NOMINAL_VDD, code), ("icharge",), temp=temp,
                                              vdd=NOMINAL_VDD), name)
    return from_currents(supply, temperature)


def main():
    slope, drift = coefficients(spice.Setup.from_environment())
    print(f"dlni_dvdd = {slope:.4g}")
    print(f"tc_ppm = {drift:.4g}")


if __name__ == "__main__":
    main()
