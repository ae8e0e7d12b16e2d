# A trigger window that rises with φ, in the whole timer

The specification sizes the trigger's hysteresis to scale with the thermal voltage. With equal slope
factors, equations (8) and (12) of the reference give W = n/(n+2)·(VDD − n·φ·ln Λ) with
Λ = (I0,n6·I0,p5)/(I0,n2·I0,p1), so the window rises with φ only when ln Λ is negative, that is when the
degeneration diodes M5 and M6 carry far less current than the input pair M1 and M2. In the landed trigger
the diodes are the stronger devices, and its window falls by −2381, −1975 and −3211 ppm/K at tt, slow and
fast (ekv window_tc in the sign-off run of commit 14d3090, extracted trigger, with M3 at w=0.42 l=0.15
and M4 at w=0.42 l=0.35). With the bypasses resized for drift (M3 w=1.5 l=0.5, M4 w=0.42 l=0.7) it
falls by −1875, −1508 and −2627 ppm/K. This attempt ran with the bypasses of 14d3090. An earlier study of the trigger alone found
that the sizing below turns the window's coefficient positive, and that the trigger, buffer and 1 pF fed
by ideal switched currents did not oscillate with it. This attempt puts that sizing into the whole timer.

## Sizing

| Device | Landed (w/l in µm) | Attempt (w/l in µm) |
|---|---|---|
| M1, input pfet | 3/0.35 | 10/1 |
| M2, input nfet | 24/0.5 | 30/1 |
| M5, pfet diode | 4/0.35 | 0.42/4 |
| M6, nfet diode | 192/0.5 | 1.26/4 |
| M3, M4 | as landed | as landed |

Junction areas and perimeters follow the widths (ad = as = 0.29·w, pd = ps = 2·(w + 0.29)). The trigger
was simulated from its schematic, with its `layout` key dropped on a copy of this tree (circuit of commit
14d3090); the DAC and the reference mirror stayed extracted, and the ramp, buffer and the rest of the
reference schematic with their wire loads.

## Static window

The figures come from `signoff sim signoff/kusnap.toml ekv --corner tt,slow,fast --samples 0` on that
copy. At slow the bench stops before its window decks, because M5 at w=0.42 l=4 leaves weak inversion in
the fit window ("m5: ln(Id) leaves the line by 0.333"), so no EKV error is given there. The slow window
and trips come from the bench's own decks run by hand with signoff's ngspice settings and the same header
and cells.

| Corner | ln Λ | Window at 0.60 V, 0 and 70 °C (mV) | TC of the window (ppm/K) | vhl_err_mv, 0.50 to 0.65 V | vlh_err_mv, 0.50 to 0.65 V |
|---|---|---|---|---|---|
| tt | −7.74 | 317.8 and 336.6 | +824 | 8.7 to 9.9 | 27.3 to 48.0 |
| slow | (fit refused) | 355.9 and 364.7 | +351 | (fit refused) | (fit refused) |
| fast | −7.51 | 285.4 and 315.6 | +1436 | 18.1 to 25.3 | 71.9 to 94.7 |

φ rises +3259 ppm/K over the same span. The bench prints ln Λ with the inverse ratio (+7.74 and +7.51).
These coefficients agree with the earlier study's +822, +347 and +1439 ppm/K. At 27 °C and 0.60 V the
window at tt is 322 mV against the landed 203 mV.

At the binding points the trips leave 50 mV of VLH at slow, 0 °C, 0.57 V, against 2φ = 47 mV, and 57 mV
of VDD − VHL at fast, 70 °C, 0.57 V, against 2φ = 59 mV (both read between the 0.55 and 0.60 V points of
the ekv sweep), so the fast corner misses the headroom rule by 2 mV.

## Whole timer

The figures come from `signoff sim signoff/kusnap.toml startup --corner tt,slow,fast --samples 0` on the
copy, at each corner's own supply and temperature, and from the same three decks run by hand with
signoff's settings and clk, vc and the trigger output x saved. "Late" is the time from vc passing the
static trip of the ekv run to the clk edge that it causes, read over the settled periods after en rises
again at 1.35 ms.

