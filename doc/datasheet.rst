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

Every figure in this datasheet names the run that made it and its view. The circuit's figures
come from ``signoff run signoff/skamix.toml`` with all five leaves (commutator arrays, OTA, CMFB,
feedback network and bias block) extracted from their layouts. The model's figures come from
the same run's ``model`` bench, which fits the Verilog-A model to the circuit at each corner, and
from ``make sweep``. The sequence generator's figures are logic runs of its RTL and of its routed
layout. Generated tables and plots name their generator, and ``make datasheet`` remakes them from
the last run.

Block diagram
-------------

::

      inp[k], inn[k] (500 ohm a side)
              |
              v
      +----------------+  sump, sumn   +----------------+  outp, outn
      | commutator x8  |-------------->|      ota       |-------------> ADC (2 pF a side)
      | R1, TG pairs   |  C1 across    | folded cascode |       |
      +----------------+               | and class A    |       |
              ^                        +----------------+       |
              | seq[k]                   ^            ^ cmc     |
      +----------------+      bias lines |       +----+-----+   |
      | seqgen         |     +------+    |       |   cmfb   |<--+ (vcm)
      | seq_i, seq_q   |     | bias |----+       +----------+   |
      +----------------+     +------+                           |
                            ibias, mode                         |
              sump, sumn <------------ fbnet: R2, C1 bank <-----+ (mode)

Blocks
------

.. list-table::
   :header-rows: 1

   * - block
     - contents
   * - commutators (array of eight)
     - R1 of 6.97 kohm rsil a side in nine matched segments, four transmission gates at the
       summing nodes (NMOS 8/0.13 um, 160 ohm), a driver whose two gate phases arrive together:
       two inverters for seqd against one inverter and an always-on transmission gate for seqb
   * - ota
     - PMOS input pair 800/2 um on split tails of 0.32 mA (0.1 mA in the 250 kHz mode), rsil
       degeneration between the sources (shorted by a PMOS switch in the 1 MHz mode), NMOS folded
       cascode, class-A second stage of 32/1 um into 1440/4 um loads of 0.2 mA, 43.6 pF Miller
       capacitors with 900 ohm nulling resistors
   * - cmfb
     - 100 kohm rppd sense with 0.94 pF bypass, NMOS pair (40/1 um) against vcm on short PMOS
       diode loads (16/0.5 um), current output into the common-mode share (about 40 %) of the
       folded-cascode sinks
   * - fbnet
     - R2 of 12 kohm rsil a side, C1 base (48 pF drawn) and the slow-mode cap_cmim bank (180 pF)
       with its 40 um switches
   * - bias
     - NMOS mirror of the 20 uA reference, mode switch that cuts the input stage, the sinks
       and the cmfb to a third, fixed line for the output stage and the cascode bias; the sink
       diode sits under a replica cascode, so the sinks' current tracks over temperature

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

The table below lists every row of ``signoff/skamix.toml`` at every corner, with the view of
each figure. The summary of the main rows, with the corner of the worst value, is at the top of
``README.md``. Both are written by ``doc/tables.py`` from the run's ``values.csv``. Rows marked
``stretch`` in the configuration gate nothing. The stretch rows that are missed are listed in
``signoff/pending`` with their figures.

.. include:: results.rst

Frequency response, cutoff and Q
--------------------------------

.. image:: response.png

Channel gain of all eight channels driven in phase with the sequences frozen at +1 (response
bench), both modes, the four locked corners (``doc/plots.py``). The cutoff follows the rsil corner
and its temperature coefficient, because the feedback pole is R2 C1, and the 1 MHz mode's Q
follows the input pair's gm, which is not degenerated. Rows ``cutoff_1m``, ``cutoff_250k``,
``q_1m``, ``q_250k`` and ``cutoff_ratio`` of the results table give the spread by corner:
in the clean-clone CI run of commit d7ddd53 (every leaf extracted) the 1 MHz mode's cutoff runs
from 776 kHz (ss_hot) to 1517 kHz (ff_cold) and the 250 kHz mode's from 168 kHz (ss_hot) to
400 kHz (ff_cold), with the ratio between the modes at 0.22 to 0.26. Q lies between 0.62 and
0.65 in the 1 MHz mode and between 0.67 and 0.68 in the 250 kHz mode. Only the process part of
this spread could be trimmed at test.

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

