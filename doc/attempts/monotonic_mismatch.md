# monotonic_mismatch

The row asks every one of 50 mismatch samples to rise in frequency at every code (model, 27 °C, 0.60 V,
at tt, slow and fast). Before attempt 1, 147 of the 150 runs did, and sample 36 stepped down from code
31 to code 32 at every corner: −0.36 % at tt, −0.23 % at slow and −0.37 % at fast (model_mc in the
sign-off run, model with its parameters from the extracted core). Attempt 1 meets the row at all three
corners.

## Analysis

At code 32 only b5 (32 units) conducts beside the base, at code 31 b0 to b4 (31 units). The nominal
carry therefore rises by one unit of 75, about 1.3 % of the current. In sample 36 at tt the currents
read alone on the base, in units of b0, are 1.00, 1.98, 3.97, 8.00 and 15.76 for b0 to b4 (30.71 in all)
and 30.38 for b5, so b5 falls 1.1 % short of b0 to b4 together.

With 3.6 % sigma for one unit (w=2, l=10), the sums of 31 and 32 units spread by about 0.65 % each, so
the carry's margin is about 3.5 sigma, and one sample in 50 below it is more than unit mismatch alone
predicts. The b5 group also runs its 32 units' current through one switch of w=1, l=0.5, as every group
does, and at slow the larger groups read up to 5 % below their unit count (the compression that the
model takes from code 63). Attempt 1 separates the two: the switches took about 2.5 % off b5 against b0
in every sample, and unit mismatch did the rest in sample 36.

## Attempt 1: each group's switch sized with its current

The drain line of each group was read in a hand deck with signoff's ngspice settings (reference, DAC and
ramp, vc held at 0.39 V while charging, 27 °C, 0.60 V, no mismatch, not kept), with each group alone on
the base. With one switch of w=1 l=0.5 for every group, the drains of the extracted DAC sat lower the
larger the group:

| Drains (mV) | base | b0 | b1 | b2 | b3 | b4 | b5 |
|---|---|---|---|---|---|---|---|
| tt | 202 | 305 | 290 | 272 | 252 | 232 | 211 |
| ss | 169 | 240 | 234 | 225 | 212 | 195 | 176 |
| ff | 233 | 344 | 324 | 304 | 284 | 263 | 242 |

A unit alone in the same settings passes 0.3 % more current for each 10 mV on its drain at tt, so the
95 mV take about 2.5 % off b5 against b0, which is most of the carry's one-unit margin. The model's
currents testbench shows the same over the 50 samples of model_mc: before the change b1 to b5 read
0.994, 0.988, 0.986, 0.980 and 0.968 of b0 for each unit at tt (0.971 for b5 at slow). The rest of b5's
shortfall is the common drop of vbp with the current, which is the same at codes 31 and 32.

Every switch now has w=0.5 l=2 for each unit of its group (b0 w=0.5, b5 w=16, base w=22), so every
group's drains sit at one voltage, 281 to 295 mV at tt in the same deck (schematic). The layout draws
each switch from fingers of w=2, with b0 and b1 as single fingers, in one row below the joiners. The
plan's w=1 l=0.5 for each unit levels the drains as well, but at ff, 0.63 V and 70 °C an on switch has
only about 0.2 V of gate drive, and a switch that is off leaks about 6 % of its group's current into the
units. That current falls away as the code rises, so it added to drift at fast at the low codes. The
same deck, schematic DAC, code 0:

| Switch for each unit | Drain of a group that is off, ff, 70 °C, 0.63 V (mV) | Code 0 current against before, ff, 70 °C, 0.63 V | ff, 27 °C, 0.60 V |
|---|---|---|---|
| one w=1 l=0.5 for each group (before) | 0.1 to 1.8 | | |
| w=1 l=0.5 | 1.9 | +10.9 % | +3.9 % |
| w=1 l=2 | 0.65 | +4.9 % | +3.0 % |
| w=0.5 l=2 (kept) | 0.3 | +2.8 % | +2.4 % |
| w=0.5 l=4 | 0.2 | +2.0 % | +2.1 % |

