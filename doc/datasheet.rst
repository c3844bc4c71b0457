skamix datasheet
================

skamix is an eight-channel mixer-based subarray beamformer for the receive path of an industrial
phased-array ultrasonic flaw detector. Each echo passes through 500 ohm of VGA source resistance
and an rsil resistor R1 into a transmission-gate cross-over pair, which connects it straight or
crossed to the summing nodes of one fully differential two-stage OTA as its sequence bit is 1 or
0. The OTA, the feedback resistors R2 and the summing-node capacitor C1 form an active-Gm-RC
biquad whose second pole is the OTA's own unity-gain frequency. The output is the low-pass of the
sequence-weighted sum of the inputs, with a gain of R2/R1 (about pi/2) a channel, so eight
in-phase 100 mVpp channels mixed by square waves reach 0.8 Vpp.

Every figure in this datasheet was made by ``signoff run signoff/skamix.toml`` with the OTA and
CMFB extracted from their layouts and the commutators, feedback network and bias block as
schematics; ``doc/results.rst`` lists each one by corner and names the run, and ``make plots``
(``doc/plots.py``) drew the plots from that run's folders. The Verilog-A model is not built, so
model agreement is not reported.

Blocks
------

.. list-table::
   :header-rows: 1

   * - block
     - contents
   * - commutator (x8)
     - R1 of 6.9 kohm rsil a side, four transmission gates at the summing nodes (NMOS 8/0.13 um,
       160 ohm), two-inverter driver making seq and its complement
   * - ota
     - PMOS input pair 800/2 um on split 0.33 mA tails, rsil degeneration between the sources
       (shorted by a PMOS switch in the 1 MHz mode), NMOS folded cascode, class-A second stage
       of 0.11 mA into 1440/4 um loads of 0.13 mA, 45 pF Miller capacitors with 900 ohm nulling
       resistors
   * - cmfb
     - 100 kohm rppd sense with 0.94 pF bypass, NMOS pair (40/1 um) against vcm on short PMOS
       diode loads (16/0.5 um), current output into the common-mode share (about 40 %) of the
       folded-cascode sinks
   * - fbnet
     - R2 of 12 kohm rsil a side, C1 base and the slow-mode cap_cmim bank with its switches
   * - bias
     - NMOS mirror of the 20 uA reference, mode switch that halves the input stage, the sinks
       and the cmfb, fixed line for the output stage and the cascode bias; the sink diode sits
       under a replica cascode, so the sinks' current tracks over temperature

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - level
     - function
   * - inp0..7, inn0..7
     - in
     - 0.3 V common mode, up to 100 mVpp differential, 500 ohm source
     - echoes from the VGA; each pin returns about 3 uA to its source (summing node at 0.32 V)
   * - seq0..7
     - in
     - 1.2 V CMOS, 200 MHz grid
     - mixing sequence, 1 is weight +1
   * - mode
     - in
     - 1.2 V CMOS
     - 1 selects the 1 MHz baseband, 0 the 250 kHz baseband
   * - ibias
     - in
     - 20 uA into the pin
     - bias reference
   * - vcm
     - in
     - 0.6 V, high impedance
     - output common-mode reference
   * - outp, outn
     - out
     - 0.6 V common mode, 0.8 Vpp differential full scale
     - to the ADC, 2 pF a side
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     -

Operating conditions of the benches
-----------------------------------

Inputs are driven through 500 ohm a side at 0.3 V, sequences and mode through 50 ohm with 100 ps
edges on the 200 MHz grid, vcm through 1 kohm, ibias from 20 uA with 1 Mohm in parallel, and each
output is loaded with 2 pF. Tones are coherent with their records. The corners are tt (1.2 V,
27 C), ss_hot (1.08 V, 105 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C), with the
rsil and cap_cmim corners that go with them, and the project corner ss_cold_bcs (ss, 1.08 V,
-40 C, bcs passives), the worst crossing for THD in the 250 kHz mode (``doc/crossings.rst``).
Noise is an estimate: ngspice has no periodic noise
analysis, so the bench takes the mean of ``.noise`` in the two frozen switch states.

Results
-------

The main figures, their limits and the corner of the worst value are in the results table of
``README.md``; ``doc/results.rst`` has every figure at every corner. Both are written by
``doc/tables.py`` from the run's ``values.csv``.

Frequency response
------------------

.. image:: response.png

Channel gain of all eight channels driven in phase with the sequences frozen at +1 (response
bench), both modes, the four locked corners. The cutoff follows the rsil corner and its temperature
coefficient, because the feedback pole is R2 C1, and the 1 MHz mode's Q follows the input pair's
gm, which is not degenerated. The cutoff ratio between the modes and the fitted Q are printed
as figures with no limit.

Noise
-----

.. image:: noise.png

Differential output noise density in the 1 MHz mode, sequences frozen at +1. The resistor and
transistor shares of the 1 kHz to 1 MHz output noise are printed by the noise bench
(``resistor_uv``, ``ota_uv``).

Steered beam
------------

.. image:: beam.png

Differential output of the beam bench at tt: a 5.5 MHz echo at 50 mVpp on every channel, channel
k and its 5 MHz sequence delayed by 4k steps of 5 ns, gives a 500 kHz baseband.

Operating point
---------------

The headroom bench prints, at each corner, the source-to-drain voltage of each split tail in
both modes (row ``tail_headroom``, at least 100 mV), the summing-node voltage
(``summing_node``), the current that each input pin returns to its source
(``input_pin_current``) and the output common mode in both modes (``output_common_mode``).
``doc/results.rst`` lists them by corner.

Layout and area
---------------

.. image:: layout_ota.png

The OTA (above) and the CMFB (``layout_cmfb.png``) are drawn by ``layout/ota.tcl`` and
``layout/cmfb.tcl``. The OTA measures 312.8 by 396.8 um
(0.124 mm2), of which the Miller capacitors take the lower half, and the CMFB 5119 um2 (signoff's
``area_um2`` figures of ``signoff run signoff/core.toml`` at commit 9a4ff15). The commutators,
the feedback network and the bias block are not drawn; the schematic holds 0.14 mm2 of cap_cmim
in C1 and its bank.

Limitations
-----------

The filter cutoff moves with the rsil corner and temperature (about 0.8 to 1.6 MHz in the
1 MHz mode), which the beam rows accept but a broadband echo near 1 MHz would see. The stretch
rows of dynamic range (69 dB) and of THD in the 250 kHz mode (-70 dBc) are missed and listed in
``signoff/pending`` with their figures. The commutators, the feedback network and the bias block
are not drawn, so their wiring is an estimate.
