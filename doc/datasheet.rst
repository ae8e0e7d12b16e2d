Kusnap 32.0 kHz sleep timer
===========================

Kusnap is a 32.0 kHz sleep-timer hard macro for SKY130 on a 0.60 V always-on rail. A subthreshold beta
multiplier sets a PTAT current, a 6-bit DAC scales it, and the scaled current charges and discharges a
MIM timing capacitor between the two thresholds of a six-transistor Schmitt trigger in weak inversion.
A three-stage buffer drives CLK rail to rail and closes the trigger's hysteresis loop. The part is
trimmed once at production test at 27 °C and 0.60 V, and the radio recalibrates it against its crystal
with the recalibration engine, whose accepted code is held in always-on latches.

Every figure below names the run that made it and says whether it comes from the model, the schematic
or the extracted core. "Extracted core" means that the DAC, the reference mirror and the trigger are
Magic's capacitance-only extraction of the drawn layout, while the resistor, the start-up leg, the ramp
with Ct and the buffer are schematic with junction areas and estimated wire loads. Unless a row says
otherwise, the runs are those of ``signoff run signoff/kusnap.toml`` (the sign-off run).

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
transistors, low R and C, 0.63 V, 70 °C). Minimum and maximum below are the least and greatest over the
three corners, at the conditions stated.

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 22 9 9 9 7 24

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Frequency at code 0
     - 27 °C, 0.60 V, each process
     - 17.96
     - 22.48
     - 27.64
     - kHz
     - ``bracket``, extracted core
   * - Frequency at code 63
     - 27 °C, 0.60 V, each process
     - 39.66
     - 53.36
     - 67.06
     - kHz
     - ``bracket``, extracted core
   * - Frequency step from one code to the next
     - 27 °C, 0.60 V, each process
     - 0.70
     - 1.5
     - 
     - %
     - ``model_agree``, model
   * - Error after the production trim
     - 27 °C, 0.60 V, each process
     - +0.05
     - +0.05
     - +0.28
     - %
     - ``trim``, extracted core (codes 19, 40, 7)
   * - Frequency deviation, code fixed
     - 0.57 to 0.63 V, 0 to 70 °C
     - −8.6
     - −2.8 to +7.7
     - +15.3
     - %
     - ``drift``, extracted core; misses ±10 % at slow and fast
   * - Supply power, code 63
     - corner's own supply and temperature
     - 59.8
     - 87.1
     - 452.5
     - nW
     - ``power``, extracted core
   * - Supply current, ``en`` low
     - corner's own supply and temperature
     - 0.12
     - 0.32
     - 14.7
     - nA
     - ``power``, extracted core
   * - First full period after a 10 µs supply ramp
     - code 0 (code 63)
     - 96 (36)
     - 152 (54)
     - 200 (85)
     - µs
     - ``startup``, extracted core
   * - First full period after a 10 µs supply ramp, 50 mismatch samples
     - slow, code 0
     - 184
     - 
     - 219
     - µs
     - ``mc_start``, extracted core
   * - First full period after ``en`` rises from 1 ms low
     - code 0 (code 63)
     - 94 (32)
     - 125 (40)
     - 134 (62)
     - µs
     - ``startup``, extracted core
   * - Reference settling within 5 %
     - after power-up
     - 18
     - 30
     - 60
     - µs
     - ``ref_start``, extracted core
   * - ``clk`` low and high levels
     - trimmed, corner's own supply and temperature
     - −4.0 and 573
     - −1.3 and 603
     - −2.9 and 631
     - mV
     - ``clock``, extracted core
   * - ``clk`` rise time, 10 to 90 %
     - code 63
     - 14
     - 28
     - 182
     - ns
     - ``power``, extracted core
   * - ``clk`` fall time, 10 to 90 %
     - code 63
     - 4
     - 13
     - 45
     - ns
     - ``power``, extracted core
   * - Trigger thresholds VLH and VHL
     - 0.60 V, 27 °C (static)
     - 
     - 288 and 491
     - 
     - mV
     - ``trips`` in ``signoff/kusnap_core.toml``, extracted trigger
   * - Hysteresis VHL − VLH
     - each corner's own supply and temperature (static)
     - 184
     - 203
     - 
     - mV
     - ``trips`` in ``signoff/kusnap_core.toml``, extracted trigger
   * - Hysteresis, 50 mismatch samples
     - slow, 0.57 V, 0 °C
     - 211
     - 
     - 265
     - mV
     - ``mc_start``, extracted core
   * - Hysteresis temperature coefficient
     - 0 to 70 °C, 0.60 V
     - −3211
     - −2381
     - −1975
     - ppm/K
     - ``ekv``, extracted trigger; φ rises +3259 ppm/K
   * - σ(f) over mismatch
     - 27 °C, 0.60 V, codes 0 and 63
     - 3.7
     - 
     - 5.0
     - %
     - ``bracket``, 24 samples at slow and fast, extracted core
   * - f(63)/f(0) over 50 mismatch samples
     - 27 °C, 0.60 V
     - 2.18
     - 2.36
     - 2.46
     - 
     - ``model_mc``, model
   * - Period jitter, rms (estimate)
     - code 0, corner's own supply and temperature
     - 19.6 (412)
     - 22.2 (477)
     - 25.9 (692)
     - ns (ppm)
     - ``jitter``, extracted trigger; see below
   * - Duty cycle of ``clk``
     - trimmed, corner's own supply and temperature
     - 44.6
     - 45.8
     - 46.9
     - %
     - ``clock``, extracted core

