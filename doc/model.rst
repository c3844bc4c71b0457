.. model: written by doc/model_table.py from signoff run signoff/skamix.toml (commit 12a2bdf, 2026-12-20); do not edit by hand

Model parameters by corner
--------------------------

Every figure below was printed by the model bench of signoff run signoff/skamix.toml (commit 12a2bdf, 2026-12-20). The bench fits G, the natural
frequency and Q to the response of the circuit over its passband, the output noise density
to the circuit's integrated noise less what the bench's own 500 ohm sources give through the
model, and the cubic coefficient to the third harmonic of the THD benches. It then runs the
model and the circuit on the beam stimulus. The circuit has its OTA and CMFB extracted.

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ss_cold_bcs
   * - G, 1 MHz mode
     - -
     - 1.576
     - 1.594
     - 1.523
     - 1.532
     - 1.464
   * - cutoff, 1 MHz mode
     - kHz
     - 1062
     - 777.1
     - 1144
     - 1474
     - 1458
   * - Q, 1 MHz mode
     - -
     - 0.6527
     - 0.6606
     - 0.6738
     - 0.6545
     - 0.6874
   * - output noise density, 1 MHz mode
     - nV/rtHz
     - 113.8
     - 147.7
     - 94.49
     - 86.49
     - 85.01
   * - cubic coefficient, 1 MHz mode
     - 1/V2
     - 0.003067
     - 0.00503
     - 0.003497
     - 0.003355
     - 0.005276
   * - G, 250 kHz mode
     - -
     - 1.565
     - 1.577
     - 1.514
     - 1.524
     - 1.456
   * - cutoff, 250 kHz mode
     - kHz
     - 250.5
     - 165.7
     - 262
     - 393.3
     - 384.1
   * - Q, 250 kHz mode
     - -
     - 0.6665
     - 0.6627
     - 0.6785
     - 0.6761
     - 0.6765
   * - output noise density, 250 kHz mode
     - nV/rtHz
     - 327.9
     - 463.3
     - 275.2
     - 219.9
     - 207.3
   * - cubic coefficient, 250 kHz mode
     - 1/V2
     - 0.00815
     - 0.00949
     - 0.01036
     - 0.0106
     - 0.01745
   * - output noise 1 kHz to 1 MHz, transistors
     - uV
     - 106.8
     - 128.4
     - 90.39
     - 84.97
     - 84.07
   * - output noise 1 kHz to 1 MHz, model
     - uV
     - 106.8
     - 128.4
     - 90.38
     - 84.96
     - 84.06
   * - beam baseband amplitude, transistors
     - mV
     - 187.6
     - 178.9
     - 184.8
     - 187.5
     - 180.5
   * - beam baseband amplitude, model
     - mV
     - 189.4
     - 180.8
     - 185.9
     - 189
     - 182.1
   * - amplitude error
     - dB
     - 0.08176
     - 0.09182
     - 0.05201
     - 0.0689
     - 0.07501
   * - CPU time of the 6 us beam run, transistors
     - s
     - 119.1
     - 107.9
     - 113.8
     - 123.8
     - 109.9
   * - CPU time of the 6 us beam run, model
     - s
     - 0.4019
     - 0.3701
     - 0.4284
     - 0.6529
     - 0.4702
