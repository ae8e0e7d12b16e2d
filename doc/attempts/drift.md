# Attempts on the drift row (charging current's temperature coefficient)

The drift row needs the charging current to follow the hysteresis window ΔV in supply and temperature
(DR2), and the reference's resistor now carries the kit's TC1 and TC2 through `kusnap_rtc` (R2-1), so
the bias path must bring the reference's total of about +5800 ppm/K down to that of ΔV. Each attempt
below was run with `bench/biaspath.py` (`coefficients`, code 25) at tt on the schematic. Attempt 5
meets the row at tt; slow and fast still miss, so the row stays on `signoff/pending`.

## Attempt 1: DAC input diode at a different length from the units

The DAC input diode was set to l=2 against units of l=10, so that a threshold offset between them
would lower the mirror ratio with temperature by −δ/(n·φ·T). Result: no measurable change of the
temperature coefficient (+5747 ppm/K before and after). The long-channel lvt nfet's threshold barely
depends on length between 2 and 10 µm, so δ was too small to act.

## Attempt 2: reference output device at l=1 against a mirror of l=4

A short output pfet gives a threshold offset against the l=4 mirror and, through drain-induced barrier
lowering, the supply coefficient. Result: −800 ppm/K of compensation and d ln I/dVDD = +1.22 /V, so
+5747 ppm/K remained. The offset also moved with process: the charging current at code 0 spread from
−30 % (ss) to +41 % (ff) at 27 °C and 0.60 V, against −23 % and +32 % with the output at the mirror's
length. The output device went back to l=4 for the trim range, and the supply coefficient went with it.

## Attempt 3: reference output device at l=0.5

A still shorter output device gave +5530 ppm/K, but d ln I/dVDD rose to 2.03 /V, far above the
+1.3 /V that ΔV needs, so it was dropped.

## Attempt 4: DAC input diode at l=0.35

With the trigger resized for speed, ln Λ became negative (−1.7 at tt), so the window shrinks with
temperature (about −3300 ppm/K at tt) and the charging current must fall with temperature too. A short
DAC input diode has a threshold well above that of the l=10 units (reverse short-channel effect), and
the unit current then goes as exp(δ/(n·φ)), which falls with temperature and rises at ss. At l=0.35
(w=50) the charging current moved +233 ppm/K and its ss to ff ratio at 27 °C and 0.60 V rose from 0.59
to 0.79. Result: drift at tt read −6.2 to +22.2 % (from −30.4 to +49.0 %).

## Attempt 5: DAC input diode at l=0.25

At l=0.25 (w=85) the charging current moves about −2800 ppm/K (trim, tt) with the same process ratio.
Shorter diodes overshoot: at l=0.18 the current falls 6800 ppm/K, and at l=0.15 ss carries three times
the current of ff. Result: see the figures below and the results table of the README.

## Where the schematic stood

With attempt 5 in place, `signoff run signoff/kusnap.toml` (schematic) read drift of −1.6 to +8.8 % at
tt, −12.6 to +15.9 % at slow and −1.9 to +19.8 % at fast. The bias path was then resized for matching and
headroom, outside these attempts (charge and discharge bias at l=8, DAC input diode at w=170, reference
output at w=96, a 44-unit base), and the trigger's buffer gained hold-gated headers. The charging current
now moves −3778 ppm/K at tt with d ln I/dVDD of 0.73 /V (trim), and the same sign-off run reads drift of
−2.5 to +7.9 % at tt, −8.2 to +14.6 % at slow and −2.6 to +15.3 % at fast. The worst point at slow and at
fast is 70 °C with 0.57 V. The window shrinks with temperature by −1994 ppm/K at slow and −3226 ppm/K at
fast (ekv), and its supply coefficient (about 2 /V) is more than twice that of the charging current.
Matching the supply coefficient, and a window whose temperature coefficient does not move with the
corner, are the candidates for the next attempt.

## Attempts on the extracted core

The attempts below start from the extracted core of the clean-clone CI run of commit 14d3090 (drift
−2.8 to +7.7 % at tt, −8.6 to +15.3 % at slow, −2.4 to +15.0 % at fast). Each was run with the decks of
the drift testbench (`prodtest/backend.py`): the production trim at 27 °C and 0.60 V, then the kept
code over the nine grid points, or over the four binding points (0 and 70 °C at 0.57 and 0.63 V) where
marked. The decks used signoff's header and ngspice settings for each corner, the extracted DAC, mirror
and trigger unless the attempt changes them, and the ramp, buffer and the rest of the reference as
schematic. These runs were made by hand and are not kept. The last column gives the supply power at the
trim code at 70 °C and 0.63 V, where it was read.

