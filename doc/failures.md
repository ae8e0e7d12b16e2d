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

**The start-up leg slewed the lines too slowly under mismatch.** Its injector was gated by the sense
node, which rose only to about vbp (0.37 to 0.45 V), so its current was weak and undefined, and at slow
three mismatch samples ended their first period at 314 to 407 µs (mc_start, 50 samples). The injector is
now gated by the full-rail hold and sinks a fixed current (88 nA at ss, 0.57 V, 0 °C, device alone), and a
copy of the DAC input diode latches the leg off once the DAC conducts. Gating it by hold alone cut the
first period at slow, code 0 from 140 to 92 µs (startup, schematic, before the bias changes below).

**The first trip comparator leaked at ff and 70 °C.** Its preset and latch were l=1 lvt pfets, which leak
0.4 to 0.8 nA each there, and the diode copy was only w=2, so st stuck at 0.30 V with the injector half on
and 0.75 to 0.85 µA flowed at fast (ref_start, schematic). The copy is now w=20, the zero-state sense is
two l=20 pfets in series and the preset is l=8. A single pfet_01v8_lvt of l=40 has no model bin in the kit.

**The latch took its power-up state from stray capacitance.** At ss and 0 °C the leg's devices carry
picoamperes while VDD ramps, so stb sat at VDD/2 and hold low. MIM capacitors now tie st and hold to vdd
and stb to vss, and hold follows the ramp at about 0.9 VDD. With the hold driver's pfet at l=2 and no
capacitor, hold fell to 0.81 VDD and 6 of 50 samples pulsed CLK during the ramp (mc_start, hand change).

**The DAC input overshoots when the leg lets go.** With an injector of w=0.42 l=1 the DAC input line
overshot about sevenfold at tt and the first full period at code 63 was 8.3 µs against 21 µs settled. The
l=4 injector and a trip at 1/36 of the mirror current reduce the overshoot to 65 mV at tt and 77 mV at
fast, so the first full period after start-up at code 63 is still shorter than the settled period. No
row judges it; the settled period is reached within a few periods.

## Testbenches

**The power-up window of ref_start ran into the EN edge at 200 µs.** The window now ends at 199 µs.

**Supply current read through a source rang from step to step.** With trapezoidal integration the
reference's supply current alternated between 2.5 nA and 107 nA on successive time points while every
node voltage was steady, so a current read at one instant was wrong by a factor of two. Every run now
uses Gear integration (``[spice] options`` in ``signoff/kusnap.toml``).

**The input-level bench read one crossing where hold toggles many times.** At fast a 5 ms en ramp holds
en between 369 and 409 mV for about 0.3 ms, and there the start-up leg pulls hold up and lets it go again
about 20 times, so the bench's single-crossing search failed and the datasheet lost its input levels
(inputs, full sign-off run). VIL is now the lowest en at which hold is low on either ramp and VIH the
highest en at which hold is high or the current is short, which bound the toggling region from outside.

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

**The buffer leaked 305 nA with EN low at ff, 0.63 V and 70 °C.** Its stages used minimum-length lvt
devices, and a 0.35 µm lvt pfet leaks about 115 nA/µm there. Two in series cut that only 3.6 times. The
pull-ups of the first and last stages now sit under long lvt headers (w=4 l=2) gated by hold, which are
off while the timer is disabled, and the last stage is a NOR of b2 and hold. The disabled supply current
at fast fell from 316 nA to 12 nA with the old bias path (power, schematic). The cost: 16 µm² of header
gate on hold, CLK rise at slow from 73 to 172 ns (fall from 223 to 43 ns, because the nfets moved from
l=0.15 to 0.3 and 0.35), and trips within 2 ns of their old timing at every corner.

