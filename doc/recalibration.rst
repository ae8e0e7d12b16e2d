Recalibration engine
====================

The recalibration engine (``rtl/kusnap_cal.sv``) and its trim latch bank (``rtl/kusnap_trim_latch.sv``)
follow the rules on this page, which also bind the radio that integrates them.

Operation
---------

The engine runs the production procedure (``prodtest/procedure.py``) in the radio's 1.8 V sky130hd
domain. It counts rising sleep-clock edges over a fixed number of crystal cycles, which is linear in
frequency. With a 32 MHz crystal the default window of 2 000 000 cycles (62.5 ms) holds exactly 2000
periods of 32.0 kHz, so ``TARGET_COUNT`` is 2000 and one count is 0.05 %. A window and crystal whose
target is not an integer must be changed to one that is.

A calibration reads the following counts, each after 4096 cycles (128 µs) of settling:

#. The code already on TRIM. Its count must lie within ±12 % of the target (1760 to 2240), because that
   code was trimmed within ±1.5 % and drifts by at most ±10 %. Otherwise the engine fails without
   applying a probe code.
#. Codes 0 and 63. f(63) must lie above f(0), and f(63)/f(0) within 2.0 to 2.5. When 32.0 kHz lies
   outside f(0) to f(63), the engine clamps to the nearer end code and raises ``out_of_range``. A normal
   fast part recalibrated at 70 °C and 0.57 V can read f(0) above the target, so this is not a failure.
#. The code interpolated on the period equation T = a/(44 + code) + b through the two end readings.
   A reading of exactly the target is kept at once.
#. At most three neighbours, walking one code at a time toward the target until two adjacent codes
   bracket it. Every reading of the walk must move toward the target, and the engine fails when three
   neighbours do not reach a bracket. The end codes bracket the target, so the walk never leaves the
   range, and codes 0 and 63 reuse their first readings.

The step between the two bracketing codes must lie within half to twice the step that the period
equation predicts there. Of the two codes the nearer is kept, the one read first on a tie, and it is
accepted only when its own count lies within 1.5 % of the target (±30 counts). A calibration therefore
takes three windows when it clamps and four to seven otherwise, 0.19 to 0.44 s.

Arithmetic
----------

Every product and comparison of the interpolation and the step check is exact integer arithmetic on the
counts. With P = n63 (N − n0), span = n63 − n0 and N the target, the interpolated code is the number of
times that 2·den can be subtracted from 5607·P − 107·N·span before the remainder turns negative (at most
63), where den = 107·N·span − 63·P. This equals round(num/den) − 44 with num = 4708·N·span. The step check
compares m·D(x)·D(x+1) with KN = 296604·n0·n63·span, where m is the measured step, x the lower code of the
bracket and D(x) = 2772·n63 + x·(63·n0 − 44·span).

The datapath holds a 64-bit accumulator, a 64-bit multiplicand, a 64-bit and a 24-bit holding register and
a 24-bit multiplier, and has a single adder. Two programs of 8 and 19 steps drive it. A product is
shift-and-add, one multiplier bit a cycle, and the quotient takes one subtraction a cycle, so the
arithmetic of a calibration takes fewer than 1000 cycles against the 2 000 000 of one window. ``tests/test_cal_arithmetic.py`` mirrors
the same integer steps in Python and compares them with the production procedure on 4000 synthetic parts.

Sleep-clock input
-----------------

``sleep_clk`` is CLK through a level shifter until the macro has a 1.8 V output. It passes a two-flop
synchroniser and a debounce that takes a new level only after 16 equal samples (0.5 µs). A slow CLK
edge (170 ns and more at slow) sampled at 32 MHz can toggle the synchroniser more than once, and each
extra toggle would count a period twice. Every half period in the trim range lasts several microseconds.

Reset
-----

``rst_n`` clears the engine asynchronously. Its release passes a two-flop synchroniser on ``xtal_clk``,
so the engine leaves reset two crystal cycles after ``rst_n`` rises. The datapath registers have no reset,
because each is loaded before it is read.