Linearity with the sequences running
------------------------------------

The THD rows hold the sequences, as the specification states them. In use the sequences run, and
the summing nodes carry the mixing products of every channel (60 to 75 mV pk-pk at full scale).
Three benches drive the product that way, with all eight channels in phase at 100 mVpp and 5 MHz
sequences.

.. list-table::
   :header-rows: 1

   * - bench
     - input
     - baseband
     - window
     - figure and rows
   * - ``running_1m``
     - 5.1 MHz
     - 100 kHz, 1 MHz mode
     - last 10 us of 16 us
     - ``thd_dbc``, harmonics 2 to 9; ``thd_running_1m`` (at most -60 dBc) and its -70 dBc
       stretch row
   * - ``running_250k``
     - 5.1 MHz
     - 100 kHz, 250 kHz mode
     - last 10 us of 24 us
     - as above; ``thd_running_250k``
   * - ``running_edge``
     - 5.5 MHz
     - 500 kHz, 1 MHz mode
     - last 4 us of 10 us
     - ``hd3_dbc``; stretch row ``thd_running_edge``

The settles (6 us in the 1 MHz mode, 14 us in the 250 kHz mode) were measured at ss_hot, the
slowest corner, as the time after which the window's THD stops moving. The edge bench reads the
third harmonic alone, because the sequences' even harmonics put mixing products of the input on
other multiples of 500 kHz (4.5 MHz is 10 MHz less 5.5 MHz) that no distortion makes. At the band
edge the loop gain is about 1.4, so the class-A stage carries most of the linearity there
(design notes). The running benches take a 2 ns largest step, which reads THD within 0.15 dB of
a 0.5 ns run. In the clean-clone CI run of commit d7ddd53 (every leaf extracted) they read
-76.41 dBc in the 1 MHz mode and -74.26 dBc in the 250 kHz mode at their worst corner, ss_hot,
and -89.53 and -78.21 dBc at tt. The band edge reads -65.22 dBc at worst (ss_cold) and
-66.65 dBc at tt, where the first cut read -55.5 dBc.

Out-of-band products
--------------------

The commutators mix each echo with the odd harmonics of its sequence, so the output carries,
besides the baseband fb = |fin - fseq|, images near the even harmonics of the sequence: first at
2 fseq - fb and 2 fseq + fb (9.9 and 10.1 MHz for fin = 5.1 MHz and fseq = 5 MHz), then near
4 fseq and 6 fseq. The second-order filter takes only about 40 dB off a product a decade above
its cutoff, so the 1 MHz mode passes these images at a few percent of the baseband. The running
benches print the largest line above the mode's band (1 MHz or 250 kHz, up to 50 MHz) against the
100 kHz baseband over the same last period as their THD, and its frequency (stretch rows
``out_of_band_1m`` and ``out_of_band_250k``, every corner).

In the clean-clone CI run of commit d7ddd53 (every leaf extracted) the largest line is the image at
10.1 MHz at every corner of both modes. In the 1 MHz mode it reads -34.6 dBc at tt, -37.8 dBc at
ss_hot, where the cutoff is lowest, and -30.3 dBc at ff_cold, where it is highest. In the
250 kHz mode it reads -58.6 dBc at tt and from -59.3 dBc (ss_hot) to -51.4 dBc (ss_cold_bcs).

A sub-Nyquist ADC that samples the output at fs folds a line at f onto the distance from f to the
nearest multiple of fs. The first images fill 2 fseq - B to 2 fseq + B for a band B, so they stay
out of the band when every multiple of fs lies more than 2 B from 2 fseq (and fs exceeds 2 B).
For fseq = 5 MHz that leaves, in the 1 MHz mode, fs from 6 to 8 MS/s or above 12 MS/s, and in the
250 kHz mode, among others, 2.1 to 2.375, 2.625 to 3.17, 3.5 to 4.75 and 5.25 to 9.5 MS/s or
above 10.5 MS/s (bounds excluded). A rate that divides 2 fseq, such as 2, 2.5 or 5 MS/s, folds
10.1 MHz onto 100 kHz in either mode. The rule moves with fseq, and the images near 4 fseq set the
next limit (20.1 MHz at -52.3 dBc at tt in the 1 MHz mode, 17.7 dB under the first image, in the
tt record of ``running_1m`` of the same run).