**The buffer leaked 165 nA while running at ff, 0.63 V and 70 °C.** xp1 (w=0.42 l=0.35) and xp2 (w=0.84
l=0.35) are each off for half of every period, and each leaks about 108 nA there, because the narrow
0.35 µm lvt pfet leaks as much at 0.42 µm as at 0.84 µm. xp2 is now w=0.42 l=0.5 and leaks 7 nA; the
buffer draws 114.9 nA at fast (power, extracted core), CLK falls in 39.8 ns at slow in place of 45 ns, and
drift moved from −8.6 to +15.3 % to −8.9 to +14.6 % at slow and from −2.4 to +15.0 % to −2.7 to +13.8 % at
fast (drift, extracted core). xp1 stays, because it sets the first stage's threshold with xn1. A longer
xp1 moved that threshold by 25 to 35 mV whatever the length of xn1, and a stack of two on each side held
it within 3 mV but lengthened the period at slow, 0.57 V and 0 °C by 8.8 % against 3.8 % at the trim
point (trigger, buffer, flop and Ct in a loop with an ideal switched current, hand deck with signoff's
settings, not kept), which the drift row cannot take.

**Long pfets in the later buffer stages slowed the trips.** With l=1 pfets in place of the headers, f(63)
fell 1.2 % at tt and 3.1 % at slow (bracket, schematic), because the first two stages switch on slowly
slewing inputs and their load sets the trip. Long devices now sit only where the gate is hold.

