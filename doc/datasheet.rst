Kusnap 32.0 kHz sleep timer
===========================

Kusnap is a 32.0 kHz sleep-timer hard macro for SKY130 on a 0.60 V always-on rail. A subthreshold beta
multiplier sets a PTAT current, a 6-bit DAC scales it, and the scaled current charges and discharges a
MIM timing capacitor between the two thresholds of a six-transistor Schmitt trigger in weak inversion.
A three-stage buffer drives CLK rail to rail and closes the trigger's hysteresis loop. The part is
trimmed once at production test at 27 °C and 0.60 V, and the radio recalibrates it against its crystal
with the recalibration engine, whose accepted code is held in always-on latches.

Every measured figure on this page was written by ``doc/datasheet.py`` from one whole run of
``signoff run signoff/kusnap.toml`` on this tree.

:Run folder: ``build/signoff/kusnap``
:Verdict: SIGNOFF OPEN
:Inputs: 22 files, each unchanged since the run (digest ``72328d3b844f``)

The Source column names the bench and says whether the figure comes from the model, the schematic or
the extracted core. "Extracted core" means that the DAC, the reference mirror and the trigger are Magic's
capacitance-only extraction of the drawn layout, while the resistor, the start-up leg, the ramp with Ct
and the buffer are schematic with junction areas and estimated wire loads. "Extracted trigger" is the
trigger's extraction with the schematic buffer and its flop load.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - always-on rail and its ground
   * - ``en``
     - input
     - high runs the timer; low turns the reference off, holds Ct at vss and CLK low
   * - ``trim0`` to ``trim5``
     - input
     - trim code from the latch bank, ``trim5`` is the MSB; frequency rises with the code
   * - ``clk``
     - output
     - rail-to-rail clock in the 0.60 V domain, into the wake-up counter's flop

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply ``vdd`` (V)
     - 0.57
     - 0.60
     - 0.63
   * - Temperature (°C)
     - 0
     - 27
     - 70
   * - Load on ``clk``
     - 
     - one sky130_fd_sc_hd__dfxtp_1 clock pin and 20 fF
     - 
   * - Trim insertion
     - 
     - 27 °C and 0.60 V
     - 

The corners are tt (0.60 V, 27 °C), slow (ss transistors, high R and C, 0.57 V, 0 °C) and fast (ff
transistors, low R and C, 0.63 V, 70 °C). A row at 27 °C and 0.60 V is run at each corner's process
with that supply and temperature, and a row at the corner's own supply and temperature uses the
corner's. Min and Max are the least and greatest value over the corners that the row runs, at the
conditions stated, and Typ is the value at tt.

Absolute maximum ratings
------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Max
     - Basis
   * - ``vdd`` to ``vss``
     - 1.8 V
     - nfet_01v8_lvt, pfet_01v8_lvt and nfet_01v8 are 1.8 V devices
   * - ``en``, ``trim0`` to ``trim5`` to ``vss``
     - 1.8 V
     - the inputs drive gates of the same 1.8 V devices

