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
| `ip/kusnap_iref.spice` | beta multiplier on res_xhigh_po (through the `kusnap_rtc` wrapper, which applies the kit's TC1 and TC2), enable switches, start-up leg and the `hold` output |
| `ip/kusnap_refmirror.spice` | 1:8 nfet_01v8_lvt pair, 1:1 pfet_01v8_lvt mirror, output device toward the DAC |
| `ip/kusnap_dac.spice` | 44-unit base and binary groups of 1 to 32 nfet units switched in their drains, charge and discharge bias diodes; typed out by `ip/kusnap_dac.py` (`make dac`) |
| `ip/kusnap_ramp.spice` | current source and sink, their switches, the reset and Ct (cap_mim_m3_1) |
| `ip/kusnap_schmitt.spice` | six-transistor inverting Schmitt trigger, M3 and M4 gated by clk |
| `ip/kusnap_buf.spice` | three tapered stages from the trigger output to clk, the last a NOR with `hold` |

The period is T = Ct·ΔV·(1/Ich + 1/Idis) plus the trigger and buffer delays, each counted twice, with
Ich and Idis proportional to 44 + code. The production procedure (`prodtest/procedure.py`) measures
codes 0 and 63, interpolates on that period equation, measures the neighbour across 32.0 kHz and keeps
the nearer code. It fails on a reversed slope, a ratio f(63)/f(0) outside 2.0 to 2.5, a target outside
the range, a garbled reading, neighbours that do not bracket 32.0 kHz, or a step between them outside
half to twice the step of the period equation. Its ngspice back end (`prodtest/backend.py`) is the trim
search of the trim, drift and clock testbenches.

### Start-up and hold

While EN is low, or from power-up until the reference conducts, the reference's `hold` output is high.
Hold resets Ct to vss, pulls clk low through the buffer's last stage and switches off the buffer's
pull-up headers, which carry most of the leakage at the fast corner. With hold high, an injector sinks a
fixed current from the mirror's gate line, so the mirror slews its own lines and the DAC input line. A
copy of the DAC input diode trips a latch once the DAC conducts, hold falls, and no start-up current
flows while the timer runs. At release the DAC input line overshoots its final level by 65 to 77 mV
(tt and fast), so the first full period after start-up at code 63 is 12 to 18 % short of the settled
period (hand deck with signoff's settings, not kept).

## Results

All figures below are from the schematic (no layout has been drawn yet), with every MOSFET's junction
areas and estimated wire loads. They come from one `signoff run signoff/kusnap.toml` of this design
(report in `build/signoff/kusnap/report.json`, other printed figures in each run's log under
`build/signoff/kusnap/spec`). The corners are tt (0.60 V, 27 °C), slow (ss, high R and C, 0.57 V,
0 °C) and fast (ff, low R and C, 0.63 V, 70 °C); rows marked "at 27 °C, 0.60 V" hold that point at each
process corner. Rows of the project's own (not in the specification's limits) are marked (p).

| Bench | Figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| bracket | f(0) at 27 °C, 0.60 V (kHz) | at most 32 | 21.82 | 17.00 | 27.79 |
| bracket | f(63) at 27 °C, 0.60 V (kHz) | at least 32 | 51.98 | 37.85 | 67.67 |
| bracket | f(0) and f(63) over 24 mismatch samples, 27 °C, 0.60 V (kHz) (p) | at most 32, at least 32 | | 15.63 to 18.33 and 34.08 to 41.73 | 25.51 to 30.67 and 60.00 to 73.81 |
| trim | err_pct after trim at 27 °C, 0.60 V (%) | ±1.5 | +0.23 (code 21) | −0.49 (code 44) | +0.91 (code 7) |
| trim | d ln I/dVDD of the charging current (/V) | near that of ΔV | 0.73 | 0.90 | 0.69 |
| trim | temperature coefficient of the charging current (ppm/K) | near that of ΔV | −3778 | −3887 | −2833 |
| drift | dev_pct over 0.57 to 0.63 V and 0 to 70 °C (%) | ±10 | −2.5 to +7.9 | **−8.2 to +14.6** | **−2.6 to +15.3** |
| drift | VLH over the grid (mV) | at least 2φ | 257 to 312 | 157 to 265 | 311 to 356 |
| drift | VDD − VHL over the grid (mV) | at least 2φ | 111 to 135 | 145 to 178 | 73 to 102 |
| clock | err_pct at the corner's own supply and temperature (%) | ±1.5 at tt | +0.23 | −8.6 (a) | +5.7 (a) |
| clock | rail_gap_pct (%) | at most 10 | 0 | 0 | 0 |
| mc_start | full_periods, 50 samples (0.57 V, 0 °C) | at least 2 | | 3 to 5 | |
| mc_start | hyst_mv, 50 samples | at least 50 | | 222 to 263 | |
| mc_start | out_low_pct and out_high_pct, 50 samples | at most 10, at least 90 | | 0 and 100 | |
| mc_start | t_first_us, 50 samples (p) | at most 300 | | 184 to 238 | |
| mc_start | early_edges, clock edges before the first ramp of Ct, 50 samples (p) | 0 | | 0 | |
| mc_start | VLH and VDD − VHL at the running trips, 50 samples (mV) | | | 161 to 198 and 131 to 176 | |
| startup | t_first_us after a 10 µs supply ramp, code 0 and code 63 | at most 300 | 156 and 56 | 210 and 88 | 96 and 36 |
| startup | t_restart_us after 1 ms of EN low, code 0 and code 63 (p) | at most 300 | 126 and 40 | 140 and 61 | 92 and 31 |
| clk_hold | CLK crossings of VDD/2 while hold is high, 10 µs ramp (p) | 0 | 0 | 0 | 0 |
| ref_start | t_settle_us after power-up and after EN | at most 300 | 28 and 28 | 56 and 46 | 16 and 17 |
| ref_start | slow_ramp_dev_pct, 300 µs after a 10 ms supply ramp (%) (p) | at most 5 | 0.00 | 0.00 | 0.00 |
| power | p_nw at code 63 | at most 150 at tt | 86.5 | 58.3 | 453.7 |
| power | i_disabled_na, EN low (p) | at most 20 | 0.29 | 0.10 | 14.75 |
| power | CLK rise and fall, 10 to 90 % (ns) | | 26 and 13 | 174 and 43 | 13 and 4 |
| ramp_current | charging current change from VLH to VHL, code 0 and 63 (%) (p) | at most 5 | 2.8 and 2.8 | 1.5 and 3.6 | 4.6 and 4.8 |
| ramp_current | discharging current change from VHL to VLH, code 0 and 63 (%) (p) | at most 5 | 0.1 and 0.1 | 0.1 and 0.3 | 1.7 and 0.8 |
| dac_steps | carry step from code 31 to 32 (%) (p) | at least 0 | 0.91 | 0.99 | 1.16 |
| dac_steps | charging current at code 63 over code 0 | | 2.42 | 2.27 | 2.36 |
| ekv | vhl_err_mv, 0.50 to 0.65 V (stretch) | at most 20 | 14.2 to 22.3 | 5.5 to 8.5 | 39.1 to 54.2 |
| ekv | vlh_err_mv, 0.50 to 0.65 V (stretch) | at most 20 | 28.1 to 34.0 | 21.5 to 25.9 | 49.7 to 73.0 |
| ekv | window temperature coefficient, 0 to 70 °C at 0.60 V (ppm/K), against φ's +3259 | printed | −2403 | −1994 | −3226 |
| rtc | resistor at 70 °C and at 0 °C over 25 °C (p) | 0.889 to 0.899, 1.058 to 1.068 | 0.894 and 1.063 | 0.894 and 1.063 | 0.894 and 1.063 |

Figures in bold miss their limit. (a) clock_typical is judged at tt only; at slow and fast the figure
is the drift of the trimmed part at the corner's own supply and temperature. The drift misses at slow
and fast come from the hysteresis window, which shrinks with temperature faster at those corners than
the charging current falls (`doc/attempts/drift.md`). The window falls with temperature at every corner,
the opposite of the thermal voltage, because ln Λ of the trigger's sizing is negative (−1.7 at tt); the
specification's intent that it scale with φ is listed in `signoff/pending`.

![Drift over supply and temperature at each corner](doc/plots/drift.png)

The plot is written by `python3 doc/plots/drift.py` from the drift runs of the same sign-off run.

### Mismatch

The frequency spread under mismatch was broken down by block at tt, 27 °C and 0.60 V while the bias
path was resized. Each device's threshold was shifted by 1 mV in a hand deck with signoff's ngspice
settings, and the frequency change was scaled by the kit's mismatch sigma for that device's size; the
reference current, the current ratios and the window were also read from 24 mismatch samples of
`ramp_current`. The columns give the share of σ(f) at code 0 before the resizing (w=16 l=2 bias
mirrors) and after the first resizing (bias mirrors at l=4.5, DAC input diode and reference output at
twice the width), both on the 48-unit base. The final l=8 bias devices have more area still, and were
not broken down again. In the reference, `xp1` gave 3.0 %, `xp3` 1.6 % (1.2 % after), `xn1` 1.3 % and
`xp2` 1.0 %.

| Block | Before | After |
|---|---|---|
| reference output current, from sensitivities (24 samples) | 3.8 % (3.3 %) | 3.6 % (3.1 %) |
| DAC input diode and units | 3.2 and 0.5 % | 2.3 and 0.5 % |
| charge bias diode and source | 4.0 and 2.2 % | 1.8 and 0.9 % |
| discharge mirror, bias diode and sink | 2.0, 1.35 and 1.4 % | 1.2, 1.0 and 0.7 % |
| trigger's static window (24 samples) | 3.0 % | 3.0 % |

The whole timer's spread is measured by the rows `bracket_code0_spread` and `bracket_code63_spread`:
σ(f) is 4.3 % (code 0) and 5.1 % (code 63) at slow and 4.7 % and 4.9 % at fast over 24 samples (signoff
run). The plan's 4 % is not reached, because the reference mirror and the trigger cannot grow without
slowing the start-up and the trips, so the trim range was widened instead (44-unit base).

### Crossings

Each block's shortest testbench was run once at the crossings of the specification's ranges (`make
crossings`, outside CI). The table and its findings are in `doc/crossings.rst`: every block works at
every crossing, and the charging current's change along the ramp misses 5 % with ff transistors at
0.57 V.

## Open items

Every row that is not met, and every part of the specification not built yet, stands in
`signoff/pending` with its best figure and reason; CI prints that list. Not built yet: the behavioural
model (rows model_mc and model_agree), the recalibration engine (rows cal_bench, cal_reset, cal_flow and
the retention and busy rules of `doc/recalibration.rst`), the drawn and extracted core, and the four
planted faults. Design failures met so far are in `doc/failures.md`, the review of the plan and of the
first landing in `doc/design_review.rst`, and the attempts on rows still missed in `doc/attempts/`.

## Use

The project needs the `signoff` command, which is its sign-off: only a last line of SIGNOFF PASS is
signed off, while SIGNOFF OPEN means that every failing item is on the pending list. It also needs
ngspice and the sky130A PDK under `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make run` | simulates the timer at typical, trims it as in production, and prints its frequency (`f_clock_khz`, `err_pct`) and power (`p_nw`) |
| `make test` | installs the Python packages of `requirements.txt` and runs the tests in `tests/` |
| `make signoff` | `signoff run signoff/kusnap.toml`, every check at every corner |
| `make crossings` | each block's shortest testbench at the crossings of the ranges, outside CI; writes `crossings/last_run.txt` and `doc/crossings_table.rst` |
| `.ci/run` | what CI runs: installs everything, `make test`, then `signoff run` whole on every configuration in `signoff/` |

One bench at one corner runs with `signoff sim signoff/kusnap.toml BENCH --corner tt`.
