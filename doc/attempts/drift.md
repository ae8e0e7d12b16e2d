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

## Where it stands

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