The device classes are those of *XSCHEM Device symbols for the Google-Skywater SKY130 Process Design
Kit (PDK)*, section "Device list", in the kit's xschem library. That document gives no separate
absolute maximum, no voltage limit for cap_mim_m3_1 or res_xhigh_po and no storage temperature, so none
is given here, and no stress test was run.

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 24 8 8 8 7 17

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Frequency at code 0
     - 27 °C, 0.60 V
     - 18.15
     - 22.69
     - 27.87
     - kHz
     - ``bracket``, extracted core
   * - Frequency at code 63
     - 27 °C, 0.60 V
     - 39.78
     - 53.41
     - 67.16
     - kHz
     - ``bracket``, extracted core
   * - Frequency step from one code to the next
     - 27 °C, 0.60 V, codes 0 to 63
     - 0.80
     -
     - 2.24
     - %
     - ``model_agree``, model
   * - Error from 32.0 kHz after the production trim
     - 27 °C, 0.60 V
     - −0.38
     - +0.50
     - +0.84
     - %
     - ``trim``, extracted core
   * - Code kept by the production trim
     - 27 °C, 0.60 V
     - 7
     - 19
     - 39
     -
     - ``trim``, extracted core
   * - Error from 32.0 kHz of the trimmed part
     - corner's own supply and temperature
     - −8.20
     - +0.50
     - +5.12
     - %
     - ``clock``, extracted core
   * - Frequency deviation, code fixed at its trim
     - 0.57 to 0.63 V, 0 to 70 °C
     - −7.8
     -
     - +9.4
     - %
     - ``drift``, extracted core
   * - Supply power, code 63
     - 27 °C, 0.60 V
     - 68.4
     - 87.5
     - 158.1
     - nW
     - ``power``, extracted core
   * - Supply power, code 63
     - corner's own supply and temperature
     - 60.1
     - 87.5
     - 429.7
     - nW
     - ``power``, extracted core
   * - Supply current, ``en`` low
     - corner's own supply and temperature
     - 0.17
     - 0.40
     - 14.74
     - nA
     - ``power``, extracted core
   * - First full period after a 10 µs supply ramp
     - code 0
     - 92
     - 147
     - 196
     - µs
     - ``startup``, extracted core
   * - First full period after a 10 µs supply ramp
     - code 63
     - 35
     - 54
     - 86
     - µs
     - ``startup``, extracted core
   * - First full period after ``en`` rises from 1 ms low
     - code 0
     - 92
     - 121
     - 132
     - µs
     - ``startup``, extracted core
   * - First full period after ``en`` rises from 1 ms low
     - code 63
     - 32
     - 40
     - 63
     - µs
     - ``startup``, extracted core
   * - Reference settling within 5 %
     - after power-up
     - 18
     - 30
     - 60
     - µs
     - ``ref_start``, extracted core
   * - Reference settling within 5 %
     - after ``en`` rises
     - 18
     - 30
     - 48
     - µs
     - ``ref_start``, extracted core
   * - ``clk`` low level
     - trimmed, corner's own supply and temperature
     - −3.6
     - −1.3
     - −1.3
     - mV
     - ``clock``, extracted core
   * - ``clk`` high level
     - trimmed, corner's own supply and temperature
     - 573
     - 602
     - 631
     - mV
     - ``clock``, extracted core
   * - ``clk`` rise time, 10 to 90 %
     - code 63, corner's own supply and temperature
     - 14
     - 30
     - 197
     - ns
     - ``power``, extracted core
   * - ``clk`` fall time, 90 to 10 %
     - code 63, corner's own supply and temperature
     - 7
     - 13
     - 42
     - ns
     - ``power``, extracted core
   * - Duty cycle of ``clk``
     - trimmed, corner's own supply and temperature
     - 44.9
     - 45.8
     - 46.9
     - %
     - ``clock``, extracted core
   * - Trigger threshold VLH
     - static, corner's own supply and temperature
     - 220
     - 283
     - 342
     - mV
     - ``trips``, extracted trigger
   * - Trigger threshold VHL
     - static, corner's own supply and temperature
     - 424
     - 488
     - 530
     - mV
     - ``trips``, extracted trigger
   * - Hysteresis VHL − VLH
     - static, corner's own supply and temperature
     - 188
     - 206
     - 206
     - mV
     - ``trips``, extracted trigger
   * - Hysteresis temperature coefficient
     - 0 to 70 °C, 0.60 V
     - −2627
     - −1875
     - −1508
     - ppm/K
     - ``ekv``, extracted trigger
   * - Period jitter, rms (estimate, lower bound)
     - code 0, corner's own supply and temperature
     - 33.5
     - 36.8
     - 37.9
     - ns
     - ``jitter``, extracted core
   * - Period jitter, rms, relative (estimate, lower bound)
     - code 0, corner's own supply and temperature
     - 713
     - 800
     - 1021
     - ppm
     - ``jitter``, extracted core