Operating point
---------------

The headroom bench prints, at each corner, the source-to-drain voltage of each split tail in
both modes (row ``tail_headroom``, at least 100 mV), the summing-node voltage
(``summing_node``), the current that each input pin returns to its source
(``input_pin_current``) and the output common mode in both modes (``output_common_mode``).
``doc/results.rst`` lists them by corner.

Channel matching
----------------

Gain and phase spread across the eight channels set the sidelobes of the beam. The matching
bench runs 30 fixed-seed mismatch samples at tt in every sign-off run (rows
``channel_gain_spread`` and ``channel_phase_spread``). In the clean-clone CI run of commit
d7ddd53 (every leaf extracted) the largest less the smallest channel gain is 0.016 dB and the
phase spread 1.3e-4 degrees at mean plus three sigma. The channels share one OTA and one pair of
summing nodes, so only the rsil resistors R1 and the switches of each commutator differ. At tt
the same run gives an untrimmed output offset of -12.3 to 13.2 mV in the 1 MHz mode and -26.5 to
26.1 mV in the 250 kHz mode (mean less and plus three sigma), against 90 mV, wider than the
-10.4 to 12.7 mV and -18.9 to 21.9 mV of the commutator with the old driver (commit 7e2ff69,
design notes). The offset bench's records end one microsecond after each mode's settle (2 and
3 us), with a 4 ns largest step. ``make mismatch`` also runs the offset bench at ss_cold and ff_cold
(``doc/mismatch.rst``, last run after commit a891635 with every leaf extracted): three sigma is
at most 13.1 mV in the 1 MHz mode and 26.3 mV in the 250 kHz mode over the three corners.

Behavioural model
-----------------

``model/skamix.va`` is a Verilog-A model of the whole beamformer with the ports of the top level
(``netlist/skamix_model.spice``). OpenVAF compiles it (``make model``), and it uses only
continuous-time constructs. Each sequence pin sets the weight of its channel through a smooth
comparator, w = tanh((v_seq - vdd/2)/vsw) with vsw = 20 mV, and the weighted sum
x = sum of w_k (inp_k - inn_k) drives the biquad of the plan,

    y/x = G / (s^2/(wu p) + s NG/wu + 1),  NG = 1 + 8G,  wu = Q NG wn,  p = wn/(Q NG)

which the model solves as y + u'/wu = G x with u = NG y + y'/p. The sum reaches the biquad through
a pole at 1.6 GHz (tsum = 0.1 ns), because a sum that steps at every sequence edge leaves
integration errors near -85 dBc in the baseband at the 1 ns steps of the running benches. White
noise of density en and 1/f noise of density ef at 1 kHz enter with x, so the output density at
low frequency is their sum, and the output is y - a3 y^3 about vcm. The mode pin selects one of
two parameter sets (G, fn, Q, en, ef, a3) through the same smooth function.

The ``model`` bench fits the parameters at each corner to block runs of the circuit through the
project's own decks: G, fn and Q from the response bench's ``.ac`` over the passband, en and ef
from the noise bench's spectra in both modes (less what the bench's 500 ohm sources give through
the model), so that the model's integrated noise equals the circuit's from 1 kHz to 30 kHz and
from 1 kHz to 1 MHz, and a3 from the third harmonic of the THD benches (100 kHz, sequences held,
0.8 Vpp out). Its sign follows the harmonic's phase, negative where the circuit expands. The
running benches would give the product's own full-scale distortion, but they cost a CI run two
transistor records of 16 and 24 us a corner, and the held record's THD differs from the running
one's, by up to 1.3 dB in the 250 kHz mode and from 1.6 dB below to 7.4 dB above in the 1 MHz
mode (CI run of d7ddd53), so the model's THD on the running stimulus is no prediction of the
circuit's.
The bench then runs the beam bench's stimulus on the circuit and on the model and prints
``amplitude_error_db``, the magnitude of 20 log10 of the ratio of the two 500 kHz baseband
amplitudes (row ``model_agreement``, at most 0.3 dB), and runs both running benches on the model
to print its THD, which rows ``thd_running_1m`` and ``thd_running_250k`` give for the circuit. The fitted Q has a window of its own in both modes (rows
``model_q_1m`` and ``model_q_250k``), so a circuit fault that moves the filter moves a figure of
the model. Those rows read the bench ``model_filter`` (``python3 -m skamix_meas.model filter``),
which fits the same biquad to the response run alone, so that the planted fault reruns a run of
about 25 s a corner instead of the whole model bench: the planted fault ``fbnet_bank_phase`` drives the slow-mode bank from the wrong phase
of mode, in the schematic and in the drawn network alike. The fitted Q of the 1 MHz mode then read
1.302 at tt and 1.323 at ss_hot against a window of 0.6 to 0.85 (``signoff sim`` of
``model_filter`` on a patched copy of the tree, work on top of 0486f88). An earlier run of the
whole model bench on the schematic fault (uncommitted work on top of aed8461) read 1.24 while the
amplitude agreement still held at 0.13 dB, because the model follows the circuit.
``signoff run`` plants the fault in a copy of the project and checks that the row fails.

