Recalibration engine
====================

The recalibration engine (``rtl/kusnap_cal.sv``) and its trim latch bank (``rtl/kusnap_trim_latch.sv``)
follow the rules on this page, which also bind the radio that integrates them.

Operation
---------

The engine runs the production procedure in the radio's 1.8 V sky130hd domain. It counts sleep-clock
edges over a fixed number of crystal cycles, which is linear in frequency, measures codes 0 and 63,
interpolates and measures the neighbour across 32.0 kHz. Its sleep-clock input comes through a level
shifter until the macro has a 1.8 V output.

The target is an integer count. With a 32 MHz crystal the default window of 2 000 000 cycles (62.5 ms)
holds exactly 2000 periods of 32.0 kHz, so ``TARGET_COUNT`` is 2000 and one count is 0.05 %. A window
and crystal whose target is not an integer must be changed to one that is.

Code retention
--------------

TRIM is held in always-on latches on the 0.60 V rail, and the latches are loaded with the production
code at power-up. The engine overrides them only while it calibrates, and writes them only with an
accepted code. Its outputs are isolated (held at the latched value) while the 1.8 V domain is off or in
reset, because a sleeping radio otherwise lets TRIM fall to 0 or float, and a part trimmed to code 25
then runs at 21.0 kHz, so that a 1 s sleep lasts 1.52 s.

Busy and the wake-up count
--------------------------

The engine applies probe codes, including 0 and 63, to the running timer. The wake-up counter is
clocked by CLK throughout, so the count is wrong while the engine runs. The engine therefore raises a
``busy`` output from its first probe until the accepted or restored code is back on the latches, and the
radio must reload the wake-up counter from its crystal time when ``busy`` falls.

Failures
--------

.. list-table::
   :header-rows: 1

   * - Case
     - Action
   * - 32.0 kHz outside the measured range
     - clamp to the end code and raise ``out_of_range``
   * - reversed slope, f(63)/f(0) outside 2.0 to 2.5, garbled count
     - restore the last good code and raise ``failed``
   * - neighbours that do not bracket 32.0 kHz
     - restore the last good code and raise ``failed``
   * - step between the two codes read near 32.0 kHz outside half to twice the period equation's step
     - restore the last good code and raise ``failed``
   * - kept code more than 0.75 of the period equation's local step from 32.0 kHz
     - restore the last good code and raise ``failed``

A probe code is never left on the latches.

The kept-code limit was half a local step at first. The nearer of two codes that bracket the target
lies within half of their measured step, but a healthy part's step can exceed the equation's by a few
per cent, so a part whose target fell midway failed (a fast part at 27 °C in ``cal_bench``, 301 Hz from
the target against half of a 591 Hz step). The production procedure and the engine both use 0.75.

Latch bank
----------

The bank holds six level-sensitive latches, loaded from the production code by ``por_load`` and written
only by ``cal_write``, and a multiplexer that puts ``cal_code`` on TRIM while ``cal_override`` is high.
Both control inputs pass an isolation AND gate with ``domain_on``, which the always-on power controller
holds low while the 1.8 V domain is off or in reset. The bank sits in the 0.60 V always-on domain with
level shifters on the engine's 1.8 V outputs. It exists as RTL only: the kit has no cell library
characterised at 0.60 V, and no transistor-level latch, isolation gate or level shifter at 0.60 V is
drawn or simulated (listed in ``signoff/pending``).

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
     - asynchronous reset, active low
   * - ``start``
     - in
     - one-cycle pulse that starts a calibration, ignored while busy
   * - ``sleep_clk``
     - in
     - CLK through the level shifter, synchronised inside
   * - ``cal_code[5:0]``
     - out
     - probe code, and the accepted code for the latch write
   * - ``cal_override``
     - out
     - puts ``cal_code`` on TRIM
   * - ``cal_write``
     - out
     - one-cycle write of ``cal_code`` into the latches
   * - ``busy``
     - out
     - high from the first probe until the latched code is back on TRIM
   * - ``done``, ``failed``, ``out_of_range``
     - out
     - result of the last calibration, held until the next start

Verification
------------

``cal_bench`` runs the engine and the bank around the behavioural model (Verilator), with the model's
parameters from its block testbenches at 27 °C and 70 °C. Fast and slow parts are the typical one with
every current scaled by 1.23 and 0.80, which moves f(0) to that of the fast and the slow corner; their
trips and delays stay typical. Each case checks the outcome and the code against the production
procedure on the model's own sweep (either code where the two codes around 32.0 kHz lie within two
counts of the same distance), that no probe code reaches TRIM while ``busy`` is low, and that the clock
edges counted while ``busy`` is high match the model's periods at the codes applied. The cases are a
typical, a fast and a slow part at 27 °C and 70 °C, a part whose f(0) reads 33 kHz at 70 °C and 0.57 V,
a count garbled by a stuck level shifter, and the 1.8 V domain switched off during the probe of code 63
and back on. ``cal_reset`` resets the engine and the bank in Icarus with unknown inputs and counts the
outputs that stay unknown.
