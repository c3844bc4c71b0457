.. model: written by doc/model_table.py from signoff run signoff/skamix.toml (clean-clone CI run of commit d7ddd53, 2026-12-21); do not edit by hand

Model parameters by corner
--------------------------

Every figure below was printed by the model bench of signoff run signoff/skamix.toml (clean-clone CI run of commit d7ddd53, 2026-12-21). The bench fits G, the natural
frequency and Q to the response of the circuit over its passband. The white output density
en and the 1/f density ef at 1 kHz are fitted to the circuit's noise spectra in both switch
states, less what the bench's own 500 ohm sources give through the model, so that the model's
integrated output noise equals the circuit's from 1 kHz to 30 kHz and from 1 kHz to 1 MHz. The
cubic coefficient a3 is fitted to the third harmonic of the THD benches (100 kHz on all eight
channels with the sequences held, 0.8 Vpp out), over the two periods that those benches measure,
and is negative where the circuit expands. That record costs far less CPU time than a running
bench, and its THD reads up to 6 dB above the running figure, so the model's THD on the running
stimulus errs high. The bench then runs the model and the circuit on the beam stimulus, and the
model alone on both running benches, whose transistor figures are the rows thd_running_1m and
thd_running_250k of the same run. Every leaf of the circuit is extracted.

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
     - 1.599
     - 1.527
     - 1.533
     - 1.465
   * - cutoff, 1 MHz mode
     - kHz
     - 1105
     - 807.2
     - 1188
     - 1536
     - 1517
   * - Q, 1 MHz mode
     - -
     - 0.6404
     - 0.6551
     - 0.6633
     - 0.6314
     - 0.6547
   * - output noise density, 1 MHz mode
     - nV/rtHz
     - 101.1
     - 133.4
     - 82.83
     - 74.63
     - 73.28
   * - 1/f output noise density at 1 kHz, 1 MHz mode
     - nV/rtHz
     - 613.5
     - 691.5
     - 542.8
     - 525.9
     - 522.8
   * - 1/f corner, 1 MHz mode
     - kHz
     - 36.83
     - 26.86
     - 42.95
     - 49.65
     - 50.9
   * - cubic coefficient, 1 MHz mode
     - 1/V2
     - 0.001732
     - 0.004069
     - 0.001951
     - 0.001203
     - 0.001956
   * - G, 250 kHz mode
     - -
     - 1.576
     - 1.591
     - 1.523
     - 1.531
     - 1.462
   * - cutoff, 250 kHz mode
     - kHz
     - 256.6
     - 170.6
     - 270.3
     - 402.3
     - 393.4
   * - Q, 250 kHz mode
     - -
     - 0.6751
     - 0.6773
     - 0.6994
     - 0.6802
     - 0.6908
   * - output noise density, 250 kHz mode
     - nV/rtHz
     - 239.8
     - 335.9
     - 195.3
     - 164.9
     - 156.5
   * - 1/f output noise density at 1 kHz, 250 kHz mode
     - nV/rtHz
     - 1077
     - 1260
     - 945.7
     - 866.6
     - 801.3
   * - 1/f corner, 250 kHz mode
     - kHz
     - 20.18
     - 14.07
     - 23.45
     - 27.63
     - 26.21
   * - cubic coefficient, 250 kHz mode
     - 1/V2
     - 0.003149
     - 0.006013
     - 0.003168
     - 0.003114
     - 0.005114
   * - output noise 1 kHz to 1 MHz, transistors
     - uV
     - 108
     - 130.1
     - 91.38
     - 85.42
     - 84.35
   * - output noise 1 kHz to 1 MHz, model
     - uV
     - 108
     - 130.1
     - 91.39
     - 85.42
     - 84.36
   * - output noise 1 kHz to 30 kHz, transistors
     - uV
     - 39.82
     - 46.42
     - 34.76
     - 33.3
     - 33.04
   * - output noise 1 kHz to 30 kHz, model
     - uV
     - 39.83
     - 46.42
     - 34.76
     - 33.3
     - 33.04
   * - THD with the sequences held, 1 MHz mode, transistors
     - dBc
     - -83.19
     - -75.72
     - -82.15
     - -86.36
     - -82.13
   * - THD with the sequences running, 1 MHz mode, model
     - dBc
     - -83.26
     - -75.55
     - -82.75
     - -87.04
     - -83.46
   * - THD with the sequences held, 250 kHz mode, transistors
     - dBc
     - -77.98
     - -72.33
     - -77.92
     - -78.08
     - -73.76
   * - THD with the sequences running, 250 kHz mode, model
     - dBc
     - -78.33
     - -73.47
     - -78.68
     - -78.63
     - -75.12
   * - beam baseband amplitude, transistors
     - mV
     - 189.8
     - 181.6
     - 186.8
     - 188.5
     - 181
   * - beam baseband amplitude, model
     - mV
     - 189.8
     - 182.8
     - 186.2
     - 188.6
     - 181
   * - amplitude error
     - dB
     - 0.001588
     - 0.05641
     - 0.02595
     - 0.002126
     - 0.001868
   * - CPU time of the 4 us beam run, transistors
     - s
     - 129.1
     - 124.4
     - 133.5
     - 122.3
     - 123.7
   * - CPU time of the 4 us beam run, model
     - s
     - 0.4332
     - 0.8396
     - 0.5823
     - 0.4136
     - 0.4221