Input levels
------------

The input levels are read on slow ramps of ``en`` and ``trim5`` through 10 kΩ (``bench/inputs.py``).
VIL of ``en`` is the highest level at which Ct is still held at vss, on a rising and a falling ramp.
VIH of ``en`` is the lowest level above which the code 0 charging current stays within half a step of
its value with ``en`` at ``vdd``. For ``trim5`` the two levels are where the charging current has moved
by half a step of the 32 that ``trim5`` switches, from either end. The levels of ``trim0`` to ``trim4``
are not measured.

.. list-table::
   :header-rows: 1
   :widths: 28 24 8 8 8 7 17

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - ``en`` input low level VIL
     - corner's own supply and temperature
     - 185
     - 310
     - 368
     - mV
     - ``inputs``, extracted core
   * - ``en`` input high level VIH
     - corner's own supply and temperature
     - 406
     - 429
     - 603
     - mV
     - ``inputs``, extracted core
   * - ``trim5`` input low level VIL
     - corner's own supply and temperature
     - 38
     - 118
     - 188
     - mV
     - ``inputs``, extracted core
   * - ``trim5`` input high level VIH
     - corner's own supply and temperature
     - 435
     - 517
     - 543
     - mV
     - ``inputs``, extracted core

Mismatch
--------

Mismatch rows run fixed-seed samples. The slow rows are at 0.57 V and 0 °C, the others at 27 °C and
0.60 V at each corner that the row names. σ(f)/f is the standard deviation of the samples' frequency
over their mean, at each corner, and Min and Max are taken over those corners. The whole timer's own
spread, over 24 transistor-level samples at slow and fast, is recorded outside CI by ``make spread``
(``spread/last_run.txt``).

.. list-table::
   :header-rows: 1
   :widths: 30 20 8 8 8 7 19

   * - Parameter
     - Corners and conditions
     - Samples
     - Min
     - Max
     - Unit
     - Source
   * - First full period after a 10 µs supply ramp
     - slow, slow, code 0
     - 50
     - 177
     - 224
     - µs
     - ``mc_start``, extracted core
   * - Hysteresis VHL − VLH
     - slow, slow
     - 50
     - 222
     - 270
     - mV
     - ``mc_start``, extracted core
   * - Lowest ``clk`` level, share of ``vdd``
     - slow, slow
     - 50
     - 0.0
     - 0.0
     - %
     - ``mc_start``, extracted core
   * - Highest ``clk`` level, share of ``vdd``
     - slow, slow
     - 50
     - 100.0
     - 100.0
     - %
     - ``mc_start``, extracted core
   * - σ(f)/f at code 0, model
     - tt, slow, fast, 27 °C, 0.60 V
     - 50
     - 4.6
     - 5.0
     - %
     - ``model_mc``, model
   * - σ(f)/f at code 63, model
     - tt, slow, fast, 27 °C, 0.60 V
     - 50
     - 4.4
     - 4.8
     - %
     - ``model_mc``, model
   * - Frequency at code 0
     - tt, slow, fast, 27 °C, 0.60 V
     - 50
     - 16.28
     - 30.80
     - kHz
     - ``model_mc``, model
   * - Frequency at code 63
     - tt, slow, fast, 27 °C, 0.60 V
     - 50
     - 36.16
     - 73.47
     - kHz
     - ``model_mc``, model
   * - f(63)/f(0)
     - tt, slow, fast, 27 °C, 0.60 V
     - 50
     - 2.17
     - 2.42
     -
     - ``model_mc``, model
   * - Smallest frequency step from one code to the next
     - tt, slow, fast, 27 °C, 0.60 V
     - 50
     - +0.30
     - +0.92
     - %
     - ``model_mc``, model

