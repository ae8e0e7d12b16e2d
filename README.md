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
process corner.

| Bench | Figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| bracket | f(0) at 27 °C, 0.60 V (kHz) | at most 32 | 21.50 | 16.48 | 27.73 |
| bracket | f(63) at 27 °C, 0.60 V (kHz) | at least 32 | 47.47 | 33.97 | 62.12 |
| trim | err_pct after trim at 27 °C, 0.60 V (%) | ±1.5 | +0.40 (code 25) | −0.12 (code 54) | +0.68 (code 8) |
| trim | d ln I/dVDD of the charging current (/V) | near that of ΔV | 0.95 | 1.24 | 0.88 |
| trim | temperature coefficient of the charging current (ppm/K) | near that of ΔV | −2821 | −2622 | −1475 |
| drift | dev_pct over 0.57 to 0.63 V and 0 to 70 °C (%) | ±10 | −1.6 to +8.8 | **−12.6 to +15.9** | **−1.9 to +19.8** |
| drift | VLH over the grid (mV) | at least 2φ | 256 to 312 | 155 to 264 | 311 to 355 |
| drift | VDD − VHL over the grid (mV) | at least 2φ | 103 to 129 | 138 to 171 | 64 to 97 |
| clock | err_pct at the corner's own supply and temperature (%) | ±1.5 at tt | +0.40 | −12.7 (a) | +14.7 (a) |
| clock | rail_gap_pct (%) | at most 10 | 0 | 0 | 0 |
| mc_start | full_periods, 50 samples (0.57 V, 0 °C) | at least 2 | | 7 to 13 | |
| mc_start | hyst_mv, 50 samples | at least 50 | | 228 to 259 | |
| mc_start | out_low_pct and out_high_pct, 50 samples | at most 10, at least 90 | | 0 and 100 | |
| mc_start | VLH and VDD − VHL at the running trips, 50 samples (mV) | | | 168 to 197 and 124 to 166 | |
| startup | t_first_us, code 0 and code 63 | at most 300 | 165 and 101 | 261 and 186 | 99 and 57 |
| ref_start | t_settle_us after power-up and after EN | at most 300 | 29 and 33 | 71 and 137 | 10 and 11 |
| ref_start | slow_ramp_dev_pct, 300 µs after a 10 ms supply ramp (%) | at most 5 | 0.00 | 0.00 | 0.00 |
| power | p_nw at code 63 | at most 150 | 81.3 | | |
| ekv | vhl_err_mv, 0.50 to 0.65 V (stretch) | at most 20 | 14.3 to 22.2 | 5.3 to 8.3 | 40.1 to 56.8 |
| ekv | vlh_err_mv, 0.50 to 0.65 V (stretch) | at most 20 | 28.1 to 34.0 | 21.5 to 25.9 | 49.7 to 73.0 |
| rtc | resistor at 70 °C and at 0 °C over 25 °C | 0.889 to 0.899, 1.058 to 1.068 | 0.894 and 1.063 | 0.894 and 1.063 | 0.894 and 1.063 |

Figures in bold miss their limit. (a) clock_typical is judged at tt only; at slow and fast the figure
is the drift of the trimmed part at the corner's own supply and temperature. The drift misses at slow
and fast come from the hysteresis window, which shrinks with temperature faster at those corners than
the charging current falls (`doc/attempts/drift.md`).

![Drift over supply and temperature at each corner](doc/plots/drift.png)

The plot is written by `python3 doc/plots/drift.py` from the drift runs of the same sign-off run.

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