| Corner | Starts | Runs | Period, code 0 and 63 (µs) | f, code 0 and 63 (kHz) | vc swing, code 0 (mV) | VHL trip late, code 0 and 63 (µs) | VLH trip late, code 0 and 63 (µs) |
|---|---|---|---|---|---|---|---|
| tt | yes | yes, with a runt on every rising clk edge | 113.0 and 58.7 | 8.85 and 17.0 | 31 to 521 | 6.8 and 4.8 | 16.5 and 13.8 |
| slow | one rising edge | no | none | none | 0 to 566 | 28.1 and 17.6 (first trip) | no trip within 180 µs |
| fast | yes | yes, with two runts on every rising clk edge | 66.7 and 28.6 | 15.0 and 35.0 | 208 to 562 | 1.0 and 0.75 | 1.6 and 0.9 |

The static window at tt runs from 146 to 468 mV, and at fast from 219 to 552 mV (0.63 V, 70 °C). The
landed timer reads 22.48 and 53.36 kHz at tt, 27 °C and 0.60 V (bracket), so with this sizing 32.0 kHz
lies above code 63 at tt and the part cannot be trimmed.

At slow the first VHL trip comes with vc at the rail (566 mV at code 0, 570 mV at code 63). The ramp then
discharges to 0 V, and x creeps up at 0.6 mV/µs without reaching the buffer's threshold before en falls
at 350 µs. After en rises again the same happens: one rising edge, at 103.6 µs (code 0) and 58.6 µs (code
63), and no falling edge by 1.67 ms. The startup bench fails at slow because its restart measures find no
second rising edge.

At tt and fast the clock runs, but each rising clk edge carries a runt: clk rises, falls about 50 ns
later and rises again (twice at fast). The startup bench takes the second crossing of that runt for the
end of the first full period, so its t_first_us of 113.4 and 42.1 µs at tt and 67.0 and 27.1 µs at fast
are not full periods.

## Why the trips starve

The trigger regenerates only through clk: M3 bypasses M6 while clk is high, and M4 bypasses M5 while clk
is low. Until x has crossed the buffer's threshold and clk has switched, the current that moves x at each
trip passes through one diode. At VHL the pull-down of M2 leaves through M6, because M3 is still off, and
at VLH the pull-up of M1 comes through M5, because M4 is still off. A negative ln Λ needs these same
diodes to be weak: at tt M5 and M6 have I0 of 0.63 and 0.23 pA against 28.5 pA for M1 and 11.6 pA for M2
(ekv fit), so each diode takes 240 to 270 mV of the overdrive at its trip (v(p) 239 mV below VDD at VLH
and v(n) 271 mV above ground at VHL, tt, 0.60 V). From the fitted n and I0 the diodes carry about 0.2 nA
(M5) and 0.8 nA (M6) at the static trips.

x therefore slews slowly into each trip: at tt it rises at 35 mV/µs before VLH and falls at 127 mV/µs
before VHL, and at fast 205 and 216 mV/µs. The ramp keeps running while x slews, so vc overshoots both
trips (by 115 mV below VLH and 53 mV above VHL at tt, code 0), and the period grows with the overshoot.
At slow and 0 °C the lvt pfet diode M5 carries so little that the static VLH falls to 50 mV, and with vc
at 0 V the pull-up through M5 barely exceeds the leakage of M2, so the trip does not come at all within
the run.

The runts come from the same slow slew. When clk rises at the VHL trip, x is only just below the buffer's
threshold. The clk edge kicks x up by about 45 mV, and vc steps down about 15 mV as the ramp turns round,
so x crosses back and clk falls. x falls for good only on the second rise, once M3 holds n at ground.

Making the diodes stronger restores the trip current but moves ln Λ back toward zero, so the window's
rise with φ and the trip speed pull against each other in this topology. Keeping the diodes weak would
need a regenerative path that does not run through them, or a trip current set apart from the diodes, and
neither was tried. The sizing is not kept.
