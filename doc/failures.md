# Design failures

Each entry names the failure, its cause and the fix. Every figure comes from the schematic. Where no bench is named, it comes from a short transient of the block alone that was run while designing and is not kept in the project.

## Reference start-up

**Short lvt start-up injectors leaked at ff and 70 °C.** A pfet_01v8_lvt of w=1 l=0.35 passed about
100 nA with 10 mV of source-gate voltage and upset the reference. The start-up leg now uses long devices
only.

**The first start-up leg stayed stuck at ss and 0 °C.** Its sense node was held low only by leakage and
floated to 0.23 V, and a short lvt hold-off pfet leaked into vbp and kept the zero-current state stable.
The leg now senses vbp − vbn (``xsup``), which is near VDD only in the zero-current state.

**A sense inverter on vbn with a regular-Vt pull-up was too slow.** It gave about 6 pA at ss and 0 °C,
so power-up took 186 µs. Any sense referred to VDD has only 0.03 to 0.14 V of margin across the
corners, so the vbp − vbn sense replaced it.

**The reference did not restart after EN at slow.** The regular-Vt hold-off on vbp could not pull vbp
up, and the sense node coupled to −0.15 V. The hold-off is now an lvt device of w=0.42 l=2, and the sense
node is preset high while EN is low (``xstr``).

## Testbenches

**The power-up window of ref_start ran into the EN edge at 200 µs.** The window now ends at 199 µs.

**Supply current read through a source rang from step to step.** With trapezoidal integration the
reference's supply current alternated between 2.5 nA and 107 nA on successive time points while every
node voltage was steady, so a current read at one instant was wrong by a factor of two. Every run now
uses Gear integration (``[spice] options`` in ``signoff/kusnap.toml``).

## Schmitt trigger and buffer

**The trigger tripped late, by about 0.12 V at each threshold, and squeezed the trim range.** The first
trigger (M1 w=1 l=1, M2 w=8 l=0.5) drew 0.3 nA, so its output slewed at a few tens of mV/µs and the ramp
ran on well past both thresholds: at tt, 27 °C and 0.60 V the capacitor swung from 0.05 to 0.56 V at code
63 against static trips of 0.17 and 0.46 V, f(0) and f(63) read 14.5 and 26.4 kHz (bracket, schematic),
and f(63)/f(0) = 1.82 lay below the production procedure's 2.0. Scaling every width alone did not help,
because the output's capacitance grew with the current. Two causes were found by a ramp bench of the
trigger and buffer alone: an lvt nfet carries about 2 nA/µm at 0.3 V whatever its length, so the trip
current per unit of output capacitance is set by the thresholds and not by the size; and a single buffer
inverter either loaded the trigger output or was too weak to close the feedback through M3 and M4
quickly. Fix: short pfets (M1 l=0.35), wide nfets with M6 twice M2 so that V(N) stays low at the VHL
trip, and a three-stage buffer whose small first stage has its threshold between V(N) and V(P) at the
trips. At tt the overshoot at a 30 mV/µs ramp fell to 14 and 22 mV (trigger and buffer alone), and bracket read 22.3 and 46.5 kHz.
At ss with 0.57 V and 0 °C the VLH trip is still slow (about 8 µs late at a 30 mV/µs ramp), because the
nfet current at VLH is tiny there.

**The EKV prediction of VLH is off by 30 to 70 mV with the short pfets.** n of the 0.35 µm pfet fits to 2.2 (ekv, schematic),
and the expressions with a single n per type no longer hold the short device well. The ekv rows are
stretch rows; the figures stay printed and listed.

**At ss the VLH trip still lagged, and f(63)/f(0) read 1.90, so the trim rejected the slow part.**
With M1 of w=0.42 and M5 of w=1 l=0.5 the trigger overshot VLH by 0.12 V at ss, 27 °C and a 30 mV/µs
ramp, because the current that lifts the output at that trip comes through the M5 diode at a small
source-gate voltage. M5 is now w=4 l=0.35 and M1 w=3 l=0.35, M6 is eight times M2 so that V(N) stays low,
and M2 and M6 are drawn as fingers with shared drains, which halves the drain junction on the output.
The overshoot at ss fell to 36 mV (trigger and buffer alone) and f(63)/f(0) at slow rose to 2.06 (bracket, schematic). The window
narrowed to 0.22 V at tt, and ln Λ became −1.7, so the window now shrinks with temperature.

## Production procedure

**A straight line through the end codes missed the crossing by two codes.** With the trigger and buffer
delays the frequency is not linear in the code: the line through f(0) = 22.3 kHz and f(63) = 46.5 kHz
asked for code 25, and codes 25 and 24 both read above 32.0 kHz, so the procedure failed as it must.
The procedure now interpolates on the period equation T = a/(48 + code) + b through the two end codes,
which asks for code 24 on the same part (trim, tt, schematic).

## Bias path and trim range

**At ss the DAC units ran out of drain voltage and compressed the trim range.** The charge-bias pfet
diode (w=1 l=4) needed 0.47 V of source-gate voltage at ss, so vbp, which is also the drain of every
DAC unit, sat at 0.13 V and the charging current at code 63 was only 2.18 times that at code 0. The
bias diodes and their twins in the ramp are now w=16 l=2 (w/l 8, 32 µm² each), which lifts vbp to
0.25 V at ss and the current ratio to 2.25.

**A threshold offset in the reference output spread the charging current over process.** The output
pfet of l=1 against the mirror's l=4 gave the supply coefficient by drain-induced barrier lowering, but
its threshold offset moved with the process corner: the charging current at code 0 read −30 % at ss and
+41 % at ff against tt (27 °C, 0.60 V). With the output at the mirror's length the spread is −23 % and
+32 % (reference, DAC and ramp alone), so f(0) at ff came under 32.0 kHz. The supply coefficient fell from 1.22 to 0.92 /V (trim), which the
drift row still has to recover.

## Testbenches

**One mismatch sample had not completed two periods within 400 µs.** At ss, 0.57 V and 0 °C the
first rising clock edge of sample 41 came at 346 µs and the second at 487 µs, so mc_start read one full
period although the timer had started. The power-up window of mc_start is now 900 µs, in which the
present circuit gives 7 to 13 full periods over the 50 samples (signoff run); the time to the first period is judged by startup.

**The charging current rose 7100 ppm/K while the window shrank with temperature.** With the kit's TC
applied to the resistor, the reference current rises by its PTAT share and by the resistor's fall, and
the trimmed part drifted −30 to +49 % at tt (drift). The DAC input diode is now l=0.25 against the units' l=10:
its threshold sits above theirs (reverse short-channel effect), so the unit current goes as exp(δ/(n·φ)),
which falls with temperature and rises at ss. The charging current now moves about −2800 ppm/K, and
drift at tt reads −1.6 to +8.8 % (drift). The row still misses at slow and fast (doc/attempts/drift.md).