The model figures come from ``model_mc`` and ``model_agree``, whose block testbenches run on the
extracted core at the same corner and mismatch sample. One of the 50 mismatch samples steps down by
0.23 to 0.37 % from code 31 to code 32 at every corner (listed in ``signoff/pending``); every other
sample rises at every code.

Frequency and trim
------------------

Codes 0 and 63 bracket 32.0 kHz at every process corner and in all 50 mismatch samples of the model at
each corner (f(0) at most 30.47 kHz, f(63) at least 36.28 kHz, ``model_mc``). The period is

    T = Ct·ΔV·(1/Ich + 1/Idis) + td,f·(1 + Idis/Ich) + td,r·(1 + Ich/Idis),

with Ich and Idis proportional to 44 + code. The model follows the transistors within −1.27 to +0.65 %
at its own trimmed code, at each corner's own supply and temperature (``model_agree``).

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
slope factors and I0 read from the kit's devices (``ekv``). At tt the prediction lies within 13 to 21 mV
of the simulated VHL and 29 to 35 mV of VLH from 0.50 to 0.65 V; at fast it is 38 to 54 mV and 51 to
73 mV off (stretch rows ``ekv_vhl`` and ``ekv_vlh``, missed). The window falls with temperature, against
the thermal voltage, because ln Λ of the sizing is negative.

Period jitter
-------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the period jitter is
an estimate. ``bench/jitter.py`` biases the trigger, with its buffer and flop load, 2 mV short of each
trip on the branch that leads to it, runs ``.noise`` from 1 kHz to 1 GHz on the trigger output, refers
the noise to the input through the gain at 1 kHz (153 µV at VHL and 117 µV at VLH at tt), and divides it
by the ramp's slope I/Ct at code 0 at that trip. The two trips are added in quadrature. The estimate
leaves out the noise of the reference and the DAC, which is slow against the period, and it is not
checked against a transient with injected noise.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Size (µm)
     - Area (µm²)
   * - ``kusnap_dac``
     - 122.3 × 100.2
     - 12 251
   * - ``kusnap_refmirror``
     - 96.7 × 42.3
     - 4 091
   * - ``kusnap_schmitt``
     - 15.6 × 26.6
     - 416

The areas are the bounding boxes that ``signoff run signoff/kusnap_core.toml`` reports for the drawn
layouts. Ct (23.2 × 23.2 µm of cap_mim_m3_1, over other devices), the resistor (res_xhigh_po, w=0.35,
l=583), the start-up leg, the ramp and the buffer are not drawn.

