.. model: written by doc/model_table.py from signoff run signoff/skamix.toml (commit 12a2bdf, 2026-12-20); do not edit by hand

Model parameters by corner
--------------------------

The bench fits G, the natural frequency and Q to the response of the circuit over its passband.
The white output density en and the 1/f density ef at 1 kHz are fitted to the circuit's noise
spectra in both switch states, less what the bench's own 500 ohm sources give through the model,
so that the model's integrated output noise equals the circuit's from 1 kHz to 30 kHz and from
1 kHz to 1 MHz. The corner frequency printed beside them is where the two densities meet. A
spectrum without excess noise at low frequency gets ef = 0 and en is fitted over the wide band
alone. The cubic coefficient a3 is fitted to the third harmonic of the running benches (5.1 MHz
on all eight channels against 5 MHz sequences, 100 kHz baseband), over the last 10 us of the
record after the 12 us settle. Its magnitude reproduces the third harmonic, and it is negative
where the harmonic's phase shows that the circuit expands. The bench then runs the model and the
circuit on the beam stimulus and on both running benches, and prints the THD of each. The
circuit has its OTA and CMFB extracted.

The model's sequence-weighted sum settles through a pole at 1.6 GHz (parameter tsum, 0.1 ns).
Without it the simulator's 1 ns steps on the running benches leave an integration error near
-85 dBc at every harmonic of the baseband.

.. list-table:: Figures printed by the model bench
   :header-rows: 1

   * - figure
     - unit
     - meaning
   * - ``ef_1m_nv``, ``ef_250k_nv``
     - nV/rtHz
     - fitted 1/f output density at 1 kHz
   * - ``fc_1m_khz``, ``fc_250k_khz``
     - kHz
     - 1/f corner of the fitted densities
   * - ``noise_low_uv``, ``model_noise_low_uv``
     - uV
     - output noise from 1 kHz to 30 kHz, 1 MHz mode, transistors and model
   * - ``noise_250k_uv``, ``noise_low_250k_uv`` and their ``model_`` pairs
     - uV
     - the same from 1 kHz to 1 MHz and 1 kHz to 30 kHz, 250 kHz mode
   * - ``hd3_1m_dbc``, ``hd3_250k_dbc``
     - dBc
     - third harmonic of the transistors' running bench, which a3 reproduces
   * - ``running_thd_1m_dbc``, ``model_running_thd_1m_dbc``
     - dBc
     - THD of the running bench, 1 MHz mode, transistors and model
   * - ``running_thd_250k_dbc``, ``model_running_thd_250k_dbc``
     - dBc
     - the same, 250 kHz mode

The table below was printed by the model bench of signoff run signoff/skamix.toml (commit 12a2bdf,
2026-12-20), before the flicker term and the fit to the running benches. Its noise densities were
fitted to 1 kHz to 1 MHz alone with no 1/f term, and its cubic coefficients come from the
held-sequence THD benches (thd_1m and thd_250k). It has not been rerun at every corner since.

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
