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

A probe code is never left on the latches.