Production procedure
--------------------

At one insertion (27 °C, 0.60 V) the tester reads the frequency at codes 0 and 63, fits the period
equation through them and reads the code that it gives and the neighbour across 32.0 kHz. It keeps the
nearer of the two. The part fails on a reversed slope, a ratio f(63)/f(0) outside 2.0 to 2.5, a target
outside the range, a garbled reading, neighbours that do not bracket 32.0 kHz, a step between them
outside half to twice the equation's step, or a kept code more than 0.75 of the equation's local step
from the target. The procedure is ``prodtest/procedure.py``, and ``make run`` trims the typical part
with it.

Recalibration
-------------

The recalibration engine (``rtl/kusnap_cal.sv``) runs the same procedure in the radio's 1.8 V domain,
counting CLK edges over 2 000 000 cycles of a 32 MHz crystal. Integration follows these rules:

- TRIM comes from the trim latch bank on the 0.60 V always-on rail, which is loaded with the production
  code at power-up and written only with a code that the engine accepted. The engine's override and
  write are isolated while the 1.8 V domain is off or in reset, so TRIM keeps the latched code.
- ``busy`` is high from the first probe code until the latched code is back on TRIM. The probe codes
  include 0 and 63, so the wake-up counter, which CLK clocks throughout, must be reloaded from crystal
  time when ``busy`` falls.
- When 32.0 kHz lies outside the part's range, which a fast part meets at 70 °C and 0.57 V, the engine
  clamps to the end code and raises ``out_of_range``. On any other failure it restores the latched code
  and raises ``failed``.

The latch bank is six level-sensitive latches, an isolation AND gate on each control input and a
multiplexer, in the 0.60 V always-on domain with level shifters on the engine's outputs. It exists as
RTL only, because the kit has no cell library characterised at 0.60 V (listed in ``signoff/pending``).
``cal_bench`` (0 failed checks) runs the engine and the bank around the model for a typical, a fast and
a slow part at 27 °C and 70 °C, a part out of range hot, a garbled count and the 1.8 V domain switched
off during a calibration; ``cal_reset`` (0 unknown outputs) resets them in Icarus.

The engine goes through the kit's stock OpenROAD flow on sky130hd (``flow/cal_flow.py``) at 32 MHz
with a 5 % derate. It routes with no violation in 11 566 cells (77 944 µm² of cells), and each Liberty
corner timed alone gives 7.63 ns of setup and 0.64 ns of hold slack at ss, 1.60 V, 100 °C and 9.11 ns
and 0.13 ns at ff, 1.95 V, −40 °C (``signoff sim signoff/kusnap.toml cal_flow``, the flow's
``sta_slow.log`` and ``sta_fast.log``). The datapath is 71 bits wide, which sets the area, not the timing.

Silicon caveats
---------------

- ngspice drops the temperature coefficient of res_xhigh_po, so every testbench applies the kit's TC1
  and TC2 to the resistor's length through the ``kusnap_rtc`` wrapper (rows ``resistor_tc_hot`` and
  ``resistor_tc_cold``).
- Only the DAC, the reference mirror and the trigger are drawn. Wiring outside them is an estimate, and
  Ct, the resistor, the ramp and the buffer carry no extracted parasitics.
- Extraction is capacitance only. At nanoamperes the wire resistance does not move the bias points, but
  it is not simulated.
- The drift row misses ±10 % at slow and fast, because the trigger's window falls with temperature by
  −2000 to −3200 ppm/K while the thermal voltage rises (``doc/attempts/drift.md``).
- The first full period after start-up at code 63 is 12 to 18 % short, because the DAC input line
  overshoots at release.
- One of 50 mismatch samples of the model steps down from code 31 to code 32, so a part can be
  non-monotonic at that carry; the production procedure then fails it or keeps the nearer code.
- The trim latch bank, its isolation and the level shifters on the 0.60 V rail exist as RTL only.
- The period jitter is an estimate from ``.noise``.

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
