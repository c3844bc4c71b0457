.. results: written by doc/tables.py from signoff run signoff/skamix.toml (clean-clone CI run of commit d7ddd53, 2026-12-21); do not edit by hand

Results by corner
-----------------

Every figure below comes from signoff run signoff/skamix.toml (clean-clone CI run of commit d7ddd53, 2026-12-21). The circuit's benches simulate the commutator arrays, OTA, CMFB, feedback network and bias block extracted from their layouts (Magic, parallel fingers merged, capacitors under 0.5 fF folded to ground).
signoff's values file labels them 'configured', the netlists that the configuration's
layout and extracted keys name; the cells file that the runs simulate (for example
``build/signoff/skamix/spec/thd_250k/tt/cells.spice``) holds the extracted netlists of
all five leaves. Noise is an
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
     - extracted core
     - dB
     - 68.36
     - 66.75
     - 69.81
     - 70.4
     - 70.51
     - -
   * - dynamic_range_stretch
     - extracted core
     - dB
     - 68.36
     - 66.75
     - 69.81
     - 70.4
     - 70.51
     - -
   * - thd_1m
     - extracted core
     - dBc
     - -83.19
     - -75.72
     - -82.15
     - -86.36
     - -82.13
     - -
   * - thd_250k
     - extracted core
     - dBc
     - -77.98
     - -72.33
     - -77.92
     - -78.08
     - -73.76
     - -
   * - thd_1m_stretch
     - extracted core
     - dBc
     - -83.19
     - -75.72
     - -82.15
     - -86.36
     - -82.13
     - -
   * - thd_250k_stretch
     - extracted core
     - dBc
     - -77.98
     - -72.33
     - -77.92
     - -78.08
     - -73.76
     - -
   * - phase_step
     - extracted core
     - deg
     - 9.035
     - 9.032
     - 9.02
     - 9.037
     - 9.016
     - -
   * - summation
     - extracted core
     - dB
     - -0.001736
     - -0.004473
     - -0.00138
     - -0.0006921
     - -0.0004328
     - -
   * - beam_typical
     - extracted core
     - dB
     - -0.1
     - -
     - -
     - -
     - -
     - -
   * - beam
     - extracted core
     - dB
     - -0.1
     - -0.4847
     - -0.2407
     - -0.1593
     - -0.5155
     - -
   * - offset_1m
     - extracted core
     - mV
     - -12.34, 13.17
     - -
     - -
     - -
     - -
     - -
   * - offset_250k
     - extracted core
     - mV
     - -26.51, 26.07
     - -
     - -
     - -
     - -
     - -
   * - pm_dm_1m
     - extracted core
     - deg
     - 69.33, 69.33
     - 68.61, 68.61
     - 68, 68
     - 69.8, 69.8
     - 68.54, 68.54
     - -
   * - pm_cm_1m
     - extracted core
     - deg
     - 98.18
     - 103.5
     - 102.2
     - 89.4
     - 85.03
     - -
   * - pm_dm_250k
     - extracted core
     - deg
     - 67.65, 67.65
     - 67.71
     - 66.27
     - 67.29, 67.29
     - 66.74
     - -
   * - pm_cm_250k
     - extracted core
     - deg
     - 89.27
     - 92.49
     - 90.67
     - 84.52
     - 82.01
     - -
   * - startup
     - extracted core
     - us
     - 1.187, 1.828
     - 1.293, 1.748
     - 1.133, 1.985
     - 1.07, 1.618
     - 1.221, 2.074
     - -
   * - power_1m
     - extracted core
     - mW
     - 1.983
     - -
     - -
     - -
     - -
     - -
   * - power_250k
     - extracted core
     - mW
     - 1.052
     - -
     - -
     - -
     - -
     - -
   * - model_agreement
     - model and transistors
     - dB
     - 0.001588
     - 0.05641
     - 0.02595
     - 0.002126
     - 0.001868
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
   * - iq_error_typical
     - extracted I/Q pair with the RTL in Icarus
     - dB
     - -0.3318
     - -
     - -
     - -
     - -
     - -
   * - iq_error
     - extracted I/Q pair with the RTL in Icarus
     - dB
     - -0.3318
     - -0.6843
     - -0.5009
     - -0.5465
     - -0.8866
     - -
   * - iq_quadrature
     - extracted I/Q pair with the RTL in Icarus, identical branches (no mismatch)
     - deg
     - 0.0002116
     - 0.001508
     - -9.68e-08
     - -3.896e-06
     - 3.475e-05
     - -
   * - iq_imbalance
     - extracted I/Q pair with the RTL in Icarus, identical branches (no mismatch)
     - dB
     - 9.309e-06
     - 0.0003696
     - -1.218e-05
     - -5.638e-07
     - 1.062e-06
     - -
   * - iq_image_rejection
     - extracted I/Q pair with the RTL in Icarus, identical branches (no mismatch)
     - dB
     - 114.3
     - 92.04
     - 123.1
     - 146.6
     - 130.2
     - -
   * - iq_power_i
     - extracted I/Q pair with the RTL in Icarus
     - mW
     - 1.982
     - 1.666
     - 1.655
     - 2.341
     - 1.654
     - -
   * - iq_power_q
     - extracted I/Q pair with the RTL in Icarus
     - mW
     - 1.733
     - 1.455
     - 1.445
     - 2.048
     - 1.445
     - -
   * - iq_power
     - extracted I/Q pair with the RTL in Icarus
     - mW
     - 3.715
     - 3.121
     - 3.1
     - 4.389
     - 3.099
     - -
   * - iq_current_i
     - extracted I/Q pair with the RTL in Icarus
     - mA
     - 1.652
     - 1.542
     - 1.532
     - 1.773
     - 1.532
     - -
   * - iq_current_q
     - extracted I/Q pair with the RTL in Icarus
     - mA
     - 1.444
     - 1.347
     - 1.338
     - 1.552
     - 1.338
     - -
   * - iq_current_single
     - extracted I/Q pair with the RTL in Icarus
     - mA
     - 1.647
     - 1.538
     - 1.528
     - 1.768
     - 1.528
     - -
   * - iq_gain_i
     - extracted I/Q pair with the RTL in Icarus
     - dB
     - -0.004594
     - 0.06635
     - -0.04463
     - -0.2136
     - -0.2042
     - -
   * - iq_gain_q
     - extracted I/Q pair with the RTL in Icarus
     - dB
     - -0.004594
     - 0.06635
     - -0.04463
     - -0.2136
     - -0.2042
     - -
   * - beam_phase
     - extracted core
     - deg
     - 5.902
     - -9.553
     - 8.315
     - 16.78
     - 16.19
     - -
   * - tail_headroom
     - extracted core
     - mV
     - 401.2, 476.6
     - 274.3, 274.3, 360.6, 360.6
     - 221.3, 284.9
     - 546.4, 611.5
     - 220.5, 284.1, 284.1
     - -
   * - gain_1m
     - extracted core
     - -
     - 1.58
     - 1.599
     - 1.526
     - 1.533
     - 1.465
     - -
   * - gain_250k
     - extracted core
     - -
     - 1.576
     - 1.591
     - 1.523
     - 1.531
     - 1.462
     - -
   * - cutoff_1m
     - extracted core
     - kHz
     - 1076
     - 776
     - 1149
     - 1517
     - 1510
     - -
   * - cutoff_250k
     - extracted core
     - kHz
     - 254.2
     - 168.3
     - 265
     - 400.4
     - 387.9
     - -
   * - cutoff_ratio
     - extracted core
     - -
     - 0.2362
     - 0.2168
     - 0.2305
     - 0.2639
     - 0.257
     - -
   * - q_1m
     - extracted core
     - -
     - 0.6177
     - 0.6213
     - 0.6347
     - 0.6214
     - 0.6507
     - -
   * - q_250k
     - extracted core
     - -
     - 0.6677
     - 0.6657
     - 0.6835
     - 0.6764
     - 0.6794
     - -
   * - noise_resistor
     - extracted core
     - uV
     - 67.8
     - 84.26
     - 56.22
     - 50.6
     - 48.7
     - -
   * - noise_ota
     - extracted core
     - uV
     - 84.03
     - 99.11
     - 72.05
     - 68.82
     - 68.87
     - -
   * - summing_node
     - extracted core
     - mV
     - 321.3
     - 321.1
     - 321.7
     - 322.2
     - 322.6
     - -
   * - input_pin_current
     - extracted core
     - uA
     - 2.82
     - 1.996
     - 3.067
     - 4.173
     - 4.05
     - -
   * - thd_running_1m
     - extracted core
     - dBc
     - -89.53
     - -76.41
     - -89.11
     - -85.48
     - -90.83
     - -
   * - thd_running_250k
     - extracted core
     - dBc
     - -78.21
     - -74.26
     - -79.75
     - -78.8
     - -76.37
     - -
   * - thd_running_1m_stretch
     - extracted core
     - dBc
     - -89.53
     - -76.41
     - -89.11
     - -85.48
     - -90.83
     - -
   * - thd_running_250k_stretch
     - extracted core
     - dBc
     - -78.21
     - -74.26
     - -79.75
     - -78.8
     - -76.37
     - -
   * - out_of_band_1m
     - extracted core
     - dBc
     - -34.63
     - -37.76
     - -33.99
     - -30.32
     - -31.33
     - -
   * - out_of_band_1m_frequency
     - extracted core
     - MHz
     - 10.1
     - 10.1
     - 10.1
     - 10.1
     - 10.1
     - -
   * - out_of_band_250k
     - extracted core
     - dBc
     - -58.58
     - -59.28
     - -54.76
     - -53.95
     - -51.43
     - -
   * - out_of_band_250k_frequency
     - extracted core
     - MHz
     - 10.1
     - 10.1
     - 10.1
     - 10.1
     - 10.1
     - -
   * - thd_running_edge
     - extracted core
     - dBc
     - -66.65
     - -65.48
     - -65.22
     - -67.81
     - -68.28
     - -
   * - thd_250k_crossing
     - extracted core
     - dBc
     - -
     - -
     - -
     - -
     - -
     - -68.39 (ff_cold temp=105 vdd=1.08)
   * - startup_crossing
     - extracted core
     - us
     - -
     - -
     - -
     - -
     - -
     - 1.186 (ff_cold temp=105 vdd=1.08), 1.532 (ff_cold temp=105 vdd=1.08)
   * - output_common_mode
     - extracted core
     - mV
     - 592, 601.6
     - 592.6, 605.8
     - 588, 592.9
     - 595.7, 602.4
     - 588.1, 592.9
     - -
   * - output_load_line
     - extracted core
     - uA
     - 21.85
     - 20.93
     - 20.79
     - 23.02
     - 20.79
     - -
   * - channel_gain_spread
     - extracted core
     - dB
     - 0.0006658, 0.0162
     - -
     - -
     - -
     - -
     - -
   * - channel_phase_spread
     - extracted core
     - deg
     - 1.211e-05, 0.0001345
     - -
     - -
     - -
     - -
     - -
   * - iq_match_gain_db
     - extracted I/Q pair
     - dB
     - -0.02868, 0.02566
     - -
     - -
     - -
     - -
     - -
   * - iq_match_phase_deg
     - extracted I/Q pair
     - deg
     - -0.3279, 0.2959
     - -
     - -
     - -
     - -
     - -
   * - model_q_1m
     - extracted core
     - -
     - 0.6404
     - 0.6551
     - 0.6633
     - 0.6314
     - 0.6547
     - -
   * - model_q_250k
     - extracted core
     - -
     - 0.6751
     - 0.6773
     - 0.6994
     - 0.6802
     - 0.6908
     - -
   * - model_cutoff_1m
     - extracted core
     - kHz
     - 1105
     - 807.2
     - 1188
     - 1536
     - 1517
     - -
   * - model_noise
     - model and transistors
     - uV
     - 108
     - 130.1
     - 91.39
     - 85.42
     - 84.36
     - -
   * - model_noise_low
     - model and transistors
     - uV
     - 39.83
     - 46.42
     - 34.76
     - 33.3
     - 33.04
     - -
   * - model_running_thd_1m
     - model and transistors
     - dBc
     - -83.26
     - -75.55
     - -82.75
     - -87.04
     - -83.46
     - -
   * - model_running_thd_250k
     - model and transistors
     - dBc
     - -78.33
     - -73.47
     - -78.68
     - -78.63
     - -75.12
     - -
   * - model_iq_error
     - model and transistors
     - dB
     - -0.1011
     - -0.4278
     - -0.2662
     - -0.1568
     - -0.5132
     - -
   * - model_iq_image_rejection
     - model and transistors
     - dB
     - 109.8
     - 92.12
     - 111
     - 107
     - 111.5
     - -

Margins
-------

The rows whose margins the parasitics of the drawn leaves take, worst over the corners of signoff run signoff/skamix.toml (clean-clone CI run of commit d7ddd53, 2026-12-21).
A row with no limit prints its range.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
     - margin
   * - dynamic_range
     - 66 dB
     - 66.75 dB
     - ss_hot
     - 0.746 dB
   * - gain_1m
     - 1.45 to 1.7
     - 1.465
     - ss_cold_bcs
     - 0.0148
   * - model_q_1m
     - 0.6 to 0.85
     - 0.6314
     - ff_cold
     - 0.0314
   * - q_1m
     - none
     - 0.6177 to 0.6507
     - tt, ss_cold_bcs
     - -
   * - pm_dm_1m
     - 55 deg
     - 68 deg
     - ss_cold
     - 13 deg
   * - pm_dm_250k
     - 55 deg
     - 66.27 deg
     - ss_cold
     - 11.3 deg
   * - pm_cm_1m
     - 50 deg
     - 85.03 deg
     - ss_cold_bcs
     - 35 deg
   * - pm_cm_250k
     - 50 deg
     - 82.01 deg
     - ss_cold_bcs
     - 32 deg
