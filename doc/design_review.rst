Design review
=============

The plan was reviewed before design work began, and again later by reading the plan and the
specification. Each finding below is kept with its failing case, its severity, the fix or the reason
for none, and the testbench, test or run that covers it. Findings DR1 to DR10 come from the first
review and R2-1 to R2-3 from the second. A part that is not built yet is covered by a row of
``signoff/pending``, which CI prints.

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
       go.
     - ``startup`` at codes 0 and 63; ``ref_start`` with the whole DAC load, after a 10 µs ramp, after
       EN and after a 10 ms ramp (row ``reference_start_slow_ramp`` of ``signoff/kusnap.toml``).
   * - DR5
     - A halved f(0) reading passes the slope and range checks and the procedure keeps a code 12 % off.
     - serious
     - A result is kept only when the measured neighbours bracket 32.0 kHz and the kept code lies
       within half a local step; f(63)/f(0) outside 2.0 to 2.5 fails.
     - ``tests/test_procedure.py`` (halved and doubled readings at each end and in the middle,
       garbled readings); ``trim``.
   * - DR6
     - A fast part recalibrated hot sees 32.0 kHz outside its range, so the engine fails in a normal
       condition.
     - serious
     - The engine clamps to the end code, raises a flag, restores the last good code on any failure and
       never leaves a probe code on the pins.
     - ``cal_bench`` (the engine is not built yet, listed in ``signoff/pending``).
   * - DR7
     - Each threshold is overshot by I·td/Ct, so each delay counts twice; the plan's period was 1 %
       short at slow.
     - minor
     - The period equation counts each delay twice.
     - ``model_agreement`` (the model is not built yet, listed in ``signoff/pending``).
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
     - ``tests/test_procedure.py`` (four readings); the wall time that ``.ci/run`` prints.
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
     - not built yet: ``recal_code_retention`` in ``signoff/pending``.
   * - R2-3
     - Recalibration applies codes 0 and 63 to the running timer, so the wake-up counter receives 927
       edges in 20 ms in place of 640 on a fast part and the next wake-up comes 9 ms early.
     - serious
     - The engine has a busy output, and the radio reloads the wake-up counter from its crystal time
       when busy falls (``doc/recalibration.rst``).
     - not built yet: ``recal_busy`` in ``signoff/pending``.
