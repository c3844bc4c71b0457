.. model: written by doc/model_table.py from signoff run signoff/skamix.toml (commit 7e2ff69, 2026-12-20); do not edit by hand

Model parameters by corner
--------------------------

Every figure below was printed by the model bench of signoff run signoff/skamix.toml (commit 7e2ff69, 2026-12-20). The bench fits G, the natural
frequency and Q to the response of the circuit over its passband. The white output density
en and the 1/f density ef at 1 kHz are fitted to the circuit's noise spectra in both switch
states, less what the bench's own 500 ohm sources give through the model, so that the model's
integrated output noise equals the circuit's from 1 kHz to 30 kHz and from 1 kHz to 1 MHz. The
cubic coefficient a3 is fitted to the third harmonic of the running benches (5.1 MHz on all
eight channels against 5 MHz sequences, 100 kHz baseband), over the last 10 us of the record
after the settle of each mode, and is negative where the circuit expands. The bench then runs the
model and the circuit on the beam stimulus and on both running benches. The circuit has its
OTA and CMFB extracted.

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
     - 1.58
     - 1.598
     - 1.525
     - 1.535
     - 1.467
   * - cutoff, 1 MHz mode
     - kHz
     - 1106
     - 808.3
     - 1191
     - 1536
     - 1518
   * - Q, 1 MHz mode
     - -
     - 0.6365
     - 0.6517
     - 0.6604
     - 0.6267
     - 0.6501
   * - output noise density, 1 MHz mode
     - nV/rtHz
     - 101
     - 133.2
     - 82.68
     - 74.59
     - 73.24
   * - 1/f output noise density at 1 kHz, 1 MHz mode
     - nV/rtHz
     - 614
     - 691.5
     - 542.9
     - 527
     - 523.8
   * - 1/f corner, 1 MHz mode
     - kHz
     - 36.99
     - 26.96
     - 43.12
     - 49.91
     - 51.16
   * - cubic coefficient, 1 MHz mode
     - 1/V2
     - 0.001126
     - 0.003699
     - 0.001027
     - -0.001208
     - 0.000873
   * - G, 250 kHz mode
     - -
     - 1.576
     - 1.59
     - 1.522
     - 1.534
     - 1.464
   * - cutoff, 250 kHz mode
     - kHz
     - 254.8
     - 170.2
     - 269.2
     - 398
     - 390.8
   * - Q, 250 kHz mode
     - -
     - 0.6697
     - 0.6743
     - 0.6954
     - 0.6731
     - 0.6846
   * - output noise density, 250 kHz mode
     - nV/rtHz
     - 239.1
     - 334.5
     - 194.7
     - 164.4
     - 156.3
   * - 1/f output noise density at 1 kHz, 250 kHz mode
     - nV/rtHz
     - 1069
     - 1252
     - 939.4
     - 858.7
     - 798.3
   * - 1/f corner, 250 kHz mode
     - kHz
     - 19.99
     - 14.02
     - 23.29
     - 27.27
     - 26.1
   * - cubic coefficient, 250 kHz mode
     - 1/V2
     - 0.002958
     - 0.00533
     - 0.002614
     - 0.003077
     - 0.004194
   * - output noise 1 kHz to 1 MHz, transistors
     - uV
     - 107.8
     - 129.9
     - 91.24
     - 85.37
     - 84.3
   * - output noise 1 kHz to 1 MHz, model
     - uV
     - 107.8
     - 129.9
     - 91.24
     - 85.37
     - 84.3
   * - output noise 1 kHz to 30 kHz, transistors
     - uV
     - 39.84
     - 46.4
     - 34.75
     - 33.36
     - 33.09
   * - output noise 1 kHz to 30 kHz, model
     - uV
     - 39.85
     - 46.4
     - 34.75
     - 33.36
     - 33.09
   * - THD with the sequences running, 1 MHz mode, transistors
     - dBc
     - -86.47
     - -76.26
     - -88.03
     - -86.38
     - -89.67
   * - THD with the sequences running, 1 MHz mode, model
     - dBc
     - -86.75
     - -76.26
     - -87.88
     - -86.86
     - -89.88
   * - THD with the sequences running, 250 kHz mode, transistors
     - dBc
     - -78.93
     - -74.6
     - -80.35
     - -78.72
     - -76.81
   * - THD with the sequences running, 250 kHz mode, model
     - dBc
     - -78.92
     - -74.56
     - -80.35
     - -78.7
     - -76.79
   * - beam baseband amplitude, transistors
     - mV
     - 189.3
     - 180.9
     - 186.4
     - 188.4
     - 180.9
   * - beam baseband amplitude, model
     - mV
     - 189.6
     - 182.4
     - 185.9
     - 188.6
     - 181
   * - amplitude error
     - dB
     - 0.01313
     - 0.07332
     - 0.02079
     - 0.01291
     - 0.004185
   * - CPU time of the 6 us beam run, transistors
     - s
     - 143.3
     - 132.9
     - 133.5
     - 139.6
     - 139
   * - CPU time of the 6 us beam run, model
     - s
     - 0.5845
     - 0.6904
     - 0.6759
     - 0.7179
     - 0.7699
