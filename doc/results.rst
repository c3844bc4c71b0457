.. results: written by doc/tables.py from signoff run signoff/skamix.toml (commit 12a2bdf, 2026-12-20); do not edit by hand

Results by corner
-----------------

Every figure below comes from signoff run signoff/skamix.toml (commit 12a2bdf, 2026-12-20). The circuit's benches simulate the OTA and CMFB extracted from their layouts (Magic, parallel fingers merged) and the commutators, feedback network and bias block from their schematics.
signoff's own report labels these figures 'on the schematic'; the cells file that the runs
simulate (for example ``build/signoff/skamix/spec/thd_250k/tt/cells.spice``) holds the
extracted OTA and CMFB. Noise is an
estimate from ``.noise`` in the two frozen switch states. Where a bench prints one value a
mode or a switch position, the cell lists them in that order. The offset rows give the mean
less and plus three sigma of 30 mismatch samples at tt. ss_cold_bcs is the project's corner at
the worst crossing (ss, 1.08 V, -40 C, bcs passives). The last column holds rows that run at
a corner with other conditions, named beside the value. The model rows fit the Verilog-A
model to block runs of the circuit at each corner and compare the two on the beam stimulus.
The sequence generator's rows are logic runs, which no analog corner bears, and stand at tt.

.. list-table::
   :header-rows: 1

   * - row
     - view
     - unit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ss_cold_bcs
     - other
   * - dynamic_range
     - extracted OTA and CMFB
     - dB
     - 68.46
     - 66.86
     - 69.91
     - 70.45
     - 70.54
     - -
   * - dynamic_range_stretch
     - extracted OTA and CMFB
     - dB
     - 68.46
     - 66.86
     - 69.91
     - 70.45
     - 70.54
     - -
   * - thd_1m
     - extracted OTA and CMFB
     - dBc
     - -78.23
     - -73.9
     - -77.09
     - -77.45
     - -73.52
     - -
   * - thd_250k
     - extracted OTA and CMFB
     - dBc
     - -69.74
     - -68.41
     - -67.65
     - -67.45
     - -63.12
     - -
   * - thd_1m_stretch
     - extracted OTA and CMFB
     - dBc
     - -78.23
     - -73.9
     - -77.09
     - -77.45
     - -73.52
     - -
   * - thd_250k_stretch
     - extracted OTA and CMFB
     - dBc
     - -69.74
     - -68.41
     - -67.65
     - -67.45
     - -63.12
     - -
   * - phase_step
     - extracted OTA and CMFB
     - deg
     - 9.048
     - 9.046
     - 9.032
     - 9.056
     - 9.027
     - -
   * - summation
     - extracted OTA and CMFB
     - dB
     - -0.000294
     - -0.002725
     - 0.001861
     - 0.0006741
     - 0.003621
     - -
   * - beam_typical
     - extracted OTA and CMFB
     - dB
     - -0.2032
     - -
     - -
     - -
     - -
     - -
   * - beam
     - extracted OTA and CMFB
     - dB
     - -0.2032
     - -0.6156
     - -0.3338
     - -0.208
     - -0.5369
     - -
   * - offset_1m
     - extracted OTA and CMFB
     - mV
     - -9.42, 11.4
     - -
     - -
     - -
     - -
     - -
   * - offset_250k
     - extracted OTA and CMFB
     - mV
     - -25.51, 28.6
     - -
     - -
     - -
     - -
     - -
   * - pm_dm_1m
     - extracted OTA and CMFB
     - deg
     - 68.95
     - 68.54
     - 67.66
     - 68.87
     - 67.15
     - -
   * - pm_cm_1m
     - extracted OTA and CMFB
     - deg
     - 69.22
     - 76.51
     - 72.91
     - 56.54
     - 54.55
     - -
   * - pm_dm_250k
     - extracted OTA and CMFB
     - deg
     - 68.6
     - 69.04
     - 67.78
     - 67.94
     - 67.9
     - -
   * - pm_cm_250k
     - extracted OTA and CMFB
     - deg
     - 72.55
     - 77.95
     - 75.57
     - 63.46
     - 63.22
     - -
   * - startup
     - extracted OTA and CMFB
     - us
     - 1.463, 1.511
     - 1.552, 1.612
     - 1.67, 1.555
     - 1.396, 1.463
     - 1.753, 1.548
     - -
   * - power_1m
     - extracted OTA and CMFB
     - mW
     - 1.767
     - -
     - -
     - -
     - -
     - -
   * - power_250k
     - extracted OTA and CMFB
     - mW
     - 1.099
     - -
     - -
     - -
     - -
     - -
   * - model_agreement
     - model and transistors
     - dB
     - 0.08176
     - 0.09182
     - 0.05201
     - 0.0689
     - 0.07501
     - -
   * - seqgen_bench
     - RTL, Icarus
     - -
     - 0
     - -
     - -
     - -
     - -
     - -
   * - seqgen_reset
     - RTL, Icarus
     - -
     - 0
     - -
     - -
     - -
     - -
     - -
   * - seqgen_route
     - routed, OpenROAD
     - -
     - 0
     - -
     - -
     - -
     - -
     - -
   * - seqgen_setup
     - routed, OpenROAD
     - ns
     - 0.3668
     - -
     - -
     - -
     - -
     - -
   * - seqgen_hold
     - routed, OpenROAD
     - ns
     - 0.0812
     - -
     - -
     - -
     - -
     - -
   * - beam_phase
     - extracted OTA and CMFB
     - deg
     - 3.624
     - -11.62
     - 6.352
     - 14.59
     - 13.9
     - -
   * - tail_headroom
     - extracted OTA and CMFB
     - mV
     - 401.6, 449.9
     - 274.6, 274.6, 329.4, 329.4
     - 221.7, 261.4
     - 546.8, 588.8
     - 220.9, 260.6
     - -
   * - gain_1m
     - extracted OTA and CMFB
     - -
     - 1.576
     - 1.594
     - 1.523
     - 1.532
     - 1.464
     - -
   * - gain_250k
     - extracted OTA and CMFB
     - -
     - 1.565
     - 1.577
     - 1.514
     - 1.524
     - 1.455
     - -
   * - cutoff_1m
     - extracted OTA and CMFB
     - kHz
     - 1093
     - 789.1
     - 1174
     - 1550
     - 1567
     - -
   * - cutoff_250k
     - extracted OTA and CMFB
     - kHz
     - 247.6
     - 161.9
     - 251
     - 392.4
     - 369.9
     - -
   * - cutoff_ratio
     - extracted OTA and CMFB
     - -
     - 0.2265
     - 0.2052
     - 0.2137
     - 0.2532
     - 0.2361
     - -
   * - q_1m
     - extracted OTA and CMFB
     - -
     - 0.6715
     - 0.671
     - 0.6913
     - 0.6842
     - 0.7285
     - -
   * - q_250k
     - extracted OTA and CMFB
     - -
     - 0.6573
     - 0.6429
     - 0.64
     - 0.6737
     - 0.6397
     - -
   * - noise_resistor
     - extracted OTA and CMFB
     - uV
     - 67.36
     - 83.93
     - 55.86
     - 50.37
     - 48.59
     - -
   * - noise_ota
     - extracted OTA and CMFB
     - uV
     - 82.92
     - 97.19
     - 71.06
     - 68.43
     - 68.61
     - -
   * - summing_node
     - extracted OTA and CMFB
     - mV
     - 321.3
     - 321.2
     - 321.8
     - 322.2
     - 322.6
     - -
   * - input_pin_current
     - extracted OTA and CMFB
     - uA
     - 2.822
     - 1.997
     - 3.067
     - 4.177
     - 4.053
     - -
   * - thd_250k_crossing
     - extracted OTA and CMFB
     - dBc
     - -
     - -
     - -
     - -
     - -
     - -63.99 (ff_cold temp=105 vdd=1.08)
   * - startup_crossing
     - extracted OTA and CMFB
     - us
     - -
     - -
     - -
     - -
     - -
     - 1.501 (ff_cold temp=105 vdd=1.08), 1.443 (ff_cold temp=105 vdd=1.08)
   * - output_common_mode
     - extracted OTA and CMFB
     - mV
     - 592.2, 598.2
     - 592.9, 599
     - 588.1, 590.8
     - 595.8, 600.3
     - 588.1, 590.8
     - -
   * - output_load_line
     - extracted OTA and CMFB
     - uA
     - 22.04
     - 21.12
     - 21
     - 23.23
     - 21
     - -
   * - channel_gain_spread
     - extracted OTA and CMFB
     - dB
     - -0.0007659, 0.01833
     - -
     - -
     - -
     - -
     - -
   * - channel_phase_spread
     - extracted OTA and CMFB
     - deg
     - 8.591e-06, 0.0001246
     - -
     - -
     - -
     - -
     - -
   * - model_q_1m
     - model and transistors
     - -
     - 0.6527
     - 0.6606
     - 0.6738
     - 0.6545
     - 0.6874
     - -
   * - model_q_250k
     - model and transistors
     - -
     - 0.6665
     - 0.6627
     - 0.6785
     - 0.6761
     - 0.6765
     - -
   * - model_cutoff_1m
     - model and transistors
     - kHz
     - 1062
     - 777.1
     - 1144
     - 1474
     - 1458
     - -
   * - model_noise
     - model and transistors
     - uV
     - 106.8
     - 128.4
     - 90.38
     - 84.96
     - 84.06
     - -
