Design review
=============

The plan was reviewed before design work began, and again later by reading the plan and the
specification. The first landed schematic was then read device by device and simulated at the cases of
R3-1 to R3-8. Each finding below is kept with its failing case, its severity, the fix or the reason for
none, and the testbench, test or run that covers it. Findings DR1 to DR10 come from the first review,
R2-1 to R2-3 from the second and R3-1 to R3-8 from the review of the landed schematic. R4-1 to R4-12
come from a review of the design with every part of the specification built, and R5-1 to R5-9 from the
review of the plan's answer to them. R6-1 to R6-11 come from the review of the trim and recalibration
landing, and R7-1 to R7-5 from the review of the plan's answer to them. A part that is not built yet, or a figure not yet met, is covered by
a row of ``signoff/pending``, which CI prints, and so is every finding whose fix is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - Bypass devices gated by OUT (an nfet from VDD to P and a pfet from N to VSS) see a gate-source
       voltage at or below zero, so M5 and M6 stay in both paths and the hysteresis collapses.
     - serious
     - M4 is a pfet from VDD to P and M3 an nfet from N to VSS, both gated by CLK, the buffer output.
     - ``ekv`` prints V(P) and V(N) at both trips; ``mismatch_hysteresis`` (``mc_start.hyst_mv``).
   * - DR2
     - With a PTAT charging current and ΔV = 0.39·VDD + 0.50·φ·ln Λ, the frequency rises 13 % at
       70 °C and 0.57 V and falls 10 % at 0 °C and 0.63 V.
     - serious
     - The bias path gives the charging current the temperature coefficient of ΔV through the
       threshold offset between the short DAC input diode (l=0.25) and the long units (l=10). The
       supply coefficient (0.95 /V at tt) is not matched yet; drift is met at tt and open at slow and
       fast.
     - ``trim`` prints ``dlni_dvdd`` and ``tc_ppm``; ``drift`` on the 3 × 3 grid (pending while unmet).
   * - DR3
     - Both thresholds move by about 49 mV between ss and ff, so a window centred at tt leaves VLH or
       VDD − VHL under 2φ at the ends.
     - serious
     - The window is checked at ss with 0.57 V and 0 °C and at ff with 0.57 V and 70 °C. The
       trigger's sizes are set by its trip speed, which leaves ln Λ at −1.7; VLH and VDD − VHL stay at
       or above 64 mV over the drift grid at every corner.
     - ``drift`` and ``mc_start`` print ``vlh_mv`` and ``vdd_vhl_mv``.
   * - DR4
     - At slow, 0 °C and 0.57 V a 5 to 11 nA branch needs 77 to 600 µs to slew the several pF of DAC
       gate on the bias line.
     - serious
     - nfet DAC units, and a start-up leg that slews the reference and the DAC gate line and then lets
       go. The drawn core puts 2182.5 µm² of gate on the DAC input line (units 2140, input diode 42.5)
       and 180 fF of extracted wiring, and the start-up rows are met on it.
     - ``startup`` at codes 0 and 63; ``ref_start`` with the whole DAC load, after a 10 µs ramp, after
       EN and after a 10 ms ramp (row ``reference_start_slow_ramp`` of ``signoff/kusnap.toml``), all on
       the extracted core.
   * - DR5
     - A halved f(0) reading passes the slope and range checks and the procedure keeps a code 12 % off.
     - serious
     - A result is kept only when two adjacent codes read bracket 32.0 kHz, their step lies within half
       to twice the period equation's step, and the kept code reads within ±1.5 % of 32.0 kHz (see
       R5-7); f(63)/f(0) outside 2.0 to 2.5 fails.
     - ``tests/test_procedure.py`` (halved and doubled readings at each end and in the middle,
       garbled readings); ``trim``.
   * - DR6
     - A fast part recalibrated hot sees 32.0 kHz outside its range, so the engine fails in a normal
       condition.
     - serious
     - The engine clamps to the end code, raises a flag, restores the last good code on any failure and
       never leaves a probe code on the pins.
     - ``cal_bench`` cases ``out_of_range_hot`` (f(0) at 33 kHz, clamped to code 0) and ``garbled`` (a
       stuck level shifter, the production code restored); the planted fault ``cal_probe_left_on_trim``.
   * - DR7
     - Each threshold is overshot by I·td/Ct, so each delay counts twice; the plan's period was 1 %
       short at slow.
     - minor
     - The period equation counts each delay twice. The model (``model/kusnap_model.sv``) runs each
       ramp on past its trip for the delay at the code's slope, so the overshoot enters both half periods.
     - ``model_agreement`` (``model_agree.err_pct``); ``tests/test_model.py`` holds the model to the
       equation with equal currents.
   * - DR8
     - cap_mim_m3_1 also moves its width, so Ct varies by +12.4 % and −11.8 % and the plan's trim range
       missed 32.0 kHz at the corners.
     - minor
     - Nominal targets f(0) = 21.0 kHz and f(63) of at least 48.5 kHz.
     - ``bracket_code0`` and ``bracket_code63`` at every corner.
   * - DR9
     - About 160 whole-circuit transients and 150 model sample sets would take 28 to 35 minutes of CI.
     - minor
     - Trims take four runs, steady-state runs start near the steady state and last three periods, and
       faults are aimed at short benches.
     - ``tests/test_procedure.py`` (four readings); the wall time that ``.ci/run`` prints. The model's
       150 sample sets are three short block testbenches each, and its planted fault runs the
       three-corner ``model_agree`` only.
   * - DR10
     - With gate-switched bits, code 63 loads the bias line 2.3 times as much as code 0.
     - minor
     - Bits are switched in their drains, so the gate line load does not depend on the code.
     - ``startup`` at codes 0 and 63.
   * - R2-1
     - ngspice drops TC1 = −2.47e-3/K of res_xhigh_po. A part whose simulated compensation is perfect
       runs 11.9 % fast at 70 °C and about 6 % slow at 0 °C in silicon, while ``drift`` reads near zero.
     - serious
     - Every testbench applies the card's TC1 and TC2 through the resistor wrapper ``kusnap_rtc``, which
       scales the resistor's length with the parameter ``rtemp`` that each deck sets to its own
       temperature. The bias path must then compensate the reference's total of about +5800 ppm/K.
       The DAC input diode's threshold offset now gives about −2800 ppm/K against the window's
       fall; drift is met at tt and still open at slow and fast.
     - rows ``resistor_tc_hot`` and ``resistor_tc_cold`` of ``signoff/kusnap.toml`` (bench ``rtc``
       reads the resistor at 0, 25 and 70 °C against the card's 1.0634 and 0.8943);
       ``tests/test_rtc.py``; ``drift``; ``trim`` prints ``tc_ppm``.
   * - R2-2
     - TRIM is driven from the radio's 1.8 V domain. When that domain sleeps or resets, TRIM falls to 0
       or floats, a typical part runs at 21.0 kHz and a 1 s sleep lasts 1.52 s.
     - serious
     - The accepted code is held in always-on latches on the 0.60 V rail, loaded with the production
       code. The engine overrides them only while it calibrates, and its outputs are isolated while its
       domain is off (``doc/recalibration.rst``).
     - ``cal_bench`` case ``domain_off`` (TRIM holds the production code while the domain is off, then a
       calibration succeeds); ``cal_reset``. The bank exists as RTL only (``latch_bank_transistors`` in
       ``signoff/pending``).
   * - R2-3
     - Recalibration applies codes 0 and 63 to the running timer, so the wake-up counter receives 927
       edges in 20 ms in place of 640 on a fast part and the next wake-up comes 9 ms early.
     - serious
     - The engine has a busy output, and the radio reloads the wake-up counter from its crystal time
       when busy falls (``doc/recalibration.rst``).
     - ``cal_bench``: no probe code reaches TRIM while busy is low, and the clock edges counted while busy
       is high match the model's periods at the codes applied, in every case.
   * - R3-1
     - At slow, code 0, mismatch samples 17, 20 and 41 ended their first full period at 314, 321 and
       407 µs after the 10 µs supply ramp, because the start-up injector, gated by a sense node at
       0.37 to 0.45 V, slewed about 2700 µm² of gate alone.
     - serious
     - The injector is gated by the full-rail hold and sinks a fixed current from vbp, so the mirror
       slews vbn and the DAC input line, and a copy of the DAC input diode latches the leg off once the
       DAC conducts. No start-up current flows while the reference runs.
     - row ``first_period_mismatch`` (``mc_start.t_first_us``, 50 samples at slow, at most 300 µs);
       ``first_period``; ``reference_start``.
   * - R3-2
     - With EN low for 1 ms and then raised, the first full period ended at 323 µs (slow, code 0) and
       at 603 µs for sample 41; ``ref_start`` held EN low for only 30 µs.
     - serious
     - The same start-up leg fires on EN, because EN low presets it.
     - row ``restart_period`` (``startup.t_restart_us``, EN low for 1 ms through 10 kΩ, codes 0 and 63,
       at most 300 µs at every corner).
   * - R3-3
     - At slow, in 22 of 50 samples CLK crossed VDD/2 during the 10 µs supply ramp, which the wake-up
       counter takes as an edge.
     - serious
     - The reference has a hold output, high from power-up and while EN is low until the reference
       conducts. Hold resets Ct and pulls CLK low through the buffer's last stage.
     - row ``early_edges`` (``mc_start.early_edges``, 50 samples at slow, zero); rows ``clock_held`` and
       ``clock_release`` (``clk_hold`` at every corner); mc_start counts periods only after the supply
       is within 90 %.
   * - R3-4
     - With vc held at the running trips, the charging current fell 6.8 % from VLH to VHL at tt and
       14.6 % at ff, 0.57 V, 70 °C, against the plan's 5 %.
     - moderate
     - The charge source and its bias twin are w=64 l=8. The cost is a slower first period at slow,
       because the larger gate on the DAC output line is slewed by the DAC current.
     - rows ``charge_droop`` and ``discharge_droop`` (``ramp_current``, codes 0 and 63, at most 5 % at
       every corner); the crossings (``doc/crossings.rst``).
   * - R3-5
     - A neighbour reading garbled by a factor of two still bracketed 32.0 kHz when the production
       procedure kept the interpolated code, so the garbled reading passed.
     - serious
     - The step between the two codes read near the target must lie within half to twice the step of
       the period equation, or the procedure fails. The recalibration engine applies the same rule.
     - ``tests/test_procedure.py`` (the neighbour doubled and halved, with the interpolated code or the
       neighbour kept, the neighbour above or below the target).
   * - R3-6
     - With EN low the timer drew 316 nA at ff, 0.63 V, 70 °C, 305 nA of it in the buffer's
       minimum-length lvt devices; running at code 63 it drew 502 nW there.
     - serious
     - The buffer's pull-ups sit under long headers gated by hold, and its nfets are longer. The cost is
       in ``doc/failures.md``.
     - row ``disabled_current`` (``power.i_disabled_na``, at most 20 nA at every corner); ``power``
       prints ``p_nw`` at every corner's own supply and temperature.
   * - R3-7
     - Under mismatch at 27 °C and 0.60 V, σ(f) was 9.4 % at code 0 and 6.5 % at code 63 (tt, 12
       samples), and at slow f(63) fell below 32.0 kHz in 4 of 24 samples.
     - serious
     - The bias mirrors moved to l=8 with four times the area, the DAC input diode doubled in width, and
       the base fell from 48 to 44 units to widen the trim range. σ(f) is now 4.3 to 5.1 % against the
       plan's 4 %, and is listed in ``signoff/pending`` with its figures.
     - rows ``bracket_code0_spread`` and ``bracket_code63_spread`` (``bracket``, 24 samples at slow and
       fast, 27 °C, 0.60 V), run by ``make spread`` outside CI with the result in
       ``spread/last_run.txt``; in CI the model carries the mismatch rows (``bracket_code0_mismatch``,
       ``bracket_code63_mismatch`` and ``model_trim_yield`` on ``model_mc``).
   * - R3-8
     - The hysteresis falls with temperature (about −2400 ppm/K at tt) while φ rises 3300 ppm/K,
       although the specification sizes it to scale with thermal voltage.
     - moderate
     - Not fixed here. The window's temperature coefficient is printed beside φ's, and the technique is
       listed in ``signoff/pending``. It is taken up with drift.
     - ``ekv`` prints ``tc_window_ppm`` and ``tc_phi_ppm`` at every corner; ``signoff/pending``.
   * - R4-1
     - The 1.8 V domain's reset fell while ``cal_write`` was high and ``domain_on`` still high: the latch
       was transparent as the asynchronous reset cleared ``cal_code``, and TRIM ended at code 0 (Icarus,
       old code 25, written 63). The earlier tests dropped ``domain_on`` and ``rst_n`` in the same time
       step, which only followed the simulator's event order.
     - serious
     - The write is timed in microseconds (R5-1), ``cal_code`` is held from before ``cal_write`` rises
       until after ``cal_override`` falls, and the integrating radio must drop ``domain_on`` 4 µs ahead of
       ``rst_n`` (``doc/recalibration.rst``).
     - rows ``cal_reset_write`` and ``cal_reset_write_cases`` (``rtl/tb_cal_reset.sv``, 37 writes cut
       by domain-off and then reset 4 µs later, every 0.5 µs from 4 µs before ``cal_write`` rises to
       14 µs after, each ending with TRIM at the old or the new code); ``cal_reset_broken_rule`` shows
       that a reset one cycle after domain-off is seen to end at another code.
   * - R4-2
     - The out-of-range clamp accepted any f(0) above the target, so every count doubled (a
       double-counting level shifter) ended done, out_of_range and code 0, where the production
       procedure failed the same readings.
     - serious
     - The engine counts the code already on TRIM first and fails unless that count lies within ±12 % of
       the target (R5-4). The clamp with its flag stays for normal parts out of range (DR6).
     - ``cal_bench`` cases with doubled and halved counts on slow and fast parts, each failing before
       any probe code is applied (rows ``cal_bench`` and ``cal_bench_cases``).
   * - R4-3
     - A part with f(63)/f(0) inside 2.0 to 2.5 whose base reads 40 or 48 to 52 units, or whose delay
       share differs from the equation's, interpolated two codes from the target, the two codes read did
       not bracket 32.0 kHz and the part failed (13 of 93 in a synthetic sweep).
     - moderate
     - The procedure and the engine walk toward the target one code at a time, at most three codes,
       until two adjacent codes bracket it. Every reading is still checked for a garbled value, and each
       walk reading must move toward the target.
     - ``tests/test_procedure.py`` (971 synthetic parts over base 40 to 52 units, delay share 0 to 30 %,
       f(0) 14 to 32 kHz, misses listed; none in the committed sweep); row ``model_trim_yield``
       (``model_mc.trim_miss``, 50 samples at tt, slow and fast); ``cal_bench`` compares the engine with
       the procedure on the same sweeps.
   * - R4-4
     - Power at fast (ff, 0.63 V, 70 °C, code 63) was 454 nW, with the trigger at 386 nA, the buffer's
       off-state leakage at 164 nA and the reference at 119 nA, and no row listed it.
     - serious
     - The buffer's second pfet, off for half of every period, is w=0.42 l=0.5 in place of w=0.84
       l=0.35 (108 to 7 nA at fast). The trigger's current is not cut: a supply limited from the
       reference meets 300 nW but costs the drift row 1.2 to 4.1 points at fast, more than its margin
       (``doc/attempts/drift.md``, attempt 10), so ``power_fast`` stays in ``signoff/pending``.
     - ``power`` prints the supply current of each block at every corner (rows ``power_reference``,
       ``power_dac``, ``power_ramp``, ``power_trigger``, ``power_buffer``); row ``power_fast`` (at
       most 300 nW at fast), listed in ``signoff/pending``.
   * - R4-5
     - Mismatch sample 36 steps down from code 31 to 32, because each DAC group runs through one switch
       of w=1 l=0.5 whose compression eats the carry's one-unit margin.
     - serious
     - The cause was the drain voltage: b5's drains sat 95 mV below b0's behind one switch. Each group's
       switch is now w=0.5 l=2 per unit (b5 w=16), which evens the drains and leaks about 1 % of a
       group's current while off at fast, where w=1 l=0.5 per unit leaked 6 %
       (``doc/attempts/monotonic_mismatch.md``).
     - ``monotonic_mismatch`` (``model_mc``, 50 samples); the carry step over the samples (row
       ``carry_step_mismatch``); ``dac_carry_step``.
   * - R4-6
     - The drawn blocks cannot be integrated: pins inside the cells, no LEF or boundary, no guard rings
       or fill-blocking marker, no end dummies on the DAC input diode, and ramp, Ct, buffer and reference
       not drawn.
     - serious
     - Not fixed yet. Listed in ``signoff/pending``.
     - ``signoff/pending``.
   * - R4-7
     - EN low for 1 µs at tt, code 63, cut CLK high to 3.8 µs and gave short periods after it, and a
       brown-out to 0 V for 100 µs gave a first period 34 % short.
     - moderate
     - Not fixed yet. Listed in ``signoff/pending``.
     - ``signoff/pending``.
   * - R4-8
     - The minimum EN-low time is undefined, and short EN pulses stretch a period by 26 to 44 % or assert
       hold late.
     - moderate
     - Not fixed yet. Listed in ``signoff/pending``.
     - ``signoff/pending``.
   * - R4-9
     - The model kept clk running for up to a period after ``en`` fell (a rising edge 15.8 µs after),
       its first edge came 26 µs after ``en`` against 62 to 134 µs for the transistors at slow, and no
       parameter set was committed.
     - moderate
     - ``en`` low stops clk at once. The first edge's delay is a parameter taken from the start-up
       bench, and one generated parameter file per corner is committed in ``model/params/`` with its
       generator. The README describes the model's use.
     - ``tests/test_model.py`` (cases for ``en`` and the first edge).
   * - R4-10
     - Datasheet figures had no run behind them (clk levels, duty cycle, VLH and VHL, the flow's
       slacks), the frequency step's "typ 1.5 %" matched no run and had no maximum, and some columns mixed
       corners and operating points.
     - moderate
     - The datasheet's tables are written by a script from one run's ``spec/values.csv``. The script
       fails when a figure that it prints has no row. Min and max are taken over the corners at the
       stated conditions.
     - ``tests/test_datasheet.py``.
   * - R4-11
     - The jitter estimate left out the charge and sink devices' own noise, which integrates on Ct over
       each half period (about 164 µV per half period at tt, code 0, by hand).
     - moderate
     - The ramp devices' noise, integrated on Ct over each half period, is added to the estimate, which
       prints each part.
     - ``jitter`` (rows ``period_jitter`` and ``period_jitter_relative``); ``tests/test_jitter.py``.
   * - R4-12
     - The engine took 11 566 cells and 77 944 µm² for 13-bit counts, 4.7 times the drawn analog core.
     - moderate
     - One shared adder with shift-and-add multiplication and division by repeated subtraction, run
       over many crystal cycles of the 62.5 ms window: 3776 cells and 29 835 µm² (``flow/cal_flow.py``).
     - row ``cal_cells`` (``cal_flow.cell_count``, at most 5000); ``cal_routed`` and ``cal_slack``.
   * - R5-1
     - A write timed in crystal cycles (31.25 ns) cannot flip 0.60 V latches behind a level shifter at ss,
       0 °C, 0.57 V, and ``rst_n`` one cycle after ``domain_on`` still clears ``cal_code`` into a latch
       that the slow gate keeps open.
     - serious
     - ``cal_write`` is held 4 µs, ``cal_override`` falls 4 µs after it, ``domain_on`` leads ``rst_n``
       by 4 µs, and ``cal_code`` never changes while ``cal_write`` is high (``doc/recalibration.rst``).
       The transistor-level bank that must prove this at slow is not built yet.
     - ``cal_reset_write`` and ``cal_bench`` on the RTL, whose latch bank model delays a write by an
       assumed 1 µs; the transistor-level bank at slow is ``latch_bank_transistors`` in
       ``signoff/pending``.
   * - R5-2
     - Regular-Vt buffer pfets would slow CLK edges at slow to microseconds.
     - serious
     - The buffer keeps its lvt devices, and its second pfet is lengthened. Each CLK edge at slow has a
       budget (rise 200 ns, fall 50 ns).
     - rows ``clock_rise_slow`` and ``clock_fall_slow`` (``power``); the block current rows.
   * - R5-3
     - The extracted reference holds the plain res_xhigh_po, whose temperature coefficient ngspice drops,
       so drift on the extracted macro reads wrong at 0 and 70 °C while the resistor rows pass on the
       wrapper.
     - serious
     - Not fixed yet. Listed in ``signoff/pending``.
     - ``signoff/pending``.
   * - R5-4
     - A doubled count on a slow part (16.2 kHz at 0 °C, 0.57 V) read just above the target and was
       clamped, below 16 kHz every check scaled with the doubling, and a halved count on a fast part
       converged on a code near 64 kHz.
     - serious
     - The first count, of the code already on TRIM, must lie within ±12 % of the target (±1.5 % trim,
       ±10 % drift), and the sleep-clock synchroniser is debounced. A uniform scale of every reading by
       1.3 cannot be told from a real part by any check (``doc/recalibration.rst``).
     - ``cal_bench`` cases with doubled and halved counts at slow and fast parts and a chattering sleep
       clock.
   * - R5-5
     - Drift over mismatch samples and the mode cases would take CI far past 30 minutes.
     - serious
     - Sweeps that no locked row needs run as ``make`` targets with recorded results (``make
       crossings``, ``make spread``, ``make drift-spread`` for ten drift samples at slow and fast). CI
       runs three samples at the binding point, 70 °C and 0.57 V, at slow and fast. ``.ci/run`` prints
       its wall and CPU time.
     - row ``drift_binding_mismatch`` (``drift_mc``); ``spread/drift_last_run.txt``; ``.ci/run``
       output.
   * - R5-6
     - At fast the reference, bias diodes and ramp draw 171 nA (108 nW), so 300 nW needs the trigger 21 %
       lower.
     - minor
     - Confirmed by the block rows: at fast the reference, DAC with its bias diodes and ramp draw 170 nA.
       The trigger draws 395 nA there, and the limited supply that would cut it is not taken (R4-4).
     - the block current rows of ``power``; ``power_fast`` in ``signoff/pending``.
   * - R5-7
     - The kept-code rule of 0.75 of the fitted local step rejected exactly the parts whose real step
       differs from the fit, which the walk is meant to rescue.
     - minor
     - The kept code is accepted on its measured error within ±1.5 %, with the step check kept.
     - ``tests/test_procedure.py``; row ``model_trim_yield``.
   * - R5-8
     - An EN fall 1 µs into a high phase makes a 1 µs high time, against the restart rule's 40 %.
     - minor
     - Not fixed yet. Listed in ``signoff/pending`` with R4-7 and R4-8.
     - ``signoff/pending``.
   * - R5-9
     - Switches sized with their current put about 133 fF on trim5, and the 1.8 V output's level shifter
       loads CLK.
     - minor
     - Not fixed yet. Listed in ``signoff/pending`` with R4-6.
     - ``signoff/pending``.
   * - R6-1
     - A part whose interpolated code lands one code short, with that reading halved, walks on and
       brackets the target with a healthy step, so the garbled reading is never judged; the engine
       walks the same way.
     - moderate
     - Not fixed yet. Listed in ``signoff/pending`` as ``review_trim_readings``.
     - ``signoff/pending``.
   * - R6-2
     - A brown-out of the 1.8 V domain during the latch write drops ``rst_n`` before or with
       ``domain_on``, and the RTL bank ends at code 0.
     - serious
     - Not fixed yet. Listed in ``signoff/pending`` as ``latch_bank_transistors``.
     - ``signoff/pending``.
   * - R6-3
     - The engine refuses a first count outside ±12 % of the target, which the landed drift exceeds,
       and a code written by the out-of-range clamp was never trimmed.
     - moderate
     - Not fixed yet. Listed in ``signoff/pending`` as ``review_trim_readings``.
     - ``signoff/pending``.
   * - R6-4
     - en has no hysteresis: on a 5 ms en ramp at fast, hold toggles about 20 times.
     - moderate
     - Not fixed yet. Listed in ``signoff/pending`` as ``review_modes``.
     - ``signoff/pending``.
   * - R6-5
     - The README's first period after start-up (12 to 18 % short) comes from a hand deck that is not
       kept.
     - minor
     - The figure was withdrawn: the README says only that the first full period after start-up at
       code 63 is shorter than the settled period, as the datasheet does. No row binds that length.
     - None: no row judges the length of the first full period, so the documents give it without a
       figure.
   * - R6-6
     - The model reads a garbled parameter as zero and runs, and a negative half period runs as a short
       one.
     - moderate
     - Not fixed yet. Listed in ``signoff/pending`` as ``review_model``.
     - ``signoff/pending``.
   * - R6-7
     - The model's first full period after en is the settled one, while the transistors' is 23 to 25 %
       short at code 63.
     - moderate
     - Not fixed yet. Listed in ``signoff/pending`` as ``review_model``.
     - ``signoff/pending``.
   * - R6-8
     - The procedure fails counts at the exact ratio and step limits that the engine keeps, because its
       floating point reads just past them.
     - minor
     - Not fixed yet. Listed in ``signoff/pending`` as ``review_trim_readings``.
     - ``signoff/pending``.
   * - R6-9
     - The row model_first_edge_error compares the model's first edge with the edge that its wake-up
       time was fitted to, so it cannot fail.
     - serious
     - Not fixed yet. Listed in ``signoff/pending`` as ``review_model``.
     - ``signoff/pending``.
   * - R6-10
     - The block decks of one model_mc sample start from one seed, so the k-th device of one deck takes
       the deviate of the k-th device of another.
     - moderate
     - Not fixed yet. Listed in ``signoff/pending`` as ``review_model``.
     - ``signoff/pending``.
   * - R6-11
     - mismatch_hysteresis reads vc where x crosses VDD/2 in the running oscillator, which adds the
       trip delay times the ramp slope to the static window.
     - minor
     - Not fixed yet. Listed in ``signoff/pending`` as ``review_model``.
     - ``signoff/pending``.
   * - R7-1
     - A capture at the start of the write still needs steady data for the bank's whole write time: a
       brown-out 0.5 µs into a write from code 31 to 32 ends at code 0.
     - serious
     - Not fixed yet. Listed in ``signoff/pending`` as ``latch_bank_transistors``.
     - ``signoff/pending``.
   * - R7-2
     - A ±25 % first-count window refuses a part recalibrated at one drift extreme when it is read at
       the other.
     - serious
     - Not fixed yet. Listed in ``signoff/pending`` as ``review_trim_readings``.
     - ``signoff/pending``.
   * - R7-3
     - A partial double count passes every check but the first-count window; one edge in eight counted
       twice keeps a code 11.6 % slow.
     - serious
     - Not fixed yet. Listed in ``signoff/pending`` as ``review_trim_readings``.
     - ``signoff/pending``.
   * - R7-4
     - Judging every walk pair against half to twice the equation's step refuses parts with a weak but
       positive carry step.
     - serious
     - Not fixed yet. Listed in ``signoff/pending`` as ``review_trim_readings``.
     - ``signoff/pending``.
   * - R7-5
     - A stated en edge rate cannot pass the slow-en row, and en drives xoffp, xine and xstr directly
       beside the enb inverter.
     - moderate
     - Not fixed yet. Listed in ``signoff/pending`` as ``review_modes``.
     - ``signoff/pending``.