The model's figures come from ``model_mc``, whose block testbenches run on the extracted core at the
same corner and mismatch sample. The smallest step of every sample is its carry from code 31 to
code 32, and a negative one would be a step down.

Power by corner
---------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - tt
     - slow
     - fast
     - Source
   * - Supply power, code 63, 27 °C and 0.60 V
     - nW
     - 87.5
     - 68.4
     - 158.1
     - ``power``, extracted core
   * - Supply power, code 63, corner's own supply and temperature
     - nW
     - 87.5
     - 60.1
     - 429.7
     - ``power``, extracted core
   * - Supply current, ``en`` low, corner's own supply and temperature
     - nA
     - 0.40
     - 0.17
     - 14.74
     - ``power``, extracted core

Frequency and trim
------------------

Over the 50 mismatch samples of the model at each corner, f(0) is at most 30.80 kHz
and f(63) at least 36.16 kHz (``model_mc``). The period is

    T = Ct·ΔV·(1/Ich + 1/Idis) + td,f·(1 + Idis/Ich) + td,r·(1 + Ich/Idis),

with Ich and Idis proportional to 44 + code. The model follows the transistors within
−1.20 to +0.60 % at its own trimmed code, at each corner's own
supply and temperature (``model_agree``).

Main curves
-----------

.. figure:: plots/frequency_code.png

   Frequency against code at 27 °C and 0.60 V at each process corner (model, ``model_agree``).

.. figure:: plots/drift.png

   Frequency deviation against temperature at 0.57, 0.60 and 0.63 V, code fixed at its trim (``drift``,
   extracted core).

.. figure:: plots/startup.png

   vc and CLK after a 10 µs supply ramp at tt, code 0 (``startup``, extracted core).

.. figure:: plots/thresholds.png

   VHL and VLH predicted by the EKV expressions and simulated, 0.50 to 0.65 V (``ekv``, extracted
   trigger).

The pictures are written by ``python3 doc/plots/datasheet.py`` from a run's ``spec/values.csv``.

Thresholds
----------

The trigger's thresholds are sized with the EKV weak-inversion expressions of *Weak Inversion Model of
an Inverting CMOS Schmitt Trigger* (Nowbahari, Marchetti and Azadmehr, ICCCAS 2022, section II), with
slope factors and I0 read from the kit's devices (``ekv``). At tt the prediction lies
16 to 25 mV from the simulated VHL and
14 to 29 mV from VLH over 0.50 to 0.65 V, and at fast
50 to 65 mV and 22 to
38 mV, against 20 mV for the stretch rows ``ekv_vhl`` and ``ekv_vlh``. The
window VHL − VLH moves by −2627 to −1508 ppm/K over the corners while the
thermal voltage moves by +3259 ppm/K (``ekv``), because ln Λ of the sizing is negative.

Period jitter
-------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the period jitter is
an estimate. ``bench/jitter.py`` biases the trigger, with its buffer and flop load, 2 mV short of each
trip on the branch that leads to it, runs ``.noise`` from 1 kHz to 1 GHz on the trigger output, refers
the noise to the input through the gain at 1 kHz (159 µV at VHL and
111 µV at VLH at tt), and divides it by the ramp's slope I/Ct at code 0 at that trip.
The charge and discharge devices' own drain-current noise, from a ``.noise`` run of the ramp at its
operating point, is integrated on Ct over each half period (121 µV over the
charging half and 239 µV over the discharging half at tt) and divided by the same
slopes. The four parts are added in quadrature. The estimate leaves out the noise of the reference and
the DAC, which reaches the ramp current within the clock's own band, so the period jitter is higher
than these figures, and it is not checked against a transient with injected noise.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Size (µm)
     - Area (µm²)
     - Source
   * - ``kusnap_dac``
     - 122.3 × 100.2
     - 12251
     - ``kusnap_dac`` bounding box, drawn layout
   * - ``kusnap_refmirror``
     - 96.7 × 42.3
     - 4091
     - ``kusnap_refmirror`` bounding box, drawn layout
   * - ``kusnap_schmitt``
     - 16.0 × 26.6
     - 425
     - ``kusnap_schmitt`` bounding box, drawn layout