| Attempt | tt (%) | slow (%) | fast (%) | fast power (nW) |
|---|---|---|---|---|
| 14d3090 as landed, grid | −2.8 to +7.7 | −8.6 to +15.3 | −2.4 to +15.0 | |
| 6: trigger supply limited to 3 times the reference's leg current, grid | −2.5 to +6.2 | −8.5 to +18.7 | −0.6 to +24.2 | |
| 7: reference pair at l=1, binding points | +0.3 to +10.6 | −10.1 to +18.0 | +2.8 to +22.4 | |
| 8a: M3 and M4 at l=1, grid | −1.8 to +9.1 | −6.0 to +11.0 | −1.8 to +25.0 | 425 |
| 8b: M3 alone at l=1, binding points | | −6.9 to +6.6 | +4.2 to +18.7 | 425 |
| 8c: M4 alone at l=1, binding points | | −6.7 to +18.7 | +3.1 to +20.7 | 435 |
| 8d: M3 at w=0.42 l=0.5, binding points | | −6.8 to +6.0 | +5.8 to +12.0 | 435 |
| 8e: M3 at w=1.5 l=0.5, grid | −5.6 to +7.0 | −6.7 to +5.1 | −2.2 to +10.6 | 446 |
| 8f: 8e with M4 at w=1.5 l=0.5, binding points | | −6.6 to +4.3 | −1.4 to +11.3 | 442 |
| 8g: 8e with M4 at l=0.5, binding points | | −6.5 to +6.4 | +2.8 to +10.2 | 443 |
| 8h: 8e with M4 at l=0.7, binding points | | −6.2 to +7.7 | +4.3 to +9.4 | 444 |
| 9: 8g with the DAC input diode at l=0.28, binding points | +0.8 to +6.4 | no bracket | +2.9 to +12.4 | 444 |
| 10a: 8g with the trigger supply limited to 6 times the leg current, binding points | | −7.0 to +9.4 | +7.1 to +14.6 | 249 |
| 10b: the same at 12 times the leg current, binding points | | −7.0 to +8.5 | −3.2 to +11.7 | 300 |

Attempts 9, 10a and 10b ran with the switched DAC of the carry's attempt 1 as schematic.

### Attempt 6: a current-limited supply for the trigger

A pfet of w=96 l=4 on the reference's pfet gate line fed the trigger's supply pin and wells, at three
times the leg current. At fast and 70 °C the deviation became flat in supply (+23.1, +23.3 and +24.2 %
at 0.57, 0.60 and 0.63 V), so the limited window no longer follows VDD, but it fell faster with
temperature: VLH at fast and 0.57 V read 287 mV at 0 °C and 219 mV at 70 °C. The header also limits at
slow and 70 °C, where the deviation rose to +18.7 %. Attempts 10a and 10b repeat it on the final trigger
as the power lever: it meets 300 nW at fast (the trim code's 249 and 300 nW, before the buffer's leakage
cut), and costs 1.2 to 4.1 points at fast, 0 °C, 0.57 V, because it already limits at 27 °C and so
lowers the trim point against the cold end. It was not taken, since the drift row has less margin than
that.

### Attempt 7: a drain-induced supply term in the reference

The reference's 1:8 pair at l=1 (w=32, the same area) was meant to let the k device's drain voltage,
which follows VDD, add to the pair's ΔVGS. The supply spread at 70 °C barely moved (10.3 against 10.5
points at tt), while the reference's temperature coefficient rose and every hot point went up by 3 to
7 points. l=0.5 was not run.

### Attempt 8: the trigger's bypass devices

M3 shorts M6 while clk is high and M4 shorts M5 while clk is low. As landed M3 was w=0.42 l=0.15 and M4
w=0.42 l=0.35. At l=0.15, M3 alone put about 9 points into the hot end at slow and fast (8b against the
landed figures): a longer M3 at any width from 0.42 took slow at 70 °C and 0.57 V from +15.3 to +5 to
+7 %. At fast the width matters as well, since M3 must hold v(n) down against M6's current at ff and
70 °C: w=0.42 l=0.5 read +12.0 % there and w=1.5 l=0.5 read +5.7 %. The bypass lengths then trade the
cold end of fast against the hot end of slow: M4 at l=0.35, 0.5 and 0.7 read +10.6, +10.2 and +9.4 % at
fast, 0 °C, 0.57 V and +5.1, +6.4 and +7.7 % at slow, 70 °C, 0.57 V. M3 at w=1.5 l=0.5 and M4 at
w=0.42 l=0.7 are taken and drawn. Their gates on clk grow from 0.06 to 0.75 µm² (M3) and from 0.15 to
0.29 µm² (M4).

### Attempt 9: a DAC input diode inside the model bin

A diode at l=0.28 (w=190), inside the bin that starts at 0.25, was meant to shrink the bend, whose
curvature sets the cold end at fast. The current fell by a third (f(0) 15.2 kHz at tt), slow no longer
brackets 32 kHz (12.1 to 27.2 kHz) and fast rose to +12.4 %. The bend and the DAC's gain move together,
so the diode cannot be changed without the base and the unit count.

## Where it stands

Attempt 8 (M3 at w=1.5 l=0.5, M4 at w=0.42 l=0.7) with the DAC's switches sized with their current and
the buffer's second pfet at w=0.42 l=0.5 meets the row at every corner: `signoff sim
signoff/kusnap.toml drift --corner tt,slow,fast` (extracted core) reads −2.6 to +5.3 % at tt, −7.8 to
+9.4 % at slow and −1.9 to +9.3 % at fast, with margins of 4.7, 0.56 and 0.74 points. The worst points
are 70 °C with 0.57 V at slow and 0 °C with 0.57 V at fast. The margins are far smaller than the spread
of the mismatch samples (5 to 6 points at 70 °C and 0.57 V, row `drift_binding_mismatch`), so the row is
met on the nominal part only. `make drift-spread` (ten samples at slow and at fast, each trimmed at
27 °C and 0.60 V, `spread/drift_last_run.txt`) reads −10.81 to +10.99 % at slow, where 4 of 10 samples
leave ±10 %, and −2.16 to +10.30 % at fast, where 2 of 10 do. The next levers are the fast corner's curvature, which comes from the DAC
input diode's bend, and the window's supply coefficient, which every trigger sizing kept at 2 to 4 /V.

