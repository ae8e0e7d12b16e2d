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

| File | Drawn | Contents |
|---|---|---|
| `ip/kusnap.spice` | no | top: the five blocks and estimated wire loads on the nets between them |
| `ip/kusnap_iref.spice` | no | beta multiplier on res_xhigh_po (through the `kusnap_rtc` wrapper, which applies the kit's TC1 and TC2), enable switches, start-up leg and the `hold` output |
| `ip/kusnap_refmirror.spice` | yes | 1:8 nfet_01v8_lvt pair, 1:1 pfet_01v8_lvt mirror, output device toward the DAC |
| `ip/kusnap_dac.spice` | yes | 44-unit base and binary groups of 1 to 32 nfet units switched in their drains, each group's switch w=0.5 l=2 per unit, charge and discharge bias diodes; typed out by `ip/kusnap_dac.py` (`make dac`) |
| `ip/kusnap_ramp.spice` | no | current source and sink, their switches, the reset and Ct (cap_mim_m3_1) |
| `ip/kusnap_schmitt.spice` | yes | six-transistor inverting Schmitt trigger, M3 (w=1.5 l=0.5) and M4 (w=0.42 l=0.7) gated by clk |
| `ip/kusnap_buf.spice` | no | three tapered stages from the trigger output to clk, the last a NOR with `hold` |

The period is T = Ct·ΔV·(1/Ich + 1/Idis) plus the trigger and buffer delays, each counted twice, with
Ich and Idis proportional to 44 + code. The production procedure (`prodtest/procedure.py`) measures
codes 0 and 63, interpolates on that period equation and measures the code it finds. It then walks one
code at a time toward 32.0 kHz, at most three codes, until two adjacent codes bracket the target, and
keeps the nearer of the two. The part passes when the kept code reads within ±1.5 % of 32.0 kHz. It fails
on a reversed slope, a ratio f(63)/f(0) outside 2.0 to 2.5, a target outside the range, a garbled
reading, a walk reading that does not move toward the target, no bracket after three codes, or a step
between the bracketing codes outside half to twice the step of the period equation. Its tests run it on
971 synthetic parts across a base of 40 to 52 units, a delay share of 0 to 30 % and f(0) of 14 to
32 kHz, and list every part that it fails to trim (none in the committed sweep, worst kept error 1.03 %).
Its ngspice back end (`prodtest/backend.py`) is the trim
search of the trim, drift and clock testbenches.

### Start-up and hold

While EN is low, or from power-up until the reference conducts, the reference's `hold` output is high.
Hold resets Ct to vss, pulls clk low through the buffer's last stage and switches off the buffer's
pull-up headers, which carry most of the leakage at the fast corner. With hold high, an injector sinks a
fixed current from the mirror's gate line, so the mirror slews its own lines and the DAC input line. A
copy of the DAC input diode trips a latch once the DAC conducts, hold falls, and no start-up current
flows while the timer runs. At release the DAC input line overshoots its final level by 65 to 77 mV
(tt and fast), so the first full period after start-up at code 63 is shorter than the settled period.

## Drawn core

The DAC, the reference mirror and the trigger are drawn by one klayout.db script, `layout/core.py`
(`make layout` writes `build/layout/CELL.gds`, and `make layout-plots` rewrites the pictures below). The
drawn blocks carry no estimated wire loads: `signoff/kusnap.toml` simulates their extracted netlists
(capacitance only) in every testbench, while the ramp with Ct, the buffer and the rest of the reference
stay schematic with estimated wire loads. `signoff/kusnap_core.toml` runs DRC (the kit's KLayout deck and
Magic's full rules), LVS and extraction on the three blocks, and one row on each block alone.

| Block | Size (µm) | Arrangement |
|---|---|---|
| `kusnap_dac` | 122.3 × 100.2 | 107 units (w=2, l=10) on a 5 × 23 grid with 8 spare cells, inside a ring of dummy units (68 dummies in all, every terminal on vss). b0 takes the centre cell, and every other group takes point-symmetric pairs dealt out by radius, so each group's centroid is the array centre and its mean distance from it is 25 to 28 µm. Every unit has its source on the left; each column has one poly gate on `in`. The input diode is split into two halves of 10 fingers, one on each side of the array at its centre height. The switches lie in one row below the array, in fingers of w=2, and the bias devices below them. |
| `kusnap_refmirror` | 96.7 × 42.3 | The 1:8 pair on a 3 × 3 grid with xn1 in the middle, inside a ring of 16 dummies. The pfets form one row of 22 fingers (w=8, l=4): pairs with a shared drain in the order C A C B C C B C A C (A xp1, B xp2, C xp3), with a dummy finger at each end. |
| `kusnap_schmitt` | 16.0 × 26.6 | M6 (8 fingers) beside M2 (4 fingers), both with shared drains; M1 beside M5 in one well with M4. |

The drawn gate on the DAC input line is 2182.5 µm² (units 2140, input diode 42.5), and its extracted
wiring adds 180 fF against the 20 fF estimated before layout. The start-up rows are met with this load.

Rows of the core configuration, on the extracted blocks (`signoff run signoff/kusnap_core.toml`):

| Row | Figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| dac_code63_ratio | charging current at code 63 over code 0, DAC with the ramp as load, 40 nA in | 2.0 to 2.5 | 2.42 | 2.13 | 2.24 |
| mirror_output_ratio | output current into a copy of the DAC input diode over the resistor current | 2.7 to 3.4 | 3.05 | 2.94 | 3.25 |
| trigger_window | static window VHL − VLH with the buffer closing the loop (mV) | at least 100 | 206 | 204 | 188 |

Two planted faults run in that configuration, each a patch in `tests/faults/` applied to a copy:
`mirror_output_short` draws and sizes the mirror's output device at w=64 in place of 96 and is caught
by mirror_output_ratio (1.97 to 2.17), and `dac_unit_drain_open` leaves one b5 unit's drain off its bus
and is caught by LVS.

![DAC](doc/plots/layout_kusnap_dac.png)
![Reference mirror](doc/plots/layout_kusnap_refmirror.png)
![Schmitt trigger](doc/plots/layout_kusnap_schmitt.png)

The pictures are written by `layout/core.py --plots doc/plots`.

## Behavioural model

`model/kusnap_model.sv` is a real-number SystemVerilog model of the timer, built with Verilator (`make
model`). The ramp runs between the trigger's static trips VLH and VHL at the code's charging and
discharging currents into Ct, with each current straight in vc between its values at the two trips.
Each trip is followed by the trigger and buffer delay at the code's slope before clk turns the ramp
round, so each delay counts in both half periods. At each clk edge the trigger's switching steps vc
towards the next ramp, and as each half period starts the ramp's switch shares the charge of its source
or sink node with Ct. A code's current is the base plus the unit currents of the groups switched on,
less a compression term that the reading at code 63 sets: at low supply the sum of the groups overstates
the whole DAC by up to 6 %, because the units near the edge of saturation as their drain line drops.

Its parameters come from three short block testbenches of the transistors (`bench/model_blocks.py`, with
the extracted core), run by the model's own command testbench at the same corner and mismatch sample. A
fourth, the wake deck of the whole timer that sets the first edge after en (see Using the model), runs
only in the model_params bench:

| Testbench | Circuit | Parameters |
|---|---|---|
| trips | trigger, buffer and flop on a 40 ms triangle | VLH, VHL |
| currents | reference, DAC and ramp with vc held, each code in turn (base, each group alone, all) | charging and discharging currents at both trips, compression, charge shared as each half period starts |
| delays | trigger, buffer, flop and Ct in a loop with an ideal current switched by clk, at the currents of codes 0 and 63 | delays, steps at the clk edges, Ct on vc |

The trips and delays testbenches place the trigger, buffer, flop and Ct in the same order, so a mismatch
sample draws the same devices in both.

| Row | Figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| bracket_code0_mismatch | f(0) over 50 samples, 27 °C, 0.60 V (kHz) | at most 32 | 20.00 to 24.98 | 16.28 to 20.00 | 24.56 to 30.80 |
| bracket_code63_mismatch | f(63) over 50 samples (kHz) | at least 32 | 47.32 to 58.30 | 36.16 to 43.82 | 59.20 to 73.47 |
| monotonic_mismatch | smallest step over 64 codes, 50 samples (%) | at least 0 | 0.34 to 0.88 | 0.30 to 0.79 | 0.35 to 0.92 |
| carry_step_mismatch (p) | step from code 31 to 32, 50 samples (%) | printed | 0.34 to 2.10 | 0.30 to 1.90 | 0.35 to 2.15 |
| model_end_ratio (p) | f(63)/f(0) over 50 samples | 2.0 to 2.5 | 2.31 to 2.37 | 2.17 to 2.23 | 2.36 to 2.42 |
| model_agreement | model against transistors at the model's trimmed code, corner's own supply and temperature (%) | ±2 | +0.60 | −1.20 | −0.94 |
| monotonic | smallest step over 64 codes, no mismatch (%) | at least 0 | 0.89 | 0.69 | 0.93 |

The figures come from `signoff run signoff/kusnap.toml` of this tree (model, with parameters from the
extracted core). The carry from code 31 to code 32 is the smallest step in every sample. It was negative
in one sample of 50 while every DAC group ran through one switch of w=1 l=0.5, because the drains of the
32-unit group sat 95 mV below those of b0 and the units' drain conductance took about 2.5 % off it. Each
group's switch is now w=0.5 l=2 for each of its units, which keeps every group's drains at one voltage
and leaks about 1 % of a group's current while off at ff and 70 °C (w=1 l=0.5 for each unit leaked 6 %).
The switch of b5 (w=16 l=2) puts 32 µm² of gate on trim5. The carry's smallest margin is about three
sigma of the sample spread (`doc/attempts/monotonic_mismatch.md`).

The planted fault `dac_trim45_swapped` (`tests/faults/dac_trim45_swapped.patch`) types the DAC's groups
with trim4 and trim5 swapped, in the netlist and the layout alike, so LVS still passes; the model's
64-code sweep in `model_agree` catches it in the row monotonic.

## Using the model

The model is the module `kusnap_model` in `model/kusnap_model.sv`, with `timescale 1ns / 1ps`. It is
built and run with Verilator 5.046 (`--binary -Wno-ZERODLY`, because its delays are held in real
variables).

| Port | Direction | Type | Description |
|---|---|---|---|
| en | input | logic | high runs the timer; low drives clk low and resets the ramp at once |
| trim | input | logic [5:0] | trim code, bit 5 the MSB, read as each half period starts |
| clk | output | logic | the clock, 0 or 1 |

A corner is loaded with `+kusnap_params=model/params/CORNER.args` on the simulation's command line
(`tt`, `slow` or `fast`). A file holds one `+name=value` a line in SI units, and `#` lines are comments.
A plusarg given on the command line wins over the file, and a missing, repeated or unreadable parameter
stops the simulation. `make model-params` rewrites the three files from a run of the model_params bench
at each corner's own supply and temperature (ss, 0.57 V, 0 °C for slow, ff, 0.63 V, 70 °C for fast), and
each file's first line names that run.

When en rises, the first ramp runs from 0 V and is lengthened by a wake-up time, which the model_params
bench sets so that the model's first rising edge falls on that of the transistors. The transistors' edge
comes from a whole-timer deck that starts with en low and settled. The wake-up time is drawn between
codes 0 and 63 in the inverse of the charging current, and is negative at code 63 at fast, where the
first ramp runs faster than a settled one.

| Corner | First edge after en, code 0 (µs) | Code 63 (µs) | f(0) (kHz) | f(63) (kHz) |
|---|---|---|---|---|
| tt | 86.9 | 26.9 | 22.62 | 52.95 |
| slow | 86.5 | 42.2 | 17.42 | 36.06 |
| fast | 57.7 | 20.4 | 29.45 | 70.31 |

The figures are from `make model-params` (model, run from the parameter files that it wrote, which come
from the drawn blocks extracted and the ramp, buffer and flop from their schematics). The transistors'
first edges agree to the printed 0.0001 % (row model_first_edge_error), and the en cases see no clk
edge and no clk high while en is low (row model_en_stop). After en has been low for 1 ms, the
transistors' first edge comes earlier: the startup bench reads 77.5 and 25.5 µs at tt and 75.7 and
41.2 µs at slow (row first_edge, `signoff run signoff/kusnap.toml`, same netlists).

The model leaves out:

- noise and jitter (the estimate is in the period jitter section),
- supply and temperature changes, because each file holds one supply and temperature,
- mismatch, because the files hold the nominal part,
- a first edge that depends on how long en was low,
- the current drawn, the clk edge times and the 1.8 V clock output.

## Recalibration engine

`rtl/kusnap_cal.sv` runs the production procedure in the radio's 1.8 V domain on the crystal clock. It
counts CLK edges over 2 000 000 cycles of a 32 MHz crystal (2000 edges at 32.0 kHz). It first counts the
code already on TRIM and fails unless that count lies within ±12 % of the target (1760 to 2240), which a
doubled or halved count cannot meet. It then reads codes 0 and 63, interpolates on the period equation
in integer arithmetic, walks toward the target as the production procedure does and writes only an
accepted code into the trim latch bank (`rtl/kusnap_trim_latch.sv`), which holds TRIM on the 0.60 V
always-on rail. The arithmetic runs through one shared adder over many crystal cycles. The write is
timed in microseconds: `cal_write` is high for 4 µs with `cal_code` held around it, `cal_override` falls
4 µs later, and the radio must drop `domain_on` 4 µs before `rst_n`. `rst_n` asserts at once and is
released through a two-flop synchroniser on `xtal_clk`. `busy` is high from `start` until the latched
code is back on TRIM, and the radio reloads its wake-up counter from crystal time when it falls. The
rules, ports and the latch bank are described in `doc/recalibration.rst`.

| Row | Figure | Limit | Result |
|---|---|---|---|
| cal_bench | failed checks of the bench around the model (Verilator) | 0 | 0 |
| cal_bench_cases (p) | cases run: parts at 27 and 70 °C, bases of 40 and 52 units, doubled delays, doubled and halved counts, a chattering sleep clock, domain-off | at least 17 | 17 |
| cal_reset | outputs still unknown after reset (Icarus) | 0 | 0 |
| cal_reset_write (p) | writes cut by domain-off and reset that end at neither the old nor the new code | 0 | 0 of 37 |
| cal_reset_broken_rule (p) | a reset one cycle after domain-off, against the rule, seen to end at another code | at least 1 | 1 |
| cal_routed | violations left after routing in the stock sky130hd flow | 0 | 0 |
| cal_slack | worst setup and hold slack, ss and ff Liberty alone, 5 % derate (ns) | at least 0 | 0.105 (hold at ff) |
| cal_cells (p) | standard cells after the flow, tap cells included | at most 5000 | 3776 |

The bench and reset figures come from `signoff sim signoff/kusnap.toml cal_bench cal_reset --corner tt`, and
the flow's from `python3 flow/cal_flow.py` (29 835 µm² of standard cells, 377 s on 2 threads). The engine took 11 566 cells and
77 944 µm² with parallel arithmetic. The planted fault `cal_probe_left_on_trim` leaves the probe code on
TRIM after a failed calibration, and `cal_bench` catches it in the stuck-sleep-clock case.

## Results

Every figure below comes from one `signoff run signoff/kusnap.toml` of this design (report in
`build/signoff/kusnap/report.json`, other printed figures in each run's log under
`build/signoff/kusnap/spec`). Every testbench but `rtc` simulates the extracted core (the DAC, the
reference mirror and the trigger, extracted by Magic with capacitance only) together with the schematic
of the rest (resistor, start-up leg, ramp with Ct and buffer), with junction areas and estimated wire
loads; signoff reports such mixed runs as "on the schematic". `rtc` simulates the resistor alone. The
corners are tt (0.60 V, 27 °C), slow (ss, high R and C, 0.57 V, 0 °C) and fast (ff, low R and C, 0.63 V,
70 °C); rows marked "at 27 °C, 0.60 V" hold that point at each process corner. Rows of the project's own
(not in the specification's limits) are marked (p). Before layout, on the schematic alone, f(0) and f(63)
at tt were 21.82 and 51.98 kHz and the trim kept code 21; the extracted core runs about 3 % faster.

| Bench | Figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| bracket | f(0) at 27 °C, 0.60 V (kHz) | at most 32 | 22.69 | 18.15 | 27.87 |
| bracket | f(63) at 27 °C, 0.60 V (kHz) | at least 32 | 53.41 | 39.78 | 67.16 |
| trim | err_pct after trim at 27 °C, 0.60 V (%) | ±1.5 | +0.50 (code 19) | −0.38 (code 39) | +0.84 (code 7) |
| trim | d ln I/dVDD of the charging current (/V) | near that of ΔV | 0.73 | 0.91 | 0.67 |
| trim | temperature coefficient of the charging current (ppm/K) | near that of ΔV | −3796 | −3840 | −2824 |
| drift | dev_pct over 0.57 to 0.63 V and 0 to 70 °C (%) | ±10 | −2.6 to +5.3 | −7.8 to +9.4 | −1.9 to +9.3 |
| drift | margin_pct, room left under 10 % (p) | printed | 4.69 | 0.56 | 0.74 |
| drift | VLH over the grid (mV) | at least 2φ | 254 to 302 | 150 to 257 | 307 to 341 |
| drift | VDD − VHL over the grid (mV) | at least 2φ | 106 to 138 | 140 to 176 | 71 to 110 |
| drift_mc | dev_pct at 70 °C and 0.57 V, 3 samples each trimmed at 27 °C, 0.60 V (%) (p) | ±10 | | **+9.40 to +10.99** | **+7.77 to +10.14** |
| clock | err_pct at the corner's own supply and temperature (%) | ±1.5 at tt | +0.50 | −8.2 (a) | +5.1 (a) |
| clock | rail_gap_pct (%) | at most 10 | 0 | 0 | 0 |
| mc_start | full_periods, 50 samples (0.57 V, 0 °C) | at least 2 | | 4 to 6 | |
| mc_start | hyst_mv, 50 samples | at least 50 | | 222 to 270 | |
| mc_start | out_low_pct and out_high_pct, 50 samples | at most 10, at least 90 | | 0 and 100 | |
| mc_start | t_first_us, 50 samples (p) | at most 300 | | 177 to 224 | |
| mc_start | early_edges, clock edges before the first ramp of Ct, 50 samples (p) | 0 | | 0 | |
| mc_start | VLH and VDD − VHL at the running trips, 50 samples (mV) | | | 157 to 198 and 126 to 183 | |
| startup | t_first_us after a 10 µs supply ramp, code 0 and code 63 | at most 300 | 147 and 54 | 196 and 86 | 92 and 35 |
| startup | t_restart_us after 1 ms of EN low, code 0 and code 63 (p) | at most 300 | 121 and 40 | 132 and 63 | 92 and 32 |
| clk_hold | CLK crossings of VDD/2 while hold is high, 10 µs ramp (p) | 0 | 0 | 0 | 0 |
| ref_start | t_settle_us after power-up and after EN | at most 300 | 30 and 30 | 60 and 48 | 18 and 18 |
| ref_start | slow_ramp_dev_pct, 300 µs after a 10 ms supply ramp (%) (p) | at most 5 | 0.00 | 0.00 | 0.00 |
| power | p_nw at code 63 | at most 150 at tt | 87.5 | 60.1 | 429.7 |
| power | p_nw at code 63 at fast (p) | at most 300 | | | **429.7** |
| power | supply current of the reference, the DAC with its bias diodes, the ramp, the trigger and the buffer, code 63 (nA) | printed | 70.8, 37.0, 13.7, 19.9, 4.4 | 48.8, 40.7, 13.2, 1.6, 1.0 | 118.8, 37.0, 15.0, 394.6, 116.8 |
| power | i_disabled_na, EN low (p) | at most 20 | 0.40 | 0.17 | 14.74 |
| power | CLK rise and fall, 10 to 90 % (ns) | at slow at most 200 and 50 (p) | 30 and 13 | 197 and 42 | 14 and 7 |
| ramp_current | charging current change from VLH to VHL, code 0 and 63 (%) (p) | at most 5 | 2.6 and 2.7 | 1.6 and 3.9 | 3.8 and 3.9 |
| ramp_current | discharging current change from VHL to VLH, code 0 and 63 (%) (p) | at most 5 | 0.1 and 0.1 | 0.1 and 0.3 | 1.6 and 0.8 |
| dac_steps | carry step from code 31 to 32 (%) (p) | at least 0 | 1.31 | 1.20 | 1.28 |
| dac_steps | charging current at code 63 over code 0 | | 2.40 | 2.23 | 2.34 |
| ekv | vhl_err_mv, 0.50 to 0.65 V (stretch) | at most 20 | 16.3 to 24.8 | 5.1 to 9.4 | 49.7 to 64.5 |
| ekv | vlh_err_mv, 0.50 to 0.65 V (stretch) | at most 20 | 14.2 to 28.9 | 15.9 to 27.1 | 21.9 to 38.0 |
| ekv | window temperature coefficient, 0 to 70 °C at 0.60 V (ppm/K), against φ's +3259 | printed | −1875 | −1508 | −2627 |
| jitter | rms period jitter at code 0, an estimate without the reference and DAC noise, a lower bound (ns and ppm) (p) | printed | 36.8 and 800 | 33.5 and 713 | 37.9 and 1021 |
| rtc | resistor at 70 °C and at 0 °C over 25 °C (p), resistor alone | 0.889 to 0.899, 1.058 to 1.068 | 0.894 and 1.063 | 0.894 and 1.063 | 0.894 and 1.063 |

Figures in bold miss their limit and stand in `signoff/pending`. (a) clock_typical is judged at tt only;
at slow and fast the figure is the drift of the trimmed part at the corner's own supply and temperature.

The drift row is met at every corner, with margins of 4.7, 0.56 and 0.74 points at tt, slow and fast.
The worst points are 70 °C with 0.57 V at slow and 0 °C with 0.57 V at fast. Three mismatch samples at
70 °C and 0.57 V (drift_mc) spread by about one point (sigma 0.80 at slow and 1.19 at fast), so one of
three misses at each corner, and the row holds for the nominal part only. Over ten samples of the whole
grid (`make drift-spread`, `spread/drift_last_run.txt`) 4 of 10 leave ±10 % at slow (−10.81 to
+10.99 %) and 2 of 10 at fast (up to +10.30 %). What closed it was the
trigger's bypass M3: at w=0.42 l=0.15 it put about 9 points into the hot end at slow and fast
(`doc/attempts/drift.md`, attempt 8). The window still falls with temperature at every corner, the
opposite of the thermal voltage, and the specification's intent that it scale with φ is listed in
`signoff/pending` with a rising-window sizing that starved the trips
(`doc/attempts/window_scales_with_phi.md`).

At fast the trigger draws 395 nA of the 682 nA at code 63, because Ct always sits between its trips, so
M1 and M2 conduct through the whole period. The buffer's second pfet is w=0.42 l=0.5, which cut its off
leakage at fast from 108 to 7 nA; its first pfet still leaks about 100 nA there, and a longer one moves
the first stage's threshold. A trigger supply limited from the reference meets 300 nW but costs the drift
row more than its margin at fast (attempt 10), so `power_fast` stands in `signoff/pending`. The block
currents come from a copy of the top cell that `bench/power.py` writes at run time with each block on its
own supply, checked against the undivided timer in the same transient.

### Datasheet curves

The curves are written by `python3 doc/plots/datasheet.py VALUES` from the `spec/values.csv` of a run.
Their figures are recorded by stretch rows without bounds, each value in the order the bench prints it.
The script fails, and replaces no picture, when a row it needs is missing, has the wrong number of
values or holds a value that is not a number. The pictures below come from `signoff sim
signoff/kusnap.toml model_agree drift ekv startup jitter --corner tt,slow,fast` (extracted core).

| Picture | Rows | Bench |
|---|---|---|
| `frequency_code.png` | frequency_sweep: 64 codes at each corner | model_agree, the model's sweep at 27 °C, 0.60 V |
| `drift.png` | drift: 0, 27 and 70 °C, each at 0.57, 0.60 and 0.63 V | drift |
| `startup.png` | startup_wave_time, startup_wave_vc (every 4 µs to 240 µs) and startup_clk_edges, at tt | startup, code 0 |
| `thresholds.png` | vhl_predicted, vhl_simulated, vlh_predicted, vlh_simulated: 0.50 to 0.65 V | ekv |

signoff keeps one of several equal values printed under one name in a run, so clk is recorded by the
times at which it crosses half the supply, and the script draws it between 0 and 600 mV. The drift
row holds nine distinct values at each corner, and the script refuses any other count.

![Frequency against code](doc/plots/frequency_code.png)
![Drift over supply and temperature at each corner](doc/plots/drift.png)
![Start-up at tt, code 0](doc/plots/startup.png)
![Trigger thresholds against supply](doc/plots/thresholds.png)

### Period jitter

ngspice has no periodic noise analysis, and its devices make no noise in a transient, so the period
jitter is estimated by `bench/jitter.py` (rows period_jitter and period_jitter_relative). The trigger,
its buffer and the flop load, as in the trips testbench, are biased 2 mV short of each static trip on
the branch that leads to it. `.noise` gives the output noise on the trigger output from 1 kHz to 1 GHz,
which the trigger's own roll-off limits, and the output noise over the gain at 1 kHz is the
input-referred noise at that trip. Each trip's timing error is that noise over the slope of vc there,
which is the code 0 charging current at VHL or discharging current at VLH (reference, DAC and ramp with
vc held at the trip) over Ct. Ct is read from a 1 kHz ac run on the ramp's vc node with its sources
off, so it includes the switches and the source node.

The source's and sink's own drain-current noise, with their switches, comes from a `.noise` run of the
ramp at the operating point of the currents testbench, with the bias lines held by noiseless sources.
Its density on the source or sink node is integrated against sin²(πfT)/(πf)² over each half period T of
the period equation, which gives the charge that the noise adds to Ct by the time of the trip, and that
charge over Ct over the slope is the trip's timing error. The noise of the reference and the DAC is left
out, although it reaches the ramp current within the clock's own band, so the figures are a lower
bound. The four parts are taken as independent and added in quadrature, and the ppm figure is taken
against the period equation without delays, which reads 46.6 µs at tt against the 44.5 µs of bracket.
The estimate is not checked against a transient with injected noise.

| Corner | Trigger noise at VHL and VLH (µV rms) | Ramp noise on Ct, charge and discharge halves (µV rms) | Ich and Idis (nA) | Ct (pF) | Jitter (ns rms) | Jitter (ppm) |
|---|---|---|---|---|---|---|
| tt | 153 and 117 | 121 and 238 | 9.72 and 10.10 | 1.134 | 37.5 | 804 |
| slow | 127 and 108 | 104 and 215 | 10.64 and 10.93 | 1.266 | 34.0 | 716 |
| fast | 205 and 151 | 128 and 258 | 9.95 and 9.98 | 1.014 | 39.1 | 1045 |

The figures come from `signoff sim signoff/kusnap.toml jitter --corner tt,slow,fast` (extracted core).
At tt the four parts are 17.9 and 13.2 ns from the trigger at VHL and VLH and 14.1 and 26.7 ns from the
charging and discharging halves. Without the ramp devices the estimate read 22.2 ns at tt.

At tt, a bias 1, 5 or 10 mV short of the trips gives 152, 176 and 208 µV at VHL and 121, 108 and 103 µV
at VLH. Starting the noise band at 100 Hz or 10 kHz moves both by about 1 %, so flicker noise is not the
main part.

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

The whole timer's spread is measured by the rows `bracket_code0_spread` and `bracket_code63_spread`
of `spread/kusnap_spread.toml`, which `make spread` runs outside CI and records in `spread/last_run.txt`
(24 samples at slow and fast, 27 °C, 0.60 V, extracted core). In CI the model carries the mismatch rows
over 50 samples at each corner. The recorded run of this tree gives σ(f) of 5.3 % (code 0) and 5.1 %
(code 63) at slow and 6.0 % and 5.5 % at fast, with f(0) at most 30.50 kHz and f(63) at least
34.46 kHz. The core before the DAC's switches and the trigger's bypasses were resized gave 4.5, 3.7, 5.0
and 4.7 %; its samples drew other deviates, because the netlists changed, and 24 samples fix σ only to
about 15 %. On the schematic before layout it was 4.3 and 5.1 % at slow and 4.7 and 4.9 % at
fast. The plan's 4 % is not reached, because the reference mirror and the trigger cannot grow without
slowing the start-up and the trips, so the trim range was widened instead (44-unit base).

### Crossings

Each block's shortest testbench was run once at the crossings of the specification's ranges (`make
crossings`, outside CI). The table and its findings are in `doc/crossings.rst`: every block works at
every crossing, and the charging current's change along the ramp misses 5 % with ff transistors at
0.57 V.

## Open items

The datasheet is `doc/datasheet.rst`. Every row that is not met stands in `signoff/pending` with its best
figure and reason; CI prints that list. Design failures met so far are in `doc/failures.md`, the review of the plan and of the
first landing in `doc/design_review.rst`, and the attempts on rows still missed in `doc/attempts/`.

## Use

The project needs the `signoff` command, which is its sign-off: only a last line of SIGNOFF PASS is
signed off, while SIGNOFF OPEN means that every failing item is on the pending list. It also needs
ngspice and the sky130A PDK under `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make run` | simulates the timer at typical, trims it as in production, and prints its frequency (`f_clock_khz`, `err_pct`) and power (`p_nw`) |
| `make test` | installs the Python packages of `requirements.txt` and runs the tests in `tests/` |
| `make layout` | draws the core into `build/layout/` (the sign-off configurations read it) |
| `make model` | builds the behavioural model's 64-code sweep into `build/model/` (the model testbenches run it) |
| `make signoff` | `signoff run` on every configuration in `signoff/`, every check at every corner |
| `python3 doc/plots/datasheet.py VALUES` | writes the datasheet curves into `doc/plots` from a run's `spec/values.csv` |
| `make cal-flow` | the recalibration engine through the kit's stock OpenROAD flow (about 6 minutes on 2 threads) |
| `make spread` | the whole timer at codes 0 and 63 over 24 mismatch samples at slow and fast, outside CI; writes `spread/last_run.txt` |
| `make drift-spread` | the drift testbench over 10 mismatch samples at slow and fast, each trimmed at 27 °C and 0.60 V, outside CI; writes `spread/drift_last_run.txt` |
| `make datasheet RUN=build/signoff/kusnap` | writes `doc/datasheet.rst` and its curves from a whole sign-off run of the committed tree |
| `make crossings` | each block's shortest testbench at the crossings of the ranges, outside CI; writes `crossings/last_run.txt` and `doc/crossings_table.rst` |
| `.ci/run` | what CI runs: installs everything, `make test`, then `signoff run` whole on every configuration in `signoff/`, and prints its wall time and its CPU time |

One bench at one corner runs with `signoff sim signoff/kusnap.toml BENCH --corner tt`.

`.ci/run` prints its wall time and its CPU time, the user and system time of the script and of every
process that it waited for. A clean clone of this tree with an empty HOME took 1547 s of wall time and
9943 s (165 minutes) of CPU on 8 cores, which is about 83 minutes of CPU per core on a machine of 2.
Sweeps that no row of the specification needs run outside CI (`make spread`, `make drift-spread`, `make
crossings`) and their results are committed. The datasheet was written by `make datasheet` from that run.