**A first stage gated through an inverted hold made VLH later at every corner.** It added junction on b1
and a series nfet in the second stage. A small header of w=1 l=1 on the first stage lowered its threshold
by 12 mV at fast and moved VHL by 1.7 mV. The header of w=4 l=2 moves the threshold 8 mV and VHL 1 mV
(trigger and buffer on a slow triangle, hand deck with signoff's settings, not kept).

**CLK pulsed during the supply ramp in 22 of 50 samples at slow.** With the trigger's state undefined at
low supply, the buffer could hold CLK high while VDD ramped (mc_start, 50 samples, before hold). CLK is now
held low by an nfet gated by hold from the start of the ramp. CLK still follows the ramp by coupling, up
to 15 % of the instantaneous supply at slow and 36 % at fast below 0.16 V (clk_hold), which no counter
flop takes as an edge.

**A trigger whose window rises with φ starved its own trips.** With M1 w=10 l=1, M2 w=30 l=1, M5 w=0.42
l=4 and M6 w=1.26 l=4 (ln Λ of −7.7) the window rose +824, +351 and +1436 ppm/K at tt, slow and fast
(ekv), but until clk switches, the current that moves the trigger's output at each trip runs through the
weak diode M5 or M6. In the whole timer the trips came 6.8 and 16.5 µs late at tt, f(0) and f(63) read
8.85 and 17.0 kHz, every rising clk edge at tt and fast carried a runt, and at slow the timer stopped
after one edge (startup and its decks by hand, schematic trigger with the DAC and mirror extracted). Fix:
none, the landed trigger stays (doc/attempts/window_scales_with_phi.md).

## Production procedure

**A straight line through the end codes missed the crossing by two codes.** With the trigger and buffer
delays the frequency is not linear in the code: the line through f(0) = 22.3 kHz and f(63) = 46.5 kHz
asked for code 25, and codes 25 and 24 both read above 32.0 kHz, so the procedure failed as it must.
The procedure now interpolates on the period equation T = a/(48 + code) + b through the two end codes,
which asks for code 24 on the same part (trim, tt, schematic).

**Parts off the period equation failed after one neighbour.** The procedure read only the interpolated
code and one neighbour, so a part whose base read 40 or 48 to 52 units, or whose trigger and buffer
delays took a share of the period unlike the one the end codes imply, landed two codes from the target
and failed with two readings on the same side. On a synthetic grid of base, delay share and f(0), 54 of
522 trimmable parts failed (`tests/test_procedure.py` on the earlier procedure). The procedure now walks
toward the target, at most three codes, and accepts the nearer bracketing code on its measured error
within ±1.5 %. The kept-code limit of 0.75 of the equation's local step went with it, because it rejected
exactly the parts whose real step differs from the fit. On 971 synthetic parts none fails now.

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

**The charging current fell 6.8 % from VLH to VHL at tt and 14.6 % at ff, 0.57 V, 70 °C.** The charge
source (w=16 l=2) left saturation in the last 100 mV below VDD. The source and its bias twin are now w=64
l=8, which holds the change at 4.8 % at fast (ramp_current, schematic). At l=4.5 the change was 7.7 % at
fast, and at l=8 with the first start-up leg the first period at slow, code 0 took 329 µs, because the
gate on the DAC output line is slewed only by the DAC current. A charge switch on the supply side of the
source was tried and cost 30 % of the charging current at slow, code 63, because its drop comes off the
source's gate drive.

**The frequency spread under mismatch was twice the plan's 4 %.** The w=16 l=2 bias mirrors, the DAC
input diode (w=85 l=0.25) and the reference output set most of it (sensitivity of each device's threshold,
hand decks with signoff's settings, not kept). The bias mirrors are now l=8 with four times the area, the
DAC input diode is w=170 at the same length and the reference output w=96 to feed it, and the base fell
from 48 to 44 units to widen the trim range. A larger reference mirror (w=48 l=6) stalled the reference
at slow at 12.5 nA and the clock never started, so the mirror was kept.

**The DAC's larger groups read short of their unit count.** Every group ran through one switch of w=1
l=0.5, so the drains of b5 sat 95 mV below those of b0 at tt (211 against 305 mV, hand deck with
signoff's settings, not kept), and the units' drain conductance took about 2.5 % off b5. Sample 36 of
model_mc then stepped down from code 31 to code 32 by −0.23 to −0.37 % (model on the extracted core). Each switch now has w=0.5 l=2 for
each unit of its group, so every group's drains sit at one voltage (doc/attempts/monotonic_mismatch.md).

**Switches of w=1 l=0.5 for each unit leaked at ff and 70 °C.** With only about 0.2 V of gate drive on
an on switch there, a switch that was off let its group's drains rise to 1.9 mV, and that group's units
passed 6 % of their current. Against the one-switch DAC the current at code 0 rose 10.9 % at ff, 0.63 V
and 70 °C but 3.9 % at 27 °C and 0.60 V (same hand deck), which added to drift at fast. At half the width
and l=2 the off drains stay near 0.3 mV.

**ramp_current read a false 9 % change at code 63.** After the code change the bias lines took about
60 µs to settle on the larger gates, and the deck averaged only 30 µs after it. The code 63 segment now
waits 90 µs.

## Testbenches

**One mismatch sample had not completed two periods within 400 µs.** At ss, 0.57 V and 0 °C the
first rising clock edge of sample 41 came at 346 µs and the second at 487 µs, so mc_start read one full
period although the timer had started. The window was widened to 900 µs at the time. Once the start-up
leg was rebuilt, it went back to 450 µs, and mc_start now prints each sample's first full period, which a
row of its own holds at 300 µs.

**mc_start counted a false clock edge as a period.** In 21 of the 50 samples at slow a CLK pulse during
the supply ramp was counted, which inflated full_periods. Edges now count only once the supply is within
90 % of its final value, and the edges before the first ramp of Ct are printed and held at zero.

**ref_start loaded hold with 5 fF.** In the timer hold drives the buffer's two headers, its CLK
pull-down and the ramp reset, about 140 fF of gate. With that load the reference settles at slow in
56 µs after power-up in place of 54 µs (ref_start, schematic).

**The power window at 100 µs gave no value at slow.** The first period there ends near 216 µs, so the
three periods are now read after 250 µs.

**The charging current rose 7100 ppm/K while the window shrank with temperature.** With the kit's TC
applied to the resistor, the reference current rises by its PTAT share and by the resistor's fall, and
the trimmed part drifted −30 to +49 % at tt (drift). The DAC input diode is now l=0.25 against the units' l=10:
its threshold sits above theirs (reverse short-channel effect), so the unit current goes as exp(δ/(n·φ)),
which falls with temperature and rises at ss. The charging current now moves about −2800 ppm/K, and
drift at tt reads −1.6 to +8.8 % (drift). The row still misses at slow and fast (doc/attempts/drift.md).

## Drawn core

These failures come from the DRC and LVS checks of `signoff run signoff/kusnap_core.toml` while the
layout script was written.

**LVS refused the drawn blocks' estimated wire loads.** The schematics of the trigger and the DAC held
ideal capacitors for their inner wiring, which can't be drawn. They were removed, and the extraction of
the drawn core now stands for that wiring. The DAC's input line carries 180 fF of extracted wiring
against the 20 fF estimated, and its drain buses 30 to 40 fF each, with up to 40 fF between neighbouring
buses. These lines are static once trimmed.

**Dummy units sharing the gate column were counted as devices.** The ring's top and bottom rows first
sat on the poly column of the units, so their gates were on `in` with source and drain on vss, and LVS
found an extra device. Every dummy now has its own poly on vss, so all its terminals are on one net and
LVS drops it.

**Tap contacts sat 0.045 µm from the ends of their strips.** Magic's licon.7 asks for 0.12 µm of tap
around a contact in one direction. The contact row of a tap strip now starts and stops 0.12 µm from its
ends.

**The trigger's input gate bar ran under the other pfets.** In the first placement `in` left M2's gate
bar at the right and reached M1 along a poly bar that passed under M5 and M4, so their gate contacts
came within 0.17 µm and would have joined `in` to `p` and `fb`. `in` now leaves at the left end. An
n-tap drawn past the nwell in the same cut became a p-tap and joined vdd to the substrate.

## Behavioural model

These figures come from `signoff sim signoff/kusnap.toml model_mc --corner tt --samples 0` and
`model_agree --corner tt` on the extracted core, against the transistors' f(0) of 22.49 kHz and f(63)
of 53.36 kHz (trim, same core).

**The first model ran 10 % slow.** It charged Ct from the static trips at the static currents and gave
20.2 kHz at code 0. In the oscillator, vc jumps by about 12 mV as charging starts, because the charge
switch connects the source node, which sits near VDD while the ramp discharges, to Ct. The discharge side
does the same with the sink node, and both bias lines are kicked and recover over about 10 µs. The
currents testbench now switches clk with vc held and reads the charge beyond the steady current over
10 µs after each switching (9 to 10 fC as charging starts and 37 to 40 fC as discharging starts at tt),
and the model adds it to Ct at the start of each half period.

**The model then ran 3 % slow.** As the trigger flips at VHL, its output couples back through the input
devices and steps vc down by about 11 mV, and by 2 mV the other way at VLH. The delays testbench now reads
vc at each clk edge and where the next ramp, drawn back from 1 µs later, meets that edge, and the model
applies the difference. f(0) and f(63) then came within +0.1 and −0.3 %.

**Mid codes still ran 1.4 % slow.** The trip delays were interpolated straight in the current between
codes 0 and 63, but a slow trip lasts about as long as the ramp takes to cross a fixed part of the window
(1.67 µs at code 0 and 0.84 µs at code 63 for the VLH trip at tt), so the delay goes nearly as 1/I. The
model now interpolates the delays straight in 1/I, and codes 18 to 20 came within −0.24 %.

**Delays read at one mismatch sample spread by a microsecond.** The static trips came from one testbench
and the delays from another, and ngspice draws mismatch per device in the order of the deck, so the two
trigger copies were different parts: td_rise at tt spread from −1.2 to +2.6 µs over 50 samples. Both
testbenches now place the trigger, buffer, flop and Ct first and in the same order, and the spread fell
to σ = 27 ns.

**The delays testbench switched current in the middle of a reading.** Its phases were sized from an
estimate of the period without the delays, which at slow (4 to 5 µs delays) ran short, so the code-0
period was read across the switch to the code-63 current. Each phase is now sized with Ct of 1.4 pF and
10 µs for each delay, and a reading that leaves its phase fails.

**At slow the carry from code 31 to code 32 read flat in the model.** The groups read alone sum to 6 %
more than the DAC at code 63 at 0.57 V and 0 °C, because the units lose saturation as their drain line
drops with the current, while the transistors still rise 0.98 % at that carry (dac_steps). The model now
takes a compression term from the code-63 reading, and its smallest nominal step at slow is 0.70 %.

## Recalibration engine

**A fast part failed its trim midway between two codes.** The production procedure kept a code only
within half of the period equation's local step from the target. In ``cal_bench`` a fast part at 27 °C
(the typical model with its currents scaled by 1.23) read code 8 at 301 Hz below 32.0 kHz against half
of a 591 Hz step, because its real step there was 2 % larger than the equation's, so the target fell
just past the middle. The nearer of two bracketing codes always lies within half of their measured step,
so the limit became 0.75 of the equation's step in the procedure and in the engine, and the part kept
code 9 in the engine and 8 in the procedure (a tie within two counts, which ``cal_bench`` accepts). Both
now accept the kept code on its measured error within ±1.5 % instead (see Production procedure).

**The engine took 11 566 cells and 77 944 µm² through the stock flow.** Each step of its arithmetic had
its own operand multiplexers into 71-bit registers, and the multiplier inputs held constant products of
the code (44·x, 107·x) in logic. The engine now has one adder, a shift-and-add multiply driven by two short
programs and a quotient found by repeated subtraction, and the step check was rewritten as
D(x) = 2772·n63 + x·G so that D(x) fits in 24 bits and every product in 64. The engine then took 3783
cells, 864 of them taps, and 29 769 µm² (cal_flow), and 3776 cells and 29 835 µm² once placed at a
density of 0.45 (``flow/cal_flow.py``).

**A doubled count was clamped and accepted.** With every count doubled (a level shifter that counts both
edges) f(0) read above 32.0 kHz and the engine clamped to code 0 with ``out_of_range``, and on a slow part
every scale-free check passed. The engine now first counts the code already on TRIM and fails outside
±12 % of the target, and debounces the sleep clock. In ``cal_bench`` doubled and halved counts on the slow
and the fast part all fail at that count.

**A reset during the write can reach the latches.** When ``rst_n`` falls while ``cal_write`` is high,
the asynchronous reset clears ``cal_code`` while the latch is still open. With the write delayed 1 µs
through the bank's isolation, a reset one crystal cycle after ``domain_on`` falls, 2 µs into the write,
left TRIM at code 0 in place of 17 or 20 (``cal_reset``). The write now lasts 4 µs with ``cal_code`` held
4 µs on each side, and ``domain_on`` must lead ``rst_n`` by 4 µs. In 37 interrupted writes that keep this
rule TRIM ends at the old or the new code.

**A sanity case expected the wrong code at a tie.** Codes 23 and 24 of the case read 31 550 and 32 450 Hz,
986 and 1014 counts of a 1000-count target, the same distance in counts, so the engine kept code 23, the
one read first, where the procedure's floating point kept 24. The case now reads 31 520 and 32 460 Hz.

**The trigger's short bypass put the hot end of the drift out of range.** M3, which shorts M6 while clk
is high, was w=0.42 l=0.15. With it the drift read +15.3 % at slow and +15.0 % at fast at 70 °C and
0.57 V. M3 at l=0.5 or longer took slow there to +5 to +7 % at any width, and at fast the width mattered
too (+12.0 % at w=0.42, +5.7 % at w=1.5), because M3 must hold v(n) down against M6's current at ff and
70 °C. M3 is now w=1.5 l=0.5, and M4 is l=0.7 to balance the cold end of fast against the hot end of slow
(drift decks by hand with signoff's settings, not kept; doc/attempts/drift.md, attempt 8).

**A current-limited trigger supply lowered the power at fast and raised the drift there.** A pfet header
on the reference's gate line, at 6 or 12 times the leg current, held the trigger's current at fast and
brought the power there to 249 or 300 nW at the trim code. It already limits at 27 °C, so the trim point
falls against the cold end, and fast at 0 °C and 0.57 V read +14.6 or +11.7 % against +10.5 % without it.
It was not taken, so the power row at fast stays open (doc/attempts/drift.md, attempt 10).
