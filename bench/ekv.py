"""Slope factors and I0 of the trigger's devices, then the EKV trip points against the simulated ones."""

import re
import sys

from prodtest import spice
from bench import biaspath, thresholds, weak_inversion

SUPPLIES = (0.50, 0.55, 0.60, 0.65)
# the trip lags a ramp by about its square root; 40 ms per sweep keeps the lag near 1 mV at tt
RAMP = 0.04
GATE_STEP = 0.005
DRAIN = 0.2
WINDOW = (0.10, 0.25)
TOLERANCE = 0.08
WINDOW_VDD = 0.60
WINDOW_TEMPERATURES = (0.0, 70.0)
SCHMITT = spice.ROOT / "ip" / "kusnap_schmitt.spice"
DEVICE = re.compile(r"^\s*(xm[1-6])\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__[np]fet_01v8_lvt)\s+(.*)$", re.I)
SIZE = re.compile(r"\b(w|l)\s*=\s*([0-9.eE+-]+)", re.I)


def device_sizes(path=SCHMITT):
    """Model, width and length of M1, M2, M5 and M6 as drawn in the trigger's netlist."""
    sizes = {}
    for line in path.read_text().splitlines():
        match = DEVICE.match(line)
        if match:
            found = dict((key.lower(), float(value)) for key, value in SIZE.findall(match[3]))
            if set(found) != {"w", "l"}:
                raise spice.SimulationError(f"{path.name}: no w and l on {match[1]}")
            sizes[match[1].lower()] = (match[2].lower(), found["w"], found["l"])
    missing = [name for name in ("xm1", "xm2", "xm5", "xm6") if name not in sizes]
    if missing:
        raise spice.SimulationError(f"{path.name}: {', '.join(missing)} not found")
    return sizes