The kept switches put 32 µm² of gate on trim5, twice the plan's w=32 l=0.5, so about 0.27 pF.

The row was then run with `signoff sim signoff/kusnap.toml model_mc --corner C -j 3` (50 samples, 27 °C,
0.60 V, model with its parameters from the extracted core), before and after the change:

| Corner | monotonic_mismatch before | after | carry_step_mismatch, mean and sigma | b5 for each unit of b0, before and after |
|---|---|---|---|---|
| tt | −0.36 % | +0.34 % | 0.34 to 2.10 %, 1.15 % and 0.39 % | 0.968, 0.992 |
| slow | −0.23 % | +0.30 % | 0.30 to 1.88 %, 1.04 % and 0.35 % | 0.971, 0.987 |
| fast | −0.37 % | +0.36 % | 0.36 to 2.15 %, 1.18 % and 0.40 % | not run, 0.992 |

The "before" figures at fast come from the README's sign-off run, the others from the same command on
the previous layout. Before the change the carry step read 0.70 ± 0.34 % at tt and 0.72 ± 0.31 % at
slow. In the worst sample, 36 at every corner, the smallest step is still the carry. The fingers changed
the order of the devices in the extracted netlist, so a sample number now draws other values than before
(sample 36's b0 to b4 read 30.03 units of b0 in place of 30.74), and only the distributions compare.

The base's drains rose with its switch (202 to 295 mV at tt), so the base passes 2.4 to 3.4 % more
current and f(0) rose by about as much. The other rows on the DAC's path were run with `signoff sim
signoff/kusnap.toml bracket trim dac_steps model_agree --corner tt,slow,fast -j 3 --samples 0`, and
drift in the same way at slow and fast (extracted core). The mismatch rows come from the model_mc runs
above. Figures before the change, from the README's runs, are in parentheses.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| bracket_code0 (kHz) | at most 32 | 23.05 (22.48) | 18.32 (17.96) | 28.30 (27.64) |
| bracket_code63 (kHz) | at least 32 | 54.23 (53.36) | 40.01 (39.66) | 68.24 (67.06) |
| bracket_code0_mismatch (kHz) | at most 32 | 20.37 to 25.60 | 16.34 to 20.09 | 24.99 to 31.52 (30.47) |
| bracket_code63_mismatch (kHz) | at least 32 | 48.25 to 59.80 | 36.16 to 43.81 | 60.16 to 76.10 |
| model_end_ratio | 2.0 to 2.5 | 2.31 to 2.37 | 2.16 to 2.21 | 2.36 to 2.44 |
| model_trim_yield, misses | 0 | 0 | 0 | 0 |
| trimmed_frequency (%) | ±1.5 | +0.51, code 18 | +0.30, code 39 | +0.34, code 6 |
| model_agreement (%) | ±2 | +0.63 (+0.65) | −1.33 (−1.27) | −0.71 (−1.09) |
| monotonic (%) | at least 0 | 0.89 (0.86) | 0.69 (0.70) | 0.92 (0.89) |
| dac_carry_step (%) | at least 0 | 1.31 (0.91) | 1.20 (0.98) | 1.28 (1.16) |
| dac_code63_ratio, core | 2.0 to 2.5 | 2.42 (2.44) | 2.13 (2.15) | 2.24 (2.27) |
| drift (%), on the pending list | ±10 | | −8.9 to +15.9 (−8.6 to +15.3) | −2.7 to +15.5 (−2.4 to +15.0) |

Every row that was met is still met, but f(0) under mismatch at fast now comes within 1.5 % of its
32 kHz limit. The charging current's temperature coefficient in trim moved from −3832, −3991 and −2805
ppm/K to −3796, −3840 and −2824 ppm/K, and drift at slow and fast reads about half a point wider, partly
because the trim lands one code lower.

The row is met at all three corners and has left `signoff/pending`. Its margin is about three sigma of
the carry step (2.9 to 3.0). If the step is normally distributed, about one sample in 600 still steps
down at the carry, and a draw of 50 samples other than the fixed seed's would miss the row at a corner
about once in 12. Larger units (four times the area halves the sigma, and the array grows to about
24 000 µm²) remain the lever if that margin must grow.
