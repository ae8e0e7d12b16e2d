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
areas and estimated wire loads. They come from `signoff run signoff/kusnap.toml`, whose report is
`build/signoff/kusnap/report.json`. The corners are tt (0.60 V, 27 °C), slow (ss, high R and C, 0.57 V,
0 °C) and fast (ff, low R and C, 0.63 V, 70 °C); rows marked "at 27 °C, 0.60 V" hold that point at each
process corner. A dash is a figure that the run could not give, with the reason under the table.

RESULTS_TABLE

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
