.. written by crossings/table.py from values.csv of a `make crossings` run; every figure comes from the schematic

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - slow
     - ff hot low
     - ss lowrc cold
     - ss lowrc hot
     - ff highrc cold
     - ff highrc hot
   * - ``bracket_code0``: frequency at code 0, trim insertion, each process corner (transistors) (temp 27, vdd 0.6)
     - at most 32
     - kHz
     - 17
     - 27.79
     - 28.92
     - 28.92
     - 15.58
     - 15.58
   * - ``bracket_code63``: frequency at code 63, trim insertion, each process corner (transistors) (temp 27, vdd 0.6)
     - at least 32
     - kHz
     - 37.85
     - 67.67
     - 63.42
     - 63.42
     - 37.8
     - 37.8
   * - ``reference_start``: self-biased reference: time to settle within 5 % of its current, after power-up and after enable
     - at most 300
     - us
     - 56.45 and 45.8
     - 18 and 18.35
     - 50.24 and 37.23
     - 25.78 and 26.12
     - 33.53 and 33.62
     - 22.13 and 22.56
   * - ``reference_start_slow_ramp``: reference and dac on a 10 ms supply ramp: current 300 us after the ramp, off that of a 10 us ramp once settled
     - at most 5
     - %
     - 0.0006307
     - 8.627e-05
     - 0.0002683
     - 0.001053
     - 0.001205
     - 5.733e-05
   * - ``dac_carry_step``: charging current at code 32 over that at code 31, less one: the dac's largest carry rises
     - at least 0
     - %
     - 0.9871
     - 1.15
     - 0.9163
     - 0.9538
     - 0.8703
     - 1.232
   * - ``charge_droop``: change of the charging current from VLH to VHL (static trips), codes 0 and 63, at the corner's supply and temperature
     - at most 5
     - %
     - 1.469 and 3.608
     - 7.916 and 8.662
     - 1.925 and 5.241
     - 1.53 and 1.62
     - 8.938 and 9.867
     - 7.432 and 7.896
   * - ``discharge_droop``: change of the discharging current from VHL to VLH (static trips), codes 0 and 63, at the corner's supply and temperature
     - at most 5
     - %
     - 0.1014 and 0.3156
     - 2.239 and 1.043
     - 0.1628 and 0.4321
     - 0.162 and 0.09031
     - 0.04525 and 0.08302
     - 3.25 and 1.251
   * - ``crossing_vlh``: static VLH of the trigger and buffer
     - printed
     - mV
     - 221
     - 351.8
     - 221
     - 260.7
     - 312.9
     - 351.8
   * - ``crossing_vhl``: static VHL of the trigger and buffer
     - printed
     - mV
     - 424.1
     - 503.4
     - 424.1
     - 431
     - 511.4
     - 503.4
   * - ``crossing_window``: static window VHL - VLH, against the 50 mV of the mismatch rows
     - at least 50
     - mV
     - 203.1
     - 151.6
     - 203.1
     - 170.3
     - 198.5
     - 151.6
   * - ``crossing_clk_low``: clk at rest with the input near VSS
     - printed
     - mV
     - 5.896e-05
     - 0.209
     - 5.896e-05
     - 0.003842
     - 0.006853
     - 0.209
   * - ``crossing_clk_high``: clk at rest with the input near VDD
     - printed
     - mV
     - 570
     - 570
     - 570
     - 570
     - 570
     - 570
   * - ``crossing_iref``: reference supply current, settled after power-up
     - printed
     - nA
     - 49.15
     - 115.9
     - 67.09
     - 104.5
     - 53.13
     - 87.22
   * - ``crossing_dac_ratio``: charging current at code 63 over that at code 0
     - printed
     - 
     - 2.274
     - 2.355
     - 2.181
     - 2.415
     - 2.424
     - 2.317
   * - ``crossing_ich_code0``: charging current at code 0, vc at mid-supply
     - printed
     - nA
     - 10.1
     - 10.11
     - 13.69
     - 10.71
     - 8.731
     - 7.667
   * - ``crossing_ich_code63``: charging current at code 63, vc at mid-supply
     - printed
     - nA
     - 22.97
     - 23.8
     - 29.85
     - 25.87
     - 21.16
     - 17.77
   * - ``crossing_idis_code0``: discharging current at code 0, mid-window
     - printed
     - nA
     - 10.14
     - 9.624
     - 13.82
     - 10.79
     - 8.687
     - 7.185