Code retention
--------------

TRIM is held in always-on latches on the 0.60 V rail, and the latches are loaded with the production
code at power-up. The engine overrides them only while it calibrates, and writes them only with an
accepted or clamped code. Its outputs are isolated (held at the latched value) while the 1.8 V domain is
off or in reset, because a sleeping radio otherwise lets TRIM fall to 0 or float, and a part trimmed to
code 25 then runs at 21.0 kHz, so that a 1 s sleep lasts 1.52 s.

The bank holds six level-sensitive latches, loaded from the production code by ``por_load`` and written
only by ``cal_write``, and a multiplexer that puts ``cal_code`` on TRIM while ``cal_override`` is high.
Both control inputs pass an isolation AND gate with ``domain_on``, which the always-on power controller
holds low while the 1.8 V domain is off or in reset. The bank sits in the 0.60 V always-on domain with
level shifters on the engine's 1.8 V outputs. It exists as RTL only: the kit has no cell library
characterised at 0.60 V, and no transistor-level latch, isolation gate or level shifter at 0.60 V is
drawn or simulated. The RTL delays the isolated write by 1 µs on both edges to stand for that slow path.
This delay is a model value and has not been measured.

Latch write
-----------

The write is timed in microseconds, because the 0.60 V bank is far slower than a 31.25 ns crystal cycle
at ss, 0 °C and 0.57 V. Times are from the moment the kept code is placed on ``cal_code``, with
``cal_override`` already high.

.. list-table::
   :header-rows: 1

   * - Event
     - Time
     - Crystal cycles
   * - ``cal_code`` set to the kept code
     - 0
     - 0
   * - ``cal_write`` rises
     - 4 µs
     - 128
   * - ``cal_write`` falls
     - 8 µs
     - 256
   * - ``cal_override`` falls
     - 12 µs
     - 384
   * - ``busy`` falls, ``done`` rises
     - 16 µs
     - 512

``cal_code`` never changes while ``cal_write`` is high, and holds until ``cal_override`` falls. After a
failure ``cal_override`` falls at once and ``busy`` falls 4 µs later.

The integrating radio must keep ``domain_on`` at least 4 µs ahead of ``rst_n`` in both directions:
``domain_on`` falls at least 4 µs before ``rst_n`` is asserted or the 1.8 V supply falls, and rises at
least 4 µs before ``rst_n`` is released. The isolation then closes the latches before the reset clears
``cal_code``. A reset asserted a crystal cycle after ``domain_on`` falls, in the middle of a write,
reaches the latches through the slow isolation and leaves TRIM at code 0 (``cal_reset``).

Busy and the wake-up count
--------------------------

The engine applies probe codes, including 0 and 63, to the running timer. The wake-up counter is
clocked by CLK throughout, so the count is wrong while the engine runs. The engine therefore raises
``busy`` at ``start`` and drops it 4 µs after the latched code is back on TRIM, and the radio must reload
the wake-up counter from its crystal time when ``busy`` falls.

Failures
--------

.. list-table::
   :header-rows: 1

   * - Case
     - Action
   * - count of the code on TRIM outside ±12 % of the target
     - raise ``failed`` before any probe
   * - 32.0 kHz outside the measured range
     - clamp to the end code and raise ``out_of_range``
   * - count of zero or saturated, reversed slope, f(63)/f(0) outside 2.0 to 2.5
     - restore the latched code and raise ``failed``
   * - a walk reading that does not move toward the target, or no bracket after three neighbours
     - restore the latched code and raise ``failed``
   * - step between the bracketing codes outside half to twice the period equation's step
     - restore the latched code and raise ``failed``
   * - kept code more than 1.5 % (30 counts) from the target
     - restore the latched code and raise ``failed``

A probe code is never left on the latches.

