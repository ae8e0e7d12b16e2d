Crossings
=========

Each block's shortest testbench was run once at the crossings of the specification's ranges, outside CI,
by ``make crossings``. The slow corner (ss, high R and C, 0.57 V, 0 °C) is the slow and cold crossing.
The others put the fast transistors at the low supply and 70 °C (``ff_hot_low``), and the passives
against the transistors: ss transistors with low R and C, and ff transistors with high R and C, each at
0.57 V with 0 °C and 70 °C. The configuration is ``crossings/kusnap_crossings.toml``, which includes every
row of ``signoff/kusnap.toml`` and adds the corners and a few printed figures.

The testbenches are ``ref_start`` (reference start-up and current), ``dac_steps`` (charging current at
codes 0, 31, 32 and 63, the DAC's end ratio and its largest carry), ``ramp_current`` (charging and
discharging currents with Ct held at the static trips), ``trips`` (the trigger's static trips and window
and CLK at rest) and ``bracket`` (the whole timer at codes 0 and 63). Every block runs at the crossing's
own supply and temperature except ``bracket``, whose rows hold the trim insertion at 27 °C and 0.60 V, so
its two 0 °C and 70 °C columns of one process and R and C agree.

Results
-------

The table below was written by ``crossings/table.py`` from the run recorded in
``crossings/last_run.txt``. Every figure comes from the schematic. Where two figures stand in a cell,
they are the power-up and EN cases of ``ref_start`` or codes 0 and 63 of ``ramp_current``.

.. include:: crossings_table.rst

Every block works at every crossing: the reference settles within 57 µs, the DAC's end ratio stays
between 2.18 and 2.42 with a rising carry step, the window stays at or above 150 mV, CLK rests on the
rails and both end codes bracket 32.0 kHz.

One row misses. The charging current falls 7.4 to 9.9 % from VLH to VHL with ff transistors at 0.57 V
(``ff_hot_low``, ``ff_highrc_cold``, ``ff_highrc_hot``), and 5.2 % at ``ss_lowrc_cold``, code 63, against
the 5 % of ``charge_droop``. At ff and 0.57 V, VDD − VHL is only 59 to 67 mV, about 2.3φ, which leaves the
charge source at the edge of saturation. The fix is a trigger window lower at ff, which moves both trips
and so belongs with the drift work, and the case is listed in ``signoff/pending``.

Note that the bracket leaves less margin where the passives oppose the transistors: f(0) reads 28.9 kHz
with ss transistors and low R and C, and f(63) reads 37.8 kHz with ff transistors and high R and C, 10 %
and 15 % from 32.0 kHz, against a frequency spread under mismatch of about 5 % (``bracket_code0_spread``
and ``bracket_code63_spread``).