.. include:: model.rst

In the run of this table the model's baseband amplitude read 0.002 to 0.056 dB from the
circuit's at the five corners (worst at ss_hot), against 0.3 dB. The model's integrated output
noise was within 0.01 % of the circuit's at every corner, both from 1 kHz to 1 MHz and from 1 kHz
to 30 kHz, with the fitted 1/f corner at 27 to 51 kHz in the 1 MHz mode. Its THD on the running
benches read within 1.3 dB of the circuit's in the 250 kHz mode, and from 1.6 dB below to 7.4 dB
above it in the 1 MHz mode, because its cubic comes from the held records. The transistor beam
run (4 us) took 122 to 134 s of CPU time at the five corners, the model's 0.41 to 0.84 s.

Beam pattern
------------

.. image:: beam_pattern.png

``make sweep`` fits the model at tt through the model bench and sweeps the steering delay over
every 5 ns step of the 40-step period of the 5 MHz sequences, in both modes
(``doc/beam_pattern.py``). A plane-wave echo at 5.5 MHz reaches channel k 4k steps late, and
channel k's sequence is delayed by k times the steering step. Each point is the 500 kHz baseband
amplitude against the largest of its mode. The recorded result is ``doc/beam_pattern.txt``.
In the sweep after commit a891635 (the model fitted to the circuit with every leaf extracted) the
main lobe peaks at step 4 (20 ns a channel, the echo's own lag) and
falls by 0.11 dB at step 5, since the ideal peak lies between them at 4.4 steps. The highest
sidelobes read -13.0 dB at step 12 and -12.8 dB at step 37, and every point of both modes lies
within 0.01 dB of the ideal eight-element array factor. In the 250 kHz mode the 500 kHz
baseband sits above the passband, so its amplitudes are about 11 dB lower and its pattern is the
same. The 80 model runs of 16 us took 171 s of CPU time, where the transistors took 117 s for
one 4 us run of the beam bench at tt and the model 0.62 s for the same run (model bench of the
sweep), so the sweep on transistors would take about 10 hours of CPU time (four times 117 s a
run).

.. image:: beam_pattern_iq.png

The same sweep runs the model pair of the I/Q top level (``netlist/skamix_iq_model.spice``, two
instances of the fitted model, the Q one on sequences a quarter period ahead) and writes
``doc/beam_pattern_iq.txt``: the amplitude of I + jQ at +500 kHz against the largest of its
mode, and the image rejection, I + jQ at +500 kHz over I + jQ at -500 kHz. The pattern lies
within 0.01 dB of the ideal array factor in both modes. The image rejection reads 88 to 147 dB
in the 1 MHz mode and 65 to 104 dB in the 250 kHz mode. The two model instances are identical,
so these figures measure only timing and integration residue. The pair's 80 runs took 287 s of
CPU time.

Sequence generator
------------------

``rtl/seqgen.sv`` makes the mixing sequences of the eight channels on the 200 MHz grid, in
phase (seq_i, to the commutators' seq pins) and in quadrature (seq_q, a quarter period ahead,
for the I/Q pair). A phase counter runs over 2N steps of 5 ns for an even
half period N, so the sequences run at 100/N MHz (5 MHz after reset). Channel k with delay d is
high in the cycle after each one in which (phase - d) mod 2N < N, and its Q output is the same
with N/2 steps of lead. All outputs are registered.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - width
     - function
   * - clk
     - in
     - 1
     - 200 MHz clock, one delay step a cycle
   * - rst_n
     - in
     - 1
     - synchronous reset, active low
   * - wr_en
     - in
     - 1
     - write strobe, sampled on the rising edge of clk
   * - wr_addr
     - in
     - 4
     - register address
   * - wr_data
     - in
     - 8
     - register data
   * - seq_i
     - out
     - 8
     - in-phase sequences, bit k to channel k, 1 is weight +1
   * - seq_q
     - out
     - 8
     - quadrature sequences, N/2 steps ahead of seq_i

.. list-table::
   :header-rows: 1

   * - address
     - register
     - reset
     - write
   * - 0 to 7
     - delay of channel k, in 5 ns steps
     - 0
     - Taken if the data is below 2N for both the N in force and a written N not yet taken up.
       Each output of the channel takes it up at its own next edge.
   * - 8
     - half period N
     - 20
     - Bit 0 is cleared. Ignored if the result is 0, or if any delay, written or in use, is 2N or
       more. The phase counter takes it up when it wraps.
   * - 9 to 15
     - none
     -
     - ignored

A new delay never leaves a runt. Each output changes level only at its own rise or fall point,
and only after it has held its level for at least the N in force. It takes up its channel's new
delay at such an edge, so the half period that starts there is stretched by (d_new - d_old)
mod 2N steps and the next edge falls on the new schedule. A change of N is taken up by the phase
counter at its wrap, and every output then lands on the new schedule under the same hold. A
delay change from 19 to 0 at N = 20 thus gives a low half period of 41 steps, where a direct
switch would give one of a single step.

The testbench (``benches/seqgen_tb.sv``, run by ``benches/seqgen.sh`` in Icarus) compares every
output bit in every cycle with a reference model of the sequences written from the rules above,
checks every half period against the N in force when it ends, and checks the quadrature of
settled channels. It drives about 6,000 cycles of directed cases (the runt cases of the design
review among them, writes one cycle before an edge, out-of-range delays, odd and zero N) and
150,000 cycles of fixed-seed random delay and N writes, and resets the design twice, once in the
middle of the run. Any output bit that is unknown in a cycle from the first reset on counts in
``unknown_outputs``. In ``signoff run`` at commit 12a2bdf it reported no failures and no unknown
outputs. The planted fault ``seqgen_delay_at_once``, which takes a new delay up as soon as it is
written, gave 902,769 failures in a scratch run (the design notes).

``flow/seqgen.sh`` takes the RTL through the stock OpenROAD flow of the kit's ``ihp-sg13g2``
platform at 200 MHz, repaired and timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
corners with a 5 % derate on every delay. The write port's inputs arrive 30 % of the period
after the clock and the sequences must leave 20 % of the period before the next one, into
10 fF. In the same run the routed block held 4,459 logic cells after synthesis (64,034 um2
after repair, 48 % of a 367 by 367 um core), with no route or antenna violation. Setup slack
was 0.367 ns at the slow corner (2.19 ns at the fast one) and hold slack 0.081 ns at the fast
corner (0.114 ns at the slow one). The flow took about 9 minutes on three cores inside CI. It
reads one parasitics file extracted at nominal RC for both corners, so the derate is the only
margin for wiring spread.

I/Q pair
--------

``netlist/skamix_iq.spice`` holds two beamformers on the same eight echo pins. Each branch has
its own commutator array, OTA, CMFB and feedback network, and the Q branch's commutators take
sequences a quarter period ahead of the I branch's. One bias block feeds both branches, because
a bias block each on one reference pin would split the 20 uA between two mirror diodes and run
both branches at half bias. Each echo pin feeds two R1 pairs, so each branch sees twice the
source resistance. The arrays of the I/Q pair (``commutators_iq``) have R1 500 ohm shorter a
side, which restores each branch's gain and filter to those of the single beamformer at tt.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - inp0..7, inn0..7
     - echoes, shared by both branches
   * - seqi0..7, seqq0..7
     - sequences of the I and Q branches (the generator's seq_i and seq_q)
   * - mode, ibias, vcm
     - as for the single beamformer; one 20 uA reference serves both branches
   * - outip, outin, outqp, outqn
     - I and Q outputs, 2 pF a side each
   * - vddi, vddq, vss
     - supply of the I branch with the bias block, supply of the Q branch, ground; vddi and
       vddq must be at one level, because the bias lines are referred to vddi

The ``iq`` bench co-simulates the pair with the sequence generator's RTL in Icarus (ngspice's
d_cosim, ``benches/seqgen_cosim.sv`` as the wrapper with the timescale), clocked at 200 MHz by a
digital oscillator. After reset the bench writes the eight steering delays (4k steps for channel
k) through the generator's write port, and the generator's outputs reach the transistors through
dac bridges with 100 ps edges and 50 ohm a line. A plane-wave echo at 5.5 MHz and 50 mVpp arrives
at channel k 4k steps late, in the 1 MHz mode. After a 2 us settle, measured at ss_hot, the bench
fits one 2 us period of the 500 kHz baseband of both branches and forms I + jQ. It prints the
amplitude of I + jQ at +500 kHz against the ideal mixer-beamformer (``error_db``, the reference
of the beam rows), the quadrature error (I's baseband phase less Q's, less 90 degrees), the gain
imbalance 20 log10(|Q|/|I|), and the image rejection, I + jQ at +500 kHz over I + jQ at -500 kHz,
where an echo at 4.5 MHz would land. A short part of the same deck holds every sequence and
compares each branch's gain and supply current with a single beamformer's at the same corner.

In the clean-clone CI run of commit d7ddd53 (every leaf extracted) ``error_db`` reads -0.332 dB
at tt and -0.887 dB at worst (ss_cold_bcs), the quadrature error is within 0.0015 degrees
(ss_hot), the gain imbalance within 0.00037 dB (ss_hot) and the image rejection at least
92.0 dB (ss_hot). Each branch's gain against the single beamformer's reads -0.007 dB at tt,
+0.166 dB at ss_hot and -0.261 dB at ff_cold (10 kHz). With the sequences held, the I branch with
the bias block draws 1.6466 mA at tt against 1.6470 mA for the single beamformer, and the Q
branch 1.4393 mA, the bias block and reference less, so both branches run at full bias. The
bench's runs took 13 to 15 minutes each in that CI run, and a copy of the tt run of the CI run of
fa6f0c4 took 741 s of CPU time alone.

The two branches of the co-simulation are drawn from one netlist, so quadrature error, imbalance
and image rejection carry no mismatch there. The ``iq_match`` bench gives the branches' mismatch
from a frozen-switch ``.ac`` of the pair at 500 kHz, both sequences held, with 30 mismatch samples
at tt (stretch rows ``iq_match_gain_db`` and ``iq_match_phase_deg``). In the same run the gain
difference reads -0.029 to 0.026 dB and the phase difference -0.33 to 0.30 degrees (mean less and
plus three sigma), which together would leave about 50 dB of image rejection.

The specification's power rows judge one beamformer, the block that it describes, and the I/Q
pair is two such blocks, so the pair's power is printed with no limit (stretch rows
``iq_power_i``, ``iq_power_q`` and ``iq_power``). At tt the I branch with the bias block and the
reference takes 1.982 mW and the Q branch 1.733 mW, 3.715 mW for the pair, in the 1 MHz mode with
the sequences running. Over the five corners the pair takes 3.10 to 4.39 mW (ff_cold highest).

