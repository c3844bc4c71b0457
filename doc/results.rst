.. results: written by doc/tables.py from signoff run signoff/skamix.toml (commit 7e2ff69, 2026-12-20); do not edit by hand

Results by corner
-----------------

Every figure below comes from signoff run signoff/skamix.toml (commit 7e2ff69, 2026-12-20). The circuit's benches simulate the OTA and CMFB extracted from their layouts (Magic, parallel fingers merged) and the commutators, feedback network and bias block from their schematics.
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
     - 68.38
     - 66.76
     - 69.83
     - 70.4
     - 70.51
     - -
   * - dynamic_range_stretch
     - extracted OTA and CMFB
     - dB
     - 68.38
     - 66.76
     - 69.83
     - 70.4
     - 70.51
     - -
   * - thd_1m
     - extracted OTA and CMFB
     - dBc
     - -83.21
     - -75.73
     - -82.19
     - -86.4
     - -82.17
     - -
   * - thd_250k
     - extracted OTA and CMFB
     - dBc
     - -78.29
     - -72.42
     - -78.21
     - -78.32
     - -73.91
     - -
   * - thd_1m_stretch
     - extracted OTA and CMFB
     - dBc
     - -83.21
     - -75.73
     - -82.19
     - -86.4
     - -82.17
     - -
   * - thd_250k_stretch
     - extracted OTA and CMFB
     - dBc
     - -78.29
     - -72.42
     - -78.21
     - -78.32
     - -73.91
     - -
   * - phase_step
     - extracted OTA and CMFB
     - deg
     - 9.043
     - 9.04
     - 9.027
     - 9.047
     - 9.023
     - -
   * - summation
     - extracted OTA and CMFB
     - dB
     - -0.001611
     - -0.004454
     - -0.001375
     - -0.0007124
     - -0.000448
     - -
   * - beam_typical
     - extracted OTA and CMFB
     - dB
     - -0.1252
     - -
     - -
     - -
     - -
     - -
   * - beam
     - extracted OTA and CMFB
     - dB
     - -0.1252
     - -0.5191
     - -0.2586
     - -0.1675
     - -0.5162
     - -
   * - offset_1m
     - extracted OTA and CMFB
     - mV
     - -10.45, 12.67
     - -
     - -
     - -
     - -
     - -
   * - offset_250k
     - extracted OTA and CMFB
     - mV
     - -18.91, 21.85
     - -
     - -
     - -
     - -
     - -
   * - pm_dm_1m
     - extracted OTA and CMFB
     - deg
     - 69.57
     - 68.83
     - 68.19
     - 70.09
     - 68.81
     - -
   * - pm_cm_1m
     - extracted OTA and CMFB
     - deg
     - 98.32
     - 103.6
     - 102.4
     - 89.54
     - 85.14
     - -
   * - pm_dm_250k
     - extracted OTA and CMFB
     - deg
     - 67.94
     - 67.91
     - 66.49
     - 67.69
     - 67.07
     - -
   * - pm_cm_250k
     - extracted OTA and CMFB
     - deg
     - 89.18
     - 92.43
     - 90.62
     - 84.47
     - 82.04
     - -
   * - startup
     - extracted OTA and CMFB
     - us
     - 1.363, 1.792
     - 1.465, 1.898
     - 1.53, 1.941
     - 1.282, 1.648
     - 1.538, 1.916
     - -
   * - power_1m
     - extracted OTA and CMFB
     - mW
     - 1.992
     - -
     - -
     - -
     - -
     - -
   * - power_250k
     - extracted OTA and CMFB
     - mW
     - 1.042
     - -
     - -
     - -
     - -
     - -
   * - model_agreement
     - model and transistors
     - dB
     - 0.01313
     - 0.07332
     - 0.02079
     - 0.01291
     - 0.004185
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
     - 6.297
     - -8.827
     - 8.845
     - 16.96
     - 16.57
     - -
   * - tail_headroom
     - extracted OTA and CMFB
     - mV
     - 400.7, 477.8, 477.8
     - 273.8, 273.8, 361.6, 361.6
     - 220.7, 285.7
     - 545.8, 613
     - 220, 284.9
     - -
   * - gain_1m
     - extracted OTA and CMFB
     - -
     - 1.58
     - 1.597
     - 1.525
     - 1.535
     - 1.467
     - -
   * - gain_250k
     - extracted OTA and CMFB
     - -
     - 1.576
     - 1.59
     - 1.522
     - 1.533
     - 1.464
     - -
   * - cutoff_1m
     - extracted OTA and CMFB
     - kHz
     - 1076
     - 776.7
     - 1152
     - 1516
     - 1510
     - -
   * - cutoff_250k
     - extracted OTA and CMFB
     - kHz
     - 252.4
     - 167.6
     - 264
     - 396
     - 385.4
     - -
   * - cutoff_ratio
     - extracted OTA and CMFB
     - -
     - 0.2345
     - 0.2158
     - 0.2291
     - 0.2612
     - 0.2553
     - -
   * - q_1m
     - extracted OTA and CMFB
     - -
     - 0.6135
     - 0.6177
     - 0.6315
     - 0.6164
     - 0.6458
     - -
   * - q_250k
     - extracted OTA and CMFB
     - -
     - 0.6624
     - 0.6632
     - 0.6796
     - 0.6694
     - 0.6735
     - -
   * - noise_resistor
     - extracted OTA and CMFB
     - uV
     - 67.74
     - 84.21
     - 56.18
     - 50.57
     - 48.67
     - -
   * - noise_ota
     - extracted OTA and CMFB
     - uV
     - 83.87
     - 98.87
     - 71.89
     - 68.78
     - 68.83
     - -
   * - summing_node
     - extracted OTA and CMFB
     - mV
     - 321.3
     - 321.1
     - 321.8
     - 322.2
     - 322.6
     - -
   * - input_pin_current
     - extracted OTA and CMFB
     - uA
     - 2.82
     - 1.996
     - 3.067
     - 4.174
     - 4.053
     - -
   * - thd_running_1m
     - extracted OTA and CMFB
     - dBc
     - -86.47
     - -76.26
     - -88.03
     - -86.38
     - -89.67
     - -
   * - thd_running_250k
     - extracted OTA and CMFB
     - dBc
     - -78.93
     - -74.6
     - -80.35
     - -78.72
     - -76.81
     - -
   * - thd_running_1m_stretch
     - extracted OTA and CMFB
     - dBc
     - -86.47
     - -76.26
     - -88.03
     - -86.38
     - -89.67
     - -
   * - thd_running_250k_stretch
     - extracted OTA and CMFB
     - dBc
     - -78.93
     - -74.6
     - -80.35
     - -78.72
     - -76.81
     - -
   * - thd_running_edge
     - extracted OTA and CMFB
     - dBc
     - -67.11
     - -65.61
     - -65.51
     - -68.3
     - -68.47
     - -
   * - thd_250k_crossing
     - extracted OTA and CMFB
     - dBc
     - -
     - -
     - -
     - -
     - -
     - -68.5 (ff_cold temp=105 vdd=1.08)
   * - startup_crossing
     - extracted OTA and CMFB
     - us
     - -
     - -
     - -
     - -
     - -
     - 1.447 (ff_cold temp=105 vdd=1.08), 1.592 (ff_cold temp=105 vdd=1.08)
   * - output_common_mode
     - extracted OTA and CMFB
     - mV
     - 592, 601.8
     - 592.7, 606.1
     - 588.1, 593
     - 595.6, 602.6
     - 588.1, 593
     - -
   * - output_load_line
     - extracted OTA and CMFB
     - uA
     - 21.92
     - 20.98
     - 20.87
     - 23.12
     - 20.87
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
     - 8.282e-06, 0.0001248
     - -
     - -
     - -
     - -
     - -
   * - model_q_1m
     - model and transistors
     - -
     - 0.6365
     - 0.6517
     - 0.6604
     - 0.6267
     - 0.6501
     - -
   * - model_q_250k
     - model and transistors
     - -
     - 0.6697
     - 0.6743
     - 0.6954
     - 0.6731
     - 0.6846
     - -
   * - model_cutoff_1m
     - model and transistors
     - kHz
     - 1106
     - 808.3
     - 1191
     - 1536
     - 1518
     - -
   * - model_noise
     - model and transistors
     - uV
     - 107.8
     - 129.9
     - 91.24
     - 85.37
     - 84.3
     - -
   * - model_noise_low
     - model and transistors
     - uV
     - 39.85
     - 46.4
     - 34.75
     - 33.36
     - 33.09
     - -
   * - model_running_thd_1m
     - model and transistors
     - dBc
     - -86.75
     - -76.26
     - -87.88
     - -86.86
     - -89.88
     - -
   * - model_running_thd_250k
     - model and transistors
     - dBc
     - -78.92
     - -74.56
     - -80.35
     - -78.7
     - -76.79
     - -