The areas are the bounding boxes of the drawn layouts. Ct (23.2 × 23.2 µm of cap_mim_m3_1, over other
devices), the resistor (res_xhigh_po, w=0.35, l=583), the start-up leg, the ramp and the buffer are not
drawn.

Production procedure
--------------------

At one insertion (27 °C, 0.60 V) the tester reads the frequency at codes 0 and 63, fits the period
equation through them and reads the code that it gives. It then walks one code at a time toward
32.0 kHz, at most three codes, until two adjacent codes bracket the target, and keeps the nearer of the
two. The part passes when the kept code reads within ±1.5 % of 32.0 kHz. It fails on a reversed slope, a
ratio f(63)/f(0) outside 2.0 to 2.5, a target outside the range, a garbled reading, a walk reading that
does not move toward the target, no bracket after three codes, or a step between the bracketing codes
outside half to twice the equation's step. The procedure is ``prodtest/procedure.py``, and ``make run`` trims the typical part
with it.

Recalibration
-------------

The recalibration engine (``rtl/kusnap_cal.sv``) runs the same procedure in the radio's 1.8 V domain,
counting CLK edges over 2 000 000 cycles of a 32 MHz crystal. Integration follows these rules:

- TRIM comes from the trim latch bank on the 0.60 V always-on rail, which is loaded with the production
  code at power-up and written only with a code that the engine accepted. The engine's override and
  write are isolated while the 1.8 V domain is off or in reset, so TRIM keeps the latched code.
- The engine first counts the code already on TRIM and fails, without applying a probe code, unless
  that count lies within ±12 % of the target (1760 to 2240 counts), which a doubled or halved count
  cannot meet.
- ``busy`` is high from ``start`` until the latched code is back on TRIM. The probe codes include 0 and
  63, so the wake-up counter, which CLK clocks throughout, must be reloaded from crystal time when
  ``busy`` falls.
- A write holds ``cal_code`` from before ``cal_write`` rises until ``cal_override`` falls. ``cal_write``
  is high for 4 µs and ``cal_override`` falls 4 µs after it. The radio must drop ``domain_on`` at least
  4 µs before ``rst_n`` or any fall of its 1.8 V supply. ``rst_n`` asserts at once and is released
  through a two-flop synchroniser on ``xtal_clk``.
- When 32.0 kHz lies outside the part's range, which a fast part meets at 70 °C and 0.57 V, the engine
  clamps to the end code and raises ``out_of_range``. On any other failure it restores the latched code
  and raises ``failed``.

The latch bank (``rtl/kusnap_trim_latch.sv``) is six level-sensitive latches, an isolation AND gate on
each control input and a multiplexer, in the 0.60 V always-on domain with level shifters on the
engine's outputs. It exists as RTL only, because the kit has no cell library characterised at 0.60 V
(listed in ``signoff/pending``).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``por_load``
     - in
     - loads ``prod_code`` into the latches while high, from the always-on power controller
   * - ``prod_code[5:0]``
     - in
     - code kept by the production trim
   * - ``domain_on``
     - in
     - high while the 1.8 V domain is on and out of reset; low isolates ``cal_override`` and ``cal_write``
   * - ``cal_override``
     - in
     - from the engine, puts ``cal_code`` on ``trim``
   * - ``cal_write``
     - in
     - from the engine, writes ``cal_code`` into the latches
   * - ``cal_code[5:0]``
     - in
     - from the engine, probe code or accepted code
   * - ``trim[5:0]``
     - out
     - to ``trim0`` to ``trim5`` of the macro

