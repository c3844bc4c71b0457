.. results: written by doc/tables.py from signoff run signoff/skamix.toml (commit 862a374, 2026-12-19); do not edit by hand

Results by corner
=================

Every figure below comes from signoff run signoff/skamix.toml (commit 862a374, 2026-12-19) on the schematic netlists. Noise is an
estimate from ``.noise`` in the two frozen switch states. Where a bench prints one value a
mode or a switch position, the cell lists them in that order. The offset rows give the mean
less and plus three sigma of 30 mismatch samples at tt.

.. list-table::
   :header-rows: 1

   * - row
     - unit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - dynamic_range
     - dB
     - 68.63
     - 66.95
     - 70.09
     - 70.7
   * - dynamic_range_stretch
     - dB
     - 68.63
     - 66.95
     - 70.09
     - 70.7
   * - thd_1m
     - dBc
     - -75.69
     - -69.17
     - -74.12
     - -75.17
   * - thd_250k
     - dBc
     - -66.79
     - -62.57
     - -64.12
     - -65.15
   * - thd_1m_stretch
     - dBc
     - -75.69
     - -69.17
     - -74.12
     - -75.17
   * - thd_250k_stretch
     - dBc
     - -66.79
     - -62.57
     - -64.12
     - -65.15
   * - phase_step
     - deg
     - 9.05
     - 9.047
     - 9.032
     - 9.055
   * - summation
     - dB
     - -0.0001565
     - -0.002784
     - 0.00283
     - 2.054e-05
   * - beam_typical
     - dB
     - -0.1111
     - -
     - -
     - -
   * - beam
     - dB
     - -0.1111
     - -0.4357
     - -0.2429
     - -0.1788
   * - offset_1m
     - mV
     - -10.42, 9.698
     - -
     - -
     - -
   * - offset_250k
     - mV
     - -25.28, 22.94
     - -
     - -
     - -
   * - pm_dm_1m
     - deg
     - 67.56
     - 67
     - 66.18
     - 67.79
   * - pm_cm_1m
     - deg
     - 69.02
     - 75.55
     - 71.96
     - 60.69
   * - pm_dm_250k
     - deg
     - 67.66
     - 68.16
     - 67
     - 67.02
   * - pm_cm_250k
     - deg
     - 72.31
     - 76.88
     - 75
     - 65.55
   * - startup
     - us
     - 1.126, 1.346
     - 1.257, 1.455
     - 1.141, 1.397
     - 1.032, 1.25
   * - power_1m
     - mW
     - 1.745
     - -
     - -
     - -
   * - power_250k
     - mW
     - 1.081
     - -
     - -
     - -
   * - beam_phase
     - deg
     - 3.276
     - -12.09
     - 6.085
     - 14.01
   * - tail_headroom
     - mV
     - 401.4, 449
     - 274, 274, 327.8, 327.8
     - 221.9, 261.1
     - 547.1, 588.5
   * - gain_1m
     - -
     - 1.577
     - 1.595
     - 1.524
     - 1.531
   * - gain_250k
     - -
     - 1.568
     - 1.579
     - 1.515
     - 1.526
   * - cutoff_1m
     - kHz
     - 1130
     - 819.1
     - 1215
     - 1582
   * - cutoff_250k
     - kHz
     - 256.5
     - 167.7
     - 258
     - 405.9
   * - cutoff_ratio
     - -
     - 0.2269
     - 0.2047
     - 0.2124
     - 0.2566
   * - q_1m
     - -
     - 0.7099
     - 0.7118
     - 0.7331
     - 0.7137
   * - q_250k
     - -
     - 0.6751
     - 0.6605
     - 0.6529
     - 0.6932
   * - noise_resistor
     - uV
     - 68.05
     - 85.23
     - 56.45
     - 50.56
   * - noise_ota
     - uV
     - 79.63
     - 94.16
     - 68.12
     - 65.21
   * - summing_node
     - mV
     - 321.3
     - 321.5
     - 321.4
     - 321.8
   * - input_pin_current
     - uA
     - 2.824
     - 2.033
     - 3.015
     - 4.099
   * - output_common_mode
     - mV
     - 592.4, 608
     - 598.2, 617.5
     - 583.2, 592.6
     - 590.3, 603.2
