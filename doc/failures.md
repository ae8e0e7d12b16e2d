# Design failures

Each entry names the failure, its cause and the fix. Figures come from the schematic runs named.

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