Layout and area
---------------

.. image:: layout_ota.png

The OTA (above) and the CMFB (``layout_cmfb.png``) are drawn by ``layout/ota.tcl`` and
``layout/cmfb.tcl``.

.. image:: layout_commutators.png

The commutator array (above) is drawn by ``layout/commutators.tcl``, a channel a unit cell and
eight cells side by side. Each channel's two R1 stand as nine matched rsil segments each (1 um
wide, 110.4 um long, dummy segments at the ends) in the upper part. Below them the straight and
cross switches of each summing node are mirrored about the axis between the sump and sumn buses,
which run through every cell, so that the gate charge of the two pairs cancels, and the driver
sits at the bottom beside the sequence pins. Grounded metal rails keep the sequence and phase
lines off the input and summing-node wiring. The I/Q pair's array is the same script with R1's
segments 102.4 um long.

.. image:: layout_fbnet.png

The feedback network (above) is drawn by ``layout/fbnet.tcl``. C1 and the slow-mode bank share
one 40 by 50 um cap_cmim unit, 8 units a side for C1 and 30 for the bank, in an 8 by 10 array
with C1 in the two middle rows. The units of each pair alternate as a checkerboard, so the two
plate orientations of C1 (and of the bank) share one centre and sump and sumn (bp and bn) see the
same bottom-plate and wiring load, and a ring of 5 um dummy units on vss surrounds the array.
Each R2 stands as four rsil segments at the left, placed A B B A A B B A between end dummies.
The bank switches and their park devices are mirrored about the array's axis, and the mode
inverter sits at the bottom corner, away from the summing nodes.