``cal_bench`` runs the engine and the bank around the model for a typical, a fast and a slow part at
27 °C and 70 °C, parts with a base of 40 and 52 units and with doubled delays, a part out of range hot,
doubled and halved counts on slow and fast parts, a stuck and a chattering sleep clock and the 1.8 V
domain switched off during a calibration, and compares each kept code with the production procedure on
the same sweep. ``cal_reset`` resets the engine in Icarus and cuts 37 writes by domain-off and then
reset, every 0.5 µs through the write. Their results are rows ``cal_bench``, ``cal_bench_cases``,
``cal_reset`` and ``cal_reset_write`` of the sign-off run.

The engine goes through the kit's stock OpenROAD flow on sky130hd (``flow/cal_flow.py``) at 32 MHz
with a 5 % derate. Each Liberty corner is timed alone on the routed netlist with its parasitics, from
the flow's ``sta_slow.log`` and ``sta_fast.log``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Unit
     - Source
   * - Standard cells
     - 3776
     -
     - ``cal_flow``, routed engine
   * - Standard-cell area
     - 29835
     - µm²
     - ``cal_flow``, routed engine
   * - Violations after routing
     - 0
     -
     - ``cal_flow``, routed engine
   * - Setup slack, ss, 1.60 V, 100 °C
     - 8.04
     - ns
     - ``cal_flow``, routed engine
   * - Hold slack, ss, 1.60 V, 100 °C
     - 0.44
     - ns
     - ``cal_flow``, routed engine
   * - Setup slack, ff, 1.95 V, −40 °C
     - 9.27
     - ns
     - ``cal_flow``, routed engine
   * - Hold slack, ff, 1.95 V, −40 °C
     - 0.10
     - ns
     - ``cal_flow``, routed engine

Silicon caveats
---------------

- ngspice drops the temperature coefficient of res_xhigh_po, so every testbench applies the kit's TC1
  and TC2 to the resistor's length through the ``kusnap_rtc`` wrapper (rows ``resistor_tc_hot`` and
  ``resistor_tc_cold``).
- Only the DAC, the reference mirror and the trigger are drawn. Wiring outside them is an estimate, and
  Ct, the resistor, the ramp and the buffer carry no extracted parasitics.
- Extraction is capacitance only. At nanoamperes the wire resistance does not move the bias points, but
  it is not simulated.
- With the code fixed, frequency moves by −7.8 to +9.4 % over supply and
  temperature on the nominal part, within the specification's ±10 % by less than one point at slow and
  fast. Mismatch samples at 70 °C and 0.57 V spread by about one point, so some parts leave ±10 % there
  (``drift_mc``, listed in ``signoff/pending``). The trigger's window falls with temperature by
  −2627 to −1508 ppm/K while the thermal voltage rises
  (``doc/attempts/drift.md``).
- The first full period after start-up at code 63 is shorter than the settled period, because the DAC
  input line overshoots at release.
- The DAC's carry from code 31 to 32 keeps about three sigma of the mismatch samples' spread, so a rare
  part can step down there; the production procedure then fails it or keeps the nearer code.
- At fast the trigger draws most of the supply current, because Ct always sits between its trips, so the
  power there is above the project's 300 nW (``power_fast``, listed in ``signoff/pending``).
- The trim latch bank, its isolation and the level shifters on the 0.60 V rail exist as RTL only.
- The period jitter is an estimate from ``.noise`` that leaves out the reference and DAC noise, so it
  is a lower bound.

Layout
------

.. figure:: plots/layout_kusnap_dac.png

   ``kusnap_dac``: 107 units on a common-centroid grid inside a ring of dummies, the input diode in two
   halves beside it, switches and bias devices below.

.. figure:: plots/layout_kusnap_refmirror.png

   ``kusnap_refmirror``: the interdigitated pfet row above the 3 × 3 common-centroid nfet pair.

.. figure:: plots/layout_kusnap_schmitt.png

   ``kusnap_schmitt``: M6 beside M2, M1 beside M5 in the well above.

The pictures are written by ``layout/core.py --plots doc/plots``.
