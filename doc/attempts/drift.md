# Attempts on the drift row (charging current's temperature coefficient)

The drift row needs the charging current to follow the hysteresis window ΔV in supply and temperature
(DR2), and the reference's resistor now carries the kit's TC1 and TC2 through `kusnap_rtc` (R2-1), so
the bias path must bring the reference's total of about +5800 ppm/K down to that of ΔV. Each attempt
below was run with `bench/biaspath.py` (`coefficients`, code 25) at tt on the schematic. None closed
the gap; the drift row stays on `signoff/pending`.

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

## Where it stands

With the output device at the mirror's length, `trim` at tt prints the two coefficients of the present
circuit. A compensation of about −5500 ppm/K needs a temperature-dependent ratio in the bias path of a
size that threshold offsets between like devices do not give; a second resistor of another kind (with
a positive TC) in the bias path, or a CTAT term added to the charging current, are the candidates for
the next attempt.