.. image:: layout_bias.png

The bias block (above) is drawn by ``layout/bias.tcl`` in six rows, each mirrored about one axis
with dummies at its ends: the input row (the 20 uA diode nref, both mode legs and the output load
line's mirror no, common-centroid, with the mode switch beside the slow leg), the nx mirror, the
sink line, and the three PMOS rows (ps with pns, pt with px and pnt, po with pnc). nref, both mode
legs, no, nx and nx2 are split into two fingers for the common centroid, at the schematic's
widths. The five bias lines leave on the top edge toward the OTA.

Areas from signoff's ``area_um2`` figures of ``signoff run signoff/core.toml`` in the clean-clone
CI run of commit d7ddd53:

.. list-table::
   :header-rows: 1

   * - cell
     - size
     - area
   * - ota
     - 312.8 by 389.3 um
     - 121,773 um2
   * - cmfb
     -
     - 5,119 um2
   * - commutators
     - 321.2 by 149.8 um
     - 48,103 um2
   * - fbnet
     - 501.7 by 442.8 um
     - 222,140 um2
   * - bias
     - 153.6 by 73.7 um
     - 11,326 um2
   * - drawn cells of one beamformer
     -
     - 408,461 um2 (0.408 mm2)
   * - commutators_iq (I/Q pair)
     - 321.2 by 141.8 um
     - 45,533 um2

The drawn core holds 227,450 um2 of MIM (feedback network 168,100 um2 with its dummies, OTA
58,100 um2, CMFB 1,250 um2), over the kit's recommended total of 174,800 um2 a chip. signoff's
drc reports it and ``signoff/pending`` keeps it open (Limitations).

Limitations
-----------

The filter cutoff moves with the rsil corner and temperature (about 0.8 to 1.6 MHz in the
1 MHz mode), which the beam rows accept but a broadband echo near 1 MHz would see. The stretch
row of dynamic range (69 dB) is missed at ss_hot and tt and listed in ``signoff/pending`` with
its figures. The THD stretch rows (-70 dBc) are met in both modes at every corner of the
sign-off, with the sequences held and running. At three crossings of the low supply and the hot
end outside CI the 250 kHz mode reads -68.4 to -69.9 dBc (``doc/crossings.rst``, every leaf
extracted). At full scale the third harmonic of a baseband at the upper end of the band reads
-65.5 dBc, because the loop gain there is small.

The core's MIM area is over the kit's recommended total a chip (MIM.gR), a rule that no drawing
of this circuit meets: the feedback network and the OTA's compensation need 211,350 um2 without a
dummy. A chip that holds the block must clear it with the foundry, or a later circuit must carry
less capacitance (design notes).

The model is fitted over the passband of each mode. It leaves out the commutators' finite edges
and the summing-node ripple, and its noise acts in ``.noise`` only, because ngspice's devices
are silent in transient. Its cubic term reproduces the third harmonic of the 100 kHz baseband
with the sequences held, so it reads high against the running circuit in the 1 MHz mode and does
not reproduce the larger third harmonic at the band edge. In the 250 kHz mode the 500 kHz baseband of the beam stimulus lies
above the passband, where the fitted biquad reads 0.25 dB above the circuit (response at tt), so
the model's absolute amplitude there is less certain than its pattern.

The sequence generator ignores a write that would leave a delay at 2N or more, without a flag,
so the controller must order its writes (delays down before N down).

In the I/Q pair each branch's R1 is 500 ohm shorter so that the echo source that the two branches
share leaves each branch's gain at the single beamformer's. The 500 ohm source does not follow
the rsil corner or temperature, so this holds at tt only: a branch's gain against the single
beamformer's moves from +0.17 dB at ss_hot to -0.26 dB at ff_cold at 10 kHz. Both branches move
together, so the I/Q rows do not see it.