The ratio and step checks are scale-free, so a uniform scale of every reading by 1.3 cannot be told from
a real part by either of them. Only the first count sees a scale, and only one that takes the code on
TRIM outside ±12 %, as a doubled or halved count does. Readings 1.1 times high on a part that reads the
target at its code pass every check, and the engine then keeps a code that runs about 9 % slow
(``tests/test_cal_arithmetic.py``).

Engine ports
------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``xtal_clk``
     - in
     - crystal clock, 32 MHz
   * - ``rst_n``
     - in
     - reset, active low, asserted asynchronously and released through a two-flop synchroniser on ``xtal_clk``
   * - ``start``
     - in
     - one-cycle pulse that starts a calibration, ignored while busy
   * - ``sleep_clk``
     - in
     - CLK through the level shifter, synchronised and debounced inside
   * - ``cal_code[5:0]``
     - out
     - probe code, and the kept code for the latch write
   * - ``cal_override``
     - out
     - puts ``cal_code`` on TRIM
   * - ``cal_write``
     - out
     - 4 µs write of ``cal_code`` into the latches
   * - ``busy``
     - out
     - high from ``start`` until 4 µs after the latched code is back on TRIM
   * - ``done``, ``failed``, ``out_of_range``
     - out
     - result of the last calibration, held until the next start

Verification
------------

``cal_bench`` runs the engine and the bank around the behavioural model (Verilator), with the model's
parameters from its block testbenches at 27 °C and 70 °C. Fast and slow parts are the typical one with
every current scaled by 1.23 and 0.80, which moves f(0) to that of the fast and the slow corner; their
trips and delays stay typical. Each part starts from the code that the production procedure keeps on its
27 °C twin. Each case checks the outcome and the code against the production procedure on the model's
own sweep (either code where the two codes around 32.0 kHz lie within two counts of the same distance),
that no probe code reaches TRIM while ``busy`` is low, that ``cal_code`` holds through the write, and that
the clock edges counted while ``busy`` is high match the model's periods at the codes applied.

.. list-table::
   :header-rows: 1

   * - Cases
     - Expected
   * - typical, fast and slow parts at 27 °C and 70 °C
     - the procedure's code
   * - the typical part at 27 °C with a base of 40 or 52 units, or with both trigger delays doubled
     - the procedure's code
   * - a part whose f(0) reads 33 kHz at 70 °C and 0.57 V, trimmed to code 0
     - code 0 and ``out_of_range``
   * - the sleep clock stuck low during the probe of code 0
     - failure
   * - every count doubled or halved, on the slow and on the fast part
     - failure at the first count
   * - two 40 ns pulses after every sleep-clock edge
     - the procedure's code
   * - the 1.8 V domain switched off during the probe of code 63, then back on
     - the production code while off, then the procedure's code

``cal_reset`` runs in Icarus. It resets the engine and the bank with unknown inputs and counts the
outputs that stay unknown. It then interrupts the latch write of a calibration every 0.5 µs from 4 µs
before ``cal_write`` rises to 14 µs after, with ``domain_on`` falling first and ``rst_n`` 4 µs later,
and counts the cases that end with TRIM at neither the old code (17) nor the new one (20). One more case
breaks the rule on purpose and must end at another code. ``cal_flow`` takes the engine through the
kit's stock OpenROAD flow and prints its route violations, its setup and hold slack at the slow and
fast Liberty corners, and its cell count and area.

The engine's figures from ``python3 flow/cal_flow.py`` (extracted layout of the routed engine, placement
density 0.45, 377 s of wall time on 2 threads) are listed below. The cell count includes the tap cells
and no fill.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - route violations
     - 0
   * - setup slack, ss, 100 °C, 1.60 V
     - 8.04 ns
   * - hold slack, ss, 100 °C, 1.60 V
     - 0.440 ns
   * - setup slack, ff, −40 °C, 1.95 V
     - 9.27 ns
   * - hold slack, ff, −40 °C, 1.95 V
     - 0.105 ns
   * - standard cells
     - 3776
   * - standard-cell area
     - 29 835 µm²
