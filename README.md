# Kusnap

Kusnap is a 32.0 kHz sleep-timer hard macro for SKY130. It runs from a 0.60 V always-on rail at under
150 nW and wakes a duty-cycled radio between listen windows. It is a current-starved RC relaxation
oscillator: a subthreshold beta multiplier sets a PTAT current, a trim DAC scales it, and the scaled
current charges and discharges a MIM timing capacitor between the two thresholds of a six-transistor
Schmitt trigger in weak inversion. The trigger is sized with the EKV weak-inversion threshold
expressions of *Weak Inversion Model of an Inverting CMOS Schmitt Trigger* (Nowbahari, Marchetti and
Azadmehr, ICCCAS 2022, section II). The part is trimmed once at production test, at 27 °C and 0.60 V,
and recalibrated by the radio against its crystal.

```
 EN ───┬──────────────────────────────────────────────┐
       v                                              v
 ┌───────────┐ iout  ┌──────────────┐ vbp,vbn┌─────────────┐  vc  ┌─────────┐  x  ┌────────┐
 │ reference │──────>│ trim DAC     │───────>│ ramp and Ct │─────>│ Schmitt │────>│ buffer │──┬──> CLK
 └───────────┘       │ (nfet units) │        └─────────────┘      └─────────┘     └────────┘  │
                     └──────────────┘               ^                  ^                      │
                        TRIM[5:0]                   └─────── phase ────┴──── feedback ────────┘
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | always-on rail, 0.57 to 0.63 V, and its ground |
| en | input | high runs the timer; low turns the reference off, holds Ct at vss and clk low |
| trim0 to trim5 | input | static trim code, trim5 is the MSB; frequency rises with the code |
| clk | output | rail-to-rail clock in the 0.60 V domain |

The top subcircuit is `kusnap` in `ip/kusnap.spice`.

## Blocks

| File | Contents |
|---|---|
| `ip/kusnap.spice` | top: the five blocks and estimated wire loads on the nets between them |
| `ip/kusnap_iref.spice` | beta multiplier on res_xhigh_po (through the `kusnap_rtc` wrapper, which applies the kit's TC1 and TC2), start-up leg, enable switches |
| `ip/kusnap_refmirror.spice` | 1:8 nfet_01v8_lvt pair, 1:1 pfet_01v8_lvt mirror, output device toward the DAC |
| `ip/kusnap_dac.spice` | 48-unit base and binary groups of 1 to 32 nfet units switched in their drains, charge and discharge bias diodes; typed out by `ip/kusnap_dac.py` (`make dac`) |
| `ip/kusnap_ramp.spice` | current source and sink, their switches, the enable reset and Ct (cap_mim_m3_1) |
| `ip/kusnap_schmitt.spice` | six-transistor inverting Schmitt trigger, M3 and M4 gated by clk |
| `ip/kusnap_buf.spice` | three tapered inverters from the trigger output to clk |

The period is T = Ct·ΔV·(1/Ich + 1/Idis) plus the trigger and buffer delays, each counted twice, with
Ich and Idis proportional to 48 + code. The production procedure (`prodtest/procedure.py`) measures
codes 0 and 63, interpolates on that period equation, measures the neighbour across 32.0 kHz and keeps
the nearer code. It fails on a reversed slope, a ratio f(63)/f(0) outside 2.0 to 2.5, a target outside
the range or a garbled reading. Its ngspice back end (`prodtest/backend.py`) is the trim search of the
trim, drift and clock testbenches.

## Results

All figures below are from the schematic (no layout has been drawn yet), with every MOSFET's junction
areas and estimated wire loads. They come from one `signoff run signoff/kusnap.toml` (report in `build/signoff/kusnap/report.json`,
other printed figures in each run's log under `build/signoff/kusnap/spec`). The corners are tt (0.60 V, 27 °C), slow (ss, high R and C, 0.57 V,
0 °C) and fast (ff, low R and C, 0.63 V, 70 °C); rows marked "at 27 °C, 0.60 V" hold that point at each
process corner. A dash is a figure that the run could not give, with the reason under the table.

| Bench | Figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| bracket | f(0) at 27 °C, 0.60 V (kHz) | at most 32 | 21.45 | 12.98 | 31.21 |
| bracket | f(63) at 27 °C, 0.60 V (kHz) | at least 32 | 45.24 | **24.57** | 69.17 |
| trim | err_pct after trim at 27 °C, 0.60 V (%) | ±1.5 | −0.56 (code 26) | — (a) | −0.37 (code 1) |
| trim | d ln I/dVDD of the charging current (/V) | near +1.3 | 0.92 | — (a) | 0.86 |
| trim | temperature coefficient of the charging current (ppm/K) | near that of ΔV | +7122 | — (a) | +7686 |
| drift | dev_pct over 0.57 to 0.63 V and 0 to 70 °C (%) | ±10 | **−30.4 to +49.0** | — (a) | **−20.3 to +51.3** |
| drift | VLH over the grid (mV) | at least 2φ | 180 to 237 | — (a) | 260 to 282 |
| drift | VDD − VHL over the grid (mV) | at least 2φ | 101 to 147 | — (a) | 61 to 106 |
| clock | err_pct at the corner's own supply and temperature (%) | ±1.5 at tt | −0.56 | — (a) | +50.3 (b) |
| clock | rail_gap_pct (%) | at most 10 | 0 | — (a) | 0 |
| mc_start | full_periods, 50 samples (0.57 V, 0 °C) | at least 2 | | 3 to 7 | |
| mc_start | hyst_mv, 50 samples | at least 50 | | 332 to 394 | |
| mc_start | out_low_pct and out_high_pct, 50 samples | at most 10, at least 90 | | 0 and 100 | |
| mc_start | VLH and VDD − VHL at the running trips, 50 samples (mV) | | | 20 to 107 and 107 to 180 | |
| startup | t_first_us, code 0 and code 63 | at most 300 | 153 and 98 | **340** and 227 | 72 and 46 |
| ref_start | t_settle_us after power-up and after EN | at most 300 | 29 and 33 | 71 and 137 | 10 and 11 |
| power | p_nw at code 63 | at most 150 | 73.9 | | |
| ekv | vhl_err_mv, 0.50 to 0.65 V (stretch) | at most 20 | 13.7 to 22.2 | 4.8 to 6.2 | 36.3 to 58.2 |
| ekv | vlh_err_mv, 0.50 to 0.65 V (stretch) | at most 20 | 37.9 to 47.1 | 16.0 to 23.6 | 66.1 to 71.1 |
| rtc | resistor at 70 °C and at 0 °C over 25 °C | 0.889 to 0.899, 1.058 to 1.068 | 0.8943 and 1.0634 | | |

Figures in bold miss their limit. (a) At slow the production procedure rejects the part, because
f(63)/f(0) = 1.90 lies below 2.0, so trim, drift and clock give no figure there. (b) clock_typical is
judged at tt only; at fast the figure is the drift of the trimmed part at 0.63 V and 70 °C. The
trigger's VLH trip is slow at ss and 0 °C, which accounts for the long first period at slow and for
the low VLH that mc_start reads at the running trips.

## Open items

Every row that is not met, and every part of the specification not built yet, stands in
`signoff/pending` with its best figure and reason; CI prints that list. Not built yet: the behavioural
model (rows model_mc and model_agree), the recalibration engine (rows cal_bench, cal_reset, cal_flow and
the retention and busy rules of `doc/recalibration.rst`), the drawn and extracted core, and the four
planted faults. Design failures met so far are in `doc/failures.md`, the review of the plan in
`doc/design_review.rst`, and the attempts on rows still missed in `doc/attempts/`.

## Use

The project needs the `signoff` command, which is its sign-off: only a last line of SIGNOFF PASS is
signed off, while SIGNOFF OPEN means that every failing item is on the pending list. It also needs
ngspice and the sky130A PDK under `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make run` | simulates the timer at typical, trims it as in production, and prints its frequency (`f_clock_khz`, `err_pct`) and power (`p_nw`) |
| `make test` | installs the Python packages of `requirements.txt` and runs the tests in `tests/` |
| `make signoff` | `signoff run signoff/kusnap.toml`, every check at every corner |
| `.ci/run` | what CI runs: installs everything, `make test`, then `signoff run` whole on every configuration in `signoff/` |

One bench at one corner runs with `signoff sim signoff/kusnap.toml BENCH --corner tt`.