def device_lines(sizes):
    lines = ["vgn gn 0 0", "vgp gp 0 0"]
    for name, (model, width, length) in sizes.items():
        if name not in ("xm1", "xm2", "xm5", "xm6"):
            continue
        pfet = "pfet" in model
        area, perimeter = 0.29 * width, 2 * (width + 0.29)
        lines.append(f"vd_{name} d_{name} 0 {-DRAIN if pfet else DRAIN}")
        lines.append(f"{name} d_{name} {'gp' if pfet else 'gn'} 0 0 {model} w={width:g} l={length:g} "
                     f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    return lines


def supply_tag(vdd):
    return f"{round(vdd * 1000):d}"


def sweep_lines(supplies, prefix):
    """A slow triangle into the trigger and buffer at each supply, written to PREFIX_sweep_TAG.txt."""
    lines = []
    for vdd in supplies:
        tag = supply_tag(vdd)
        lines += [f"vsupply_{tag} vdd_{tag} 0 {vdd:g}",
                  f"vin_{tag} source_{tag} 0 pwl(0 0 {RAMP:g} {vdd:g} {2 * RAMP:g} 0)",
                  f"rin_{tag} source_{tag} in_{tag} 10k",
                  f"xst_{tag} vdd_{tag} 0 in_{tag} x_{tag} clk_{tag} kusnap_schmitt",
                  f"xbuf_{tag} vdd_{tag} 0 x_{tag} clk_{tag} 0 kusnap_buf",
                  f"cload_{tag} clk_{tag} 0 22f"]
    nodes = " ".join(f"v(source_{tag}) v(x_{tag}) v(xst_{tag}.p) v(xst_{tag}.n)" for tag in map(supply_tag, supplies))
    lines += [".control", f"save {nodes}", f"tran {RAMP / 10000:g} {2 * RAMP:g}"]
    for tag in map(supply_tag, supplies):
        lines.append(f"wrdata {prefix}_sweep_{tag}.txt v(source_{tag}) v(x_{tag}) v(xst_{tag}.p) v(xst_{tag}.n)")
    return lines


def trips(folder, prefix, vdd):
    """VHL and VLH of one supply's triangle."""
    record = thresholds.read_table(folder / f"{prefix}_sweep_{supply_tag(vdd)}.txt", ["input", "out", "p", "n"])
    rising, falling = thresholds.split_triangle(record)
    return thresholds.hysteresis(rising, falling, vdd)


def window_body(prefix):
    return "\n".join(sweep_lines([WINDOW_VDD], prefix) + ["echo ekv_done = 1", ".endc"])


def body(sizes):
    lines = device_lines(sizes)
    lines += sweep_lines(SUPPLIES, "ekv")
    lines += ["save i(vd_xm1) i(vd_xm2) i(vd_xm5) i(vd_xm6)", f"dc vgn 0 0.3 {GATE_STEP:g}",
              "let m2 = -i(vd_xm2)", "let m6 = -i(vd_xm6)", "wrdata ekv_nfet.txt m2 m6",
              f"dc vgp 0 -0.3 -{GATE_STEP:g}",
              "let m1 = i(vd_xm1)", "let m5 = i(vd_xm5)", "wrdata ekv_pfet.txt m1 m5",
              "echo ekv_done = 1", ".endc"]
    return "\n".join(lines)


def fitted(folder, phi):
    nfet = thresholds.read_table(folder / "ekv_nfet.txt", ["m2", "m6"])
    pfet = thresholds.read_table(folder / "ekv_pfet.txt", ["m1", "m5"])
    vsg = [-v for v in pfet["scale"]]
    devices = {}
    for name, gate, table in (("m1", vsg, pfet), ("m2", nfet["scale"], nfet), ("m5", vsg, pfet), ("m6", nfet["scale"], nfet)):
        try:
            devices[name] = weak_inversion.fit(gate, table[name], phi, *WINDOW, tolerance=TOLERANCE)
        except weak_inversion.FitError as error:
            raise weak_inversion.FitError(f"{name}: {error}") from None
    return devices


def main():
    try:
        setup = spice.Setup.from_environment()
        phi = weak_inversion.thermal_voltage(setup.temp)
        if DRAIN < 4 * phi:
            raise spice.SimulationError(f"drain bias {DRAIN} V is under 4 phi at {setup.temp} C")
        spice.run(setup, "ekv", body(device_sizes()), required=("ekv_done",), parents=())
        devices = fitted(setup.folder, phi)
        n_n, n_p = devices["m2"].n, devices["m1"].n
        for name, device in sorted(devices.items()):
            print(f"n_{name} = {device.n:.4f}")
            print(f"i0_{name}_pa = {device.i0 * 1e12:.5g}")
        print(f"n_n = {n_n:.4f}")
        print(f"n_p = {n_p:.4f}")
        i0 = {name: device.i0 for name, device in devices.items()}
        print(f"ln_lambda = {weak_inversion.log_lambda(i0['m2'], i0['m1'], i0['m6'], i0['m5']):.4f}")

        trip_points = []
        for vdd in SUPPLIES:
            tag = supply_tag(vdd)
            high_to_low, low_to_high = trips(setup.folder, "ekv", vdd)
            vhl_pred = weak_inversion.vhl(vdd, phi, n_n, n_p, i0["m2"], i0["m1"], i0["m6"])
            vlh_pred = weak_inversion.vlh(vdd, phi, n_n, n_p, i0["m2"], i0["m1"], i0["m5"])
            print(f"vhl_pred_mv_{tag} = {vhl_pred * 1e3:.2f}")
            print(f"vhl_sim_mv_{tag} = {high_to_low.input * 1e3:.2f}")
            print(f"vlh_pred_mv_{tag} = {vlh_pred * 1e3:.2f}")
            print(f"vlh_sim_mv_{tag} = {low_to_high.input * 1e3:.2f}")
            print(f"hyst_mv_{tag} = {(high_to_low.input - low_to_high.input) * 1e3:.2f}")
            print(f"vp_hl_mv_{tag} = {high_to_low.p * 1e3:.2f}")
            print(f"vn_hl_mv_{tag} = {high_to_low.n * 1e3:.2f}")
            print(f"vp_lh_mv_{tag} = {low_to_high.p * 1e3:.2f}")
            print(f"vn_lh_mv_{tag} = {low_to_high.n * 1e3:.2f}")
            print(f"vhl_err_mv = {abs(vhl_pred - high_to_low.input) * 1e3:.2f}")
            print(f"vlh_err_mv = {abs(vlh_pred - low_to_high.input) * 1e3:.2f}")
            trip_points.append((vhl_pred, high_to_low.input, vlh_pred, low_to_high.input))

        # the same trips again under one name each, in supply order, for the datasheet
        for index, name in enumerate(("vhl_predicted_mv", "vhl_simulated_mv", "vlh_predicted_mv", "vlh_simulated_mv")):
            for point in trip_points:
                print(f"{name} = {point[index] * 1e3:.2f}")

        # the window's temperature coefficient beside that of phi, at 0.60 V
        window, kelvin = {}, {}
        for temp in WINDOW_TEMPERATURES:
            prefix = f"window_t{temp:g}"
            spice.run(setup, prefix, window_body(prefix), required=("ekv_done",), temp=temp, parents=())
            high_to_low, low_to_high = trips(setup.folder, prefix, WINDOW_VDD)
            window[temp] = high_to_low.input - low_to_high.input
            kelvin[temp] = temp + 273.15
            print(f"window_mv_t{temp:g} = {window[temp] * 1e3:.2f}")
        print(f"tc_window_ppm = {1e6 * biaspath.log_slope(window, 'window'):.0f}")
        print(f"tc_phi_ppm = {1e6 * biaspath.log_slope(kelvin, 'phi'):.0f}")
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"ekv: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
