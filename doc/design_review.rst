Design review
=============

The plan was reviewed before any circuit existed by working concrete failing cases through it.
A second set of cases was read from the plan and the specification later and is entered below
as C1 to C3. Each case was then checked against the circuit, and the table gives the fix and the
run that now covers it. Runs named "signoff" are ``signoff run signoff/skamix.toml``, whose rows
live in ``signoff/skamix.toml`` and the locked limits file.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With one common tail, the slow-mode degeneration (about 1.3 kohm) drops 165 mV at
       ss_cold and leaves the tail about 80 mV, out of saturation.
     - serious
     - Split tails, one a side, with the degeneration between the two sources, so it carries
       no DC current.
     - ``headroom`` bench, row ``tail_headroom`` (at least 100 mV, every corner, both
       modes); the 250 kHz rows at ss_cold.
   * - R2
     - Sink and source offsets refer to the input through gm_sink/Gm, which is 2.8 times larger
       in the 250 kHz mode; 66 um2 sinks give 142 mV at 3 sigma.
     - serious
     - Offset budgeted in the 250 kHz mode. Sinks are 840 um2 and sources 720 um2, both
       near 0.3 V overdrive.
     - ``offset`` bench, rows ``offset_250k`` and ``offset_1m`` (30 samples, 3 sigma).
   * - R3
     - A delay update of the sequence generator can leave a one-step runt pulse.
     - serious
     - Each channel takes a new delay at its own next edge and stretches that half period.
     - ``seqgen`` bench (row ``seqgen_bench``), which asserts the shortest half period across
       delay and N changes; fault ``seqgen_delay_at_once``.
   * - R4
     - OTA noise budgeted with a flat noise gain; the zero at 1.41 MHz raises it 14 %.
     - minor
     - Budget corrected. The noise bench prints the resistor and transistor shares.
     - ``noise`` bench (``dr_db``, ``resistor_uv``, ``ota_uv``), every corner.
   * - R5
     - A top level with seq = 1 wired as weight -1 passes every magnitude row.
     - minor
     - The beam bench prints the phase of the steered phasor against the ideal.
     - Row ``beam_phase`` (within 30 degrees, every corner).
   * - R6
     - Four times the fast degeneration gives Q = 0.77 in the slow mode.
     - minor
     - The slow degeneration is set from the measured Gm; cutoff and Q of each mode are
       measured at every corner.
     - ``response`` bench, rows ``q_1m`` and ``q_250k`` (no limit), ``pm_dm_250k``.
   * - R7
     - A fixed 63.7 mVpp input gives 0.77 Vpp at ss_hot, not the 0.8 Vpp of the THD rows.
     - minor
     - The THD benches measure the 100 kHz gain first and set the input for 0.8 Vpp.
     - ``thd_1m`` and ``thd_250k`` benches, every corner.
   * - R8
     - A fixed pi/2 gain in the model uses most of the 0.3 dB allowance.
     - minor
     - The model takes its gain from block runs at the same corner.
     - ``model`` bench, row ``model_agreement`` at every corner.
   * - R9
     - The printed Q formula of the reference paper gives Q of about 320.
     - minor
     - The plan's transfer function is the reference for the model and the benches.
     - ``response`` bench; ``model`` bench (rows ``model_agreement``, ``model_q_1m``,
       ``model_q_250k``).
   * - R10
     - The summing node sits at 0.322 V, so each R2 carries 23 uA and each input pin sinks
       2.9 uA.
     - minor
     - Corrected in the plan and the port table.
     - Operating-point table of the datasheet.
   * - R11
     - The rsil temperature coefficient moves the 1 MHz cutoff from about 0.65 to 1.6 MHz
       over the corners.
     - minor
     - None: rsil is the specified resistor and the beam rows are met. The spread is reported.
     - Rows ``cutoff_1m`` and ``cutoff_250k``; datasheet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - No bench measures the 250 kHz baseband, so a slow mode whose C1 and degeneration stay
       at their fast values (cutoff near 0.73 MHz) passes every row.
     - serious
     - A response bench measures the low-frequency gain and the -3 dB frequency of both
       modes at every corner.
     - Rows ``gain_1m``, ``gain_250k`` (1.45 to 1.70), ``cutoff_1m`` (550 to 1800 kHz) and
       ``cutoff_250k`` (137 to 450 kHz); the slow mode of the case reads near 730 kHz.
   * - C2
     - Dynamic range, THD and phase margin bind on extracted results, but nothing is drawn,
       so schematic figures would be signed off.
     - serious
     - Those rows are judged on the schematic only until the OTA and CMFB are drawn and
       extracted, and stay open until then.
     - Row ``extraction`` of ``signoff/pending``.
   * - C3
     - ``model_agreement`` has only a maximum, so a model that reads 6 dB low passes.
     - serious
     - The figure is defined as the magnitude of 20 log10(model / transistor).
     - Written into the pending row of the model; tested when the model is built.

Changes after the review
------------------------

The first simulations changed the plan in the places below. Each change was checked against the
same kind of failing case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A1
     - The fast-mode degeneration and its switch, with the split-tail and sink noise referred
       through the lower Gm, gave 64.9 dB of dynamic range at tt.
     - serious
     - The 1 MHz mode shorts the two sources with a wide PMOS switch, so its Gm is the pair's
       own and Cc is 45 pF. The 250 kHz mode keeps its rsil degeneration.
     - ``noise`` bench, every corner.
   * - A2
     - Without fast-mode degeneration, the two modes no longer track: the cutoff ratio moves
       from about 0.18 to 0.30 over the corners, and Q of the 1 MHz mode follows the pair's gm.
     - minor
     - None at first cut. Both cutoffs stay inside their windows; the ratio and Q are reported.
     - Rows ``cutoff_1m``, ``cutoff_250k``, ``cutoff_ratio`` and ``q_1m`` (no limit).
   * - A3
     - At 1.08 V and 105 C a PMOS-cascoded folded cascode and the class-A output cannot both
       stay saturated: THD fell to -50 dBc.
     - serious
     - No PMOS cascode, low-overdrive sinks and NMOS cascodes, and an output load line of its
       own at low current density.
     - ``thd_1m`` and ``thd_250k`` at ss_hot; ``tail_headroom``.
   * - A4
     - Halving the class-A current in the 250 kHz mode leaves 60 uA against 23 uA of DC in each
       feedback resistor and makes the output clip.
     - serious
     - The output stage keeps 0.12 mA in both modes, at a cost of about 0.1 mW in the slow mode.
     - ``thd_250k`` and ``power_250k``.
   * - A5
     - The common-mode loop can only be both accurate and stable if the current it must steer is
       the same share of the sinks in both modes.
     - serious
     - The error amplifier's tail is a copy of the sink line; its own bias line was removed.
     - ``startup`` (30 mV window), ``pm_cm_1m``, ``pm_cm_250k``.
   * - A6
     - The idle slow-mode bank floats in the 1 MHz mode, and the operating point did not
       converge at ff_cold.
     - minor
     - Two small switches park the bank plates at vss when it is idle.
     - Every bench's operating point at every corner.

Corners, crossings and layout
-----------------------------

The first cut was read again once it met every row on the schematic, and its benches were run
at crossings of the specification's ranges (``make crossings``, ``doc/crossings.rst``). The cases
below, and the changes that drawing the OTA and CMFB brought, were checked in the same way.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - At ff, 1.08 V, 105 C with bcs passives the 250 kHz mode read -57.97 dBc. The NMOS
       cascode sat in triode under the low class-A gate voltage, and the 2 um class-A loads
       ran out of room and linearity at the top of the swing.
     - serious
     - 4 um loads at low saturation voltage, wider sinks, cascodes and cascode bias diode,
       16 um class-A stage (design notes, three attempts).
     - Row ``thd_250k_crossing`` (ff_cold at 1.08 V and 105 C), and every row at the project
       corner ``ss_cold_bcs`` (ss, 1.08 V, -40 C, bcs passives, which an ``at`` condition cannot
       set), both with every leaf extracted in ``signoff run signoff/skamix.toml``; the other
       crossings in ``doc/crossings.rst`` (every leaf extracted, outside CI).
   * - F2
     - The class-A loads (2 um) were mirrored from a 4 um diode, so their current did not
       track over process.
     - minor
     - Loads and diode both 4 um long. The loads carry 6.00 to 6.08 times the diode current at
       the four corners (schematic operating points).
     - Headroom bench, row ``output_load_line``; design notes.
   * - F3
     - The loop benches repeated the top-level wiring with the OTA outputs opened.
     - minor
     - ``skamix_core`` has the OTA outputs as ports and ``skamix`` ties them to outp and outn;
       the loop benches open them there.
     - ``loop_1m``, ``loop_250k``; fault ``channel_crossed`` patches the core.
   * - F4
     - Gain and phase spread across the channels set the sidelobes and were not measured.
     - minor
     - Matching bench: each channel alone at 500 kHz, 30 mismatch samples.
     - Rows ``channel_gain_spread`` and ``channel_phase_spread`` (no limit);
       ``doc/mismatch.rst``.
   * - X1
     - Widening the sinks left the common-mode sinks needing 3.0 to 3.5 times the error
       amplifier's tail, and the 10 um error pair put the output common mode 39 mV low at
       ss_cold, outside the start-up window.
     - serious
     - Error pair four times wider. The output common mode stays within 587 to 620 mV.
     - ``startup`` (30 mV window), ``headroom`` (``output_common_mode``), ``pm_cm_1m`` and
       ``pm_cm_250k``.
   * - X2
     - Offset was shown only at tt; the slow and fast corners move the sink and load gm.
     - minor
     - None needed: 3 sigma of 30 samples at ss_cold and ff_cold is 9.9 to 10.6 mV (1 MHz mode)
       and 24.9 to 26.6 mV (250 kHz mode), against 10.4 and 27.1 mV at tt and a 90 mV limit.
     - ``make mismatch``, ``doc/mismatch.rst``.
   * - X3
     - At ff and fs, 1.08 V, 105 C the output common mode sat 25 to 69 mV above vcm and the
       start-up bench never settled into its 30 mV window: the error pair ran in triode under
       8/1 um diode loads, and the fixed sink share drifted with temperature.
     - serious
     - Short, wide loads (16/0.5 um) for the error amplifier; a replica cascode over the sink
       diode of the bias block (design notes).
     - ``startup`` at every crossing (``doc/crossings.rst``); row ``startup_crossing`` (ff_cold
       at 1.08 V and 105 C) and ``startup`` at every corner in ``signoff run
       signoff/skamix.toml``.
   * - L1
     - The drawn OTA adds about 6.5 pF of wiring (sa and sb 580 fF, the summing nodes 345 fF,
       the outputs 894 fF), against wire estimates of 20 to 50 fF.
     - minor
     - None needed: the extracted cells meet every row at every corner.
     - Every row of ``signoff/skamix.toml`` on the extracted netlists; ``core_pm_dm`` of
       ``signoff/core.toml``.
   * - L2
     - Magic's flat netlists hold 892 separate fingers in the OTA; one offset sample took 549 s,
       so CI would take hours.
     - serious
     - Parallel fingers merged into m-multiplied devices, which the kit's mismatch model
       scales by 1/sqrt(m w l).
     - Tests of ``layout/merge_fingers.py``; signoff's pex check holds the merged netlists to
       the schematic and to Magic's capacitance.
   * - L3
     - A slip in the layout script that wires one input-pair unit to the other input lowers the
       pair's gm and adds offset, which a phase-margin row need not see.
     - minor
     - Planted as a fault on the layout script.
     - ``[[fault]]`` of ``signoff/core.toml``, caught by lvs.

Model and sequence generator
----------------------------

The model, its bench and the sequence generator were read against the plan in the same way,
with the failing case of each worked through a run or by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - A biquad fitted to the response up to twice the cutoff read 0.13 dB high at the 500 kHz
       baseband (tt), most of the model's 0.13 to 0.19 dB error at the five corners.
     - minor
     - The biquad is fitted over the passband, up to the measured cutoff (design notes).
     - Row ``model_agreement`` at every corner.
   * - M2
     - The model's inputs see the bench's 500 ohm sources, whose noise reaches its output as
       it reaches the circuit's. A density fitted to the circuit's whole noise counts that
       share twice.
     - minor
     - The density is fitted to the circuit's noise less a model run of the sources alone.
     - ``model`` bench, ``model_noise_uv`` against ``noise_uv`` (row ``model_noise``).
   * - M3
     - A circuit fault that moves the filter leaves the amplitude agreement intact, because the
       model is fitted to the faulty circuit (0.13 dB with the slow-mode bank on the wrong
       phase of mode, tt).
     - minor
     - Rows on the fitted Q of both modes, a Butterworth loop within about 20 %.
     - Rows ``model_q_1m`` and ``model_q_250k``; fault ``fbnet_bank_phase``.
   * - M4
     - OpenVAF compiles cross, timer, transition, idtmod and absdelay but gets them wrong.
     - minor
     - The model uses smooth comparators and ddt states only.
     - ``tests/test_model_va.py`` (gain, natural frequency, Q, sign, mode, noise density and
       compression of the compiled model).
   * - S1
     - A delay of 2N or more never meets the phase counter, so its output would stop. Lowering
       N can make a delay in use too large.
     - serious
     - A write that would leave any delay, written or in use, at 2N or more is ignored.
     - ``seqgen`` bench, out-of-range delay and N cases.
   * - S2
     - A change of N in the middle of a half period can bring the next point of the new
       schedule nearer than N.
     - serious
     - Every output holds its level for at least the N in force before it may change.
     - ``seqgen`` bench, its check of every half period across N changes up and down.
   * - S3
     - A take-up on the write instead of at the output's own edge moves edges of a running
       sequence, which a check of the shortest half period alone cannot see.
     - minor
     - The bench compares every output bit in every cycle with a reference model.
     - Fault ``seqgen_delay_at_once``, caught by ``seqgen_bench``.
   * - S4
     - The first RTL synthesised to 5,433 cells, and its detailed route took 12.5 minutes on
       three cores, too long for CI beside the analog benches.
     - minor
     - Each output's points found from one difference against shared constants: 4,459 cells,
       the same cycle behaviour (design notes).
     - ``seqgen`` bench (and its fault count, unchanged); ``seqgen_flow`` run time.
   * - S5
     - The platform's in-place sizing left chains of the smallest buffers on the longest path,
       and setup missed by 0.75 ns at the slow corner.
     - serious
     - Repair may change a cell's footprint (design notes).
     - Row ``seqgen_setup`` (slow and fast corners, 5 % derate).
   * - S6
     - Detailed routing kept about 800 Metal2 shorts at cell pins after three passes.
     - serious
     - More of Metal2 held back for pin access, and one free site beside every cell.
     - Row ``seqgen_route`` (route DRC and antenna violations).


Review of the built specification
---------------------------------

The landed circuit was read again once both configurations signed off, and its benches were run
at single corners with the sequences running at full scale. The cases are listed as found. The
fixes and the rework that they brought (B1 to B4 below) are in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - Eight channels at 100 mVpp, 5.5 MHz, 5 MHz sequences, 1 MHz mode: the third harmonic of
       the 500 kHz baseband read -55.5 dBc at tt and -52.5 dBc at ss_cold_bcs, against -78 and
       -73.5 dBc on the held-sequence rows.
     - serious
     - The sequences are not the cause: the same tone with the sequences held reads the same.
       The class-A stage ran out of current at the band edge. It now carries 0.2 mA and is
       twice as wide. Benches with the sequences running at full scale hold the specification's
       THD limit in both modes.
     - ``running_1m`` and ``running_250k`` (rows ``thd_running_1m`` and ``thd_running_250k``,
       -60 dBc, every corner, stretch rows at -70 dBc); ``running_edge`` (``hd3_dbc`` at
       500 kHz, stretch row).
   * - G2
     - The recorded reason for missing 69 dB (pair current alone) does not hold: 1/f noise alone
       is above what 69 dB leaves for the transistors.
     - moderate
     - Reason restated from the noise parts. Impedance scaling, device area and current tried
       and recorded. None was kept, because each gained a few tenths of a dB at the cost of the
       gain window, the slow mode's THD or the common-mode loop.
     - ``noise`` bench at every corner (rows ``dynamic_range`` and ``dynamic_range_stretch``);
       ``signoff/pending``.
   * - G3
     - THD of the 250 kHz mode is set by the class-A stage, -63.1 dBc at ss_cold_bcs.
     - moderate
     - Class-A current 0.2 mA, paid for by the slow mode's tail current, and a class-A
       transistor twice as wide. The -70 dBc stretch row is met (-72.4 dBc at worst, ss_hot,
       in the sign-off run of 7e2ff69), and the attempts are recorded.
     - ``thd_250k`` (rows ``thd_250k`` and ``thd_250k_stretch``), ``thd_250k_crossing``,
       ``power_250k``.
   * - G4
     - The straight and cross switches of a channel are gated one inverter delay apart, and the
       summing-node common mode jumps 58.6 mV pk-pk at each edge.
     - minor
     - The driver makes seqd through two inverters and seqb through one inverter and an
       always-on transmission gate, so both phases arrive within about 20 ps. On the extracted
       array the spike is 27.0 mV pk-pk at tt (design notes).
     - Offset rows ``offset_1m`` and ``offset_250k`` on the extracted array; the spike and skew
       figures were measured on copies of the running_1m bench and are recorded in the design
       notes, not held by a row.
   * - G5
     - The commutator array is specified as a drawn unit cell; it is neither drawn nor listed as
       open.
     - serious
     - The array is drawn by ``layout/commutators.tcl`` (a channel a unit cell, eight stacked,
       the summing-node buses running through them) and listed as one cell, so its bus wiring
       and the sequence lines' coupling are extracted. Every bench simulates it extracted.
     - ``signoff/core.toml`` (DRC, LVS, row ``core_commutator_balance``, fault
       ``commutator_cross_phase``); every row of ``signoff/skamix.toml``.
   * - G6
     - In a fresh clone ``make beam`` stops on a missing extracted netlist, and an empty
       PDK_ROOT makes xschem exit without a message.
     - minor
     - ``beam`` and ``signoff`` depend on the extracted netlists. A ``kit`` target checks the
       kit's files before any build and names the first one missing.
     - ``tests/test_makefile.py``.
   * - G7
     - The bank switch's comment says a few ohm; a 10/0.13 um NMOS at 0.32 V is about 130 ohm, a
       zero near 3.4 MHz with the bank.
     - minor
     - The switch is 40 um (about 33 ohm), a zero near 13 MHz with the 180 pF bank, and the
       comment says so.
     - ``loop_250k`` (row ``pm_dm_250k``), ``response`` (``cutoff_250k``, ``q_250k``).
   * - G8
     - The model's noise is white, while the circuit's has a 1/f corner near 30 kHz.
     - minor
     - A 1/f term per mode, fitted with the white term so that the integrated noise matches
       from 1 kHz to 30 kHz and from 1 kHz to 1 MHz.
     - ``model`` bench (``noise_low_uv`` against ``model_noise_low_uv``, row
       ``model_noise_low``); ``tests/test_model.py``.

The rework changed the plan's budgets in the places below, and each change was checked against the
same kind of failing case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - R1 and R2 at two thirds (with C1 and the bank at 1.5 times) for a third less resistor
       noise: the 500 ohm source and the switches, which do not scale, become a larger share of
       R1, and the gain fell to 1.415 at ss_cold_bcs. Raising the gain to hold 1.45 there costs
       as much noise as the scaling saves, and the lower R2 loads the class-A stage.
     - serious
     - Not kept: R1, R2 and the bank stay at their first-cut values (design notes).
     - Rows ``gain_1m`` and ``gain_250k`` at every corner; ``noise`` bench.
   * - B2
     - A class-A stage of 0.2 mA with a 32 um transistor lowers the 1 MHz mode's Q at the same
       C1 (0.67 to 0.55 at tt), and the model's fitted Q falls under its 0.6 floor.
     - serious
     - C1 base retuned (units of 50 by 64 um), at a cost of about 0.1 dB of dynamic range.
     - Rows ``model_q_1m``, ``beam_typical`` and ``beam``; ``response`` (``q_1m``).
   * - B3
     - A 0.2 mA class-A stage in both modes takes the 250 kHz mode over 1.2 mW at tt.
     - serious
     - The slow mode's tails run at a third of the fast mode's current instead of a half, and
       the slow-mode degeneration was shortened to keep the cutoff.
     - ``power_250k``; ``response`` (``cutoff_250k``, ``q_250k``); ``loop_250k``;
       ``offset_250k``.
   * - B4
     - Larger main sinks and sink diode (6.8 um) change the ratio to the error amplifier's
       3.4 um tail, which mirrors the same line, and the output common mode fell 46 mV.
     - serious
     - Sinks kept at their old size.
     - ``startup`` (30 mV window, every corner); ``headroom`` (``output_cm_mv``).


Review of the I/Q plan
----------------------

The plan's I/Q top level was read against the landed top level, commutator, fixture, sequence
generator and model before it was built, and worked by hand. The cases and what the built I/Q
pair does about each are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - H1
     - Two beamformer cores on one ibias pin put two mirror diodes on the 20 uA reference, so
       both branches run at half bias: the cutoff falls to 816 to 970 kHz, Q to 0.47 to 0.56,
       and the 500 kHz baseband loses 1.4 to 3.1 dB at tt, while quadrature, imbalance and
       image rejection still pass because both branches are starved alike.
     - serious
     - One bias block feeds both branches; its lines are gate voltages. The I/Q bench prints
       each branch's supply current beside the single beamformer's at the same corner.
     - ``iq`` bench (stretch rows ``iq_current_i``, ``iq_current_q`` and ``iq_current_single``); rows
       ``iq_error_typical`` and ``iq_error``.
   * - H2
     - Thirty mismatch samples of the co-simulated pair would take one to four times the whole
       sign-off run.
     - serious
     - The co-simulation runs once a corner on the shortest coherent window after a measured
       settle, with the clock as a digital event. The branches' mismatch comes from a
       frozen-switch ``.ac`` of the pair, 30 samples at tt.
     - ``iq`` bench at every corner; ``iq_match`` bench (stretch rows ``iq_match_gain_db`` and
       ``iq_match_phase_deg``, 30 samples).
   * - H3
     - The pair draws about 3.5 mW in the 1 MHz mode and 2.2 mW in the 250 kHz mode at tt,
       over the specification's power limits.
     - moderate
     - The power rows judge one beamformer, the block that the specification describes. The
       pair's power is printed per branch and in total, with no limit.
     - ``iq`` bench (stretch rows of the branch and pair powers); ``power`` bench.
   * - H4
     - At 0.2 dB of imbalance and 1 degree of quadrature error the image rejection is 36.8 dB,
       under the 40 dB row, so the three limits did not fit together.
     - minor
     - Imbalance held within 0.08 dB, which with 1 degree leaves about 40 dB.
     - Rows ``iq_imbalance``, ``iq_quadrature`` and ``iq_image_rejection``.
   * - H5
     - The sequence generator's RTL has no timescale; in a co-simulation its tick is zero and
       the sequences never move.
     - minor
     - The co-simulation wrapper sets a timescale.
     - ``iq`` bench (its sequences drive the transistors; a stuck sequence fails ``iq_error``).


Changes with the drawn commutators and the I/Q pair
---------------------------------------------------

Building the drawn array and the I/Q pair changed the plan in the places below. Each change was
worked against the kind of case that the plan's review used.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - K1
     - Each I/Q branch sees twice the echo's source resistance. Its R1 is 500 ohm shorter to keep
       the single beamformer's gain, but the bench's 500 ohm does not follow rsil, so the branch
       gain moves from +0.17 dB (ss_hot) to -0.26 dB (ff_cold) against the single beamformer.
     - moderate
     - Kept. Both branches move alike, so quadrature, imbalance and image rejection do not see
       it, and the error against the ideal stays inside the beam rows' window. A trim at test
       could take out the process part, not the temperature part.
     - ``iq`` bench (``gain_i_db``, ``gain_q_db`` and stretch rows ``iq_gain_i``, ``iq_gain_q``), rows ``iq_error_typical``
       and ``iq_error``.
   * - K2
     - The extracted array made every transient seven times slower; the model bench ran out of
       its 30 minutes.
     - serious
     - Capacitors under 0.5 fF (1.8 % of the array's capacitance) are folded to ground on both of
       their nets in the extracted netlists of every drawn cell.
     - ``tests/test_merge_fingers.py``; the CI log's bench times.
   * - K3
     - The co-simulated I/Q bench takes 13 to 15 minutes of CPU a corner, three times the
       plan's estimate, because every one of about 100 sequence edges a microsecond takes some
       65 short steps.
     - moderate
     - One 2 us baseband period after a 2 us settle, KLU, and the single beamformer only in the
       short held part. CI time stays over the 30 minutes aimed at (README).
     - The CI log.
   * - K4
     - The model's planted fault reran the whole model bench at every corner (about 10 minutes
       of CI).
     - moderate
     - The model's biquad is also fitted by a short bench of its own (``model_filter``), which
       holds rows ``model_q_1m``, ``model_q_250k`` and ``model_cutoff_1m``; the fault
       ``fbnet_bank_phase`` reruns that bench.
     - Fault ``fbnet_bank_phase`` (``spec:model_q_1m``).



Review of the running-linearity landing
---------------------------------------

Three cases were read from the landing of the running benches and worked once the commutator
array was drawn. The L rows are later cases: drawing the feedback network, and the results table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - J1
     - CI took 50.0 minutes on a clean clone of fa6f0c4, against the 30 minutes aimed at. The
       model bench reran both running records (16 and 24 us) besides the transistor beam, every
       transient that reads a mean or a phasor ran longer than its window needs, and signoff
       started the co-simulated I/Q bench, the longest run, last, because it starts runs in the
       order of the rows and the I/Q rows came last.
     - serious
     - The model's cubic comes from the held-sequence THD records (about a quarter of a running
       record's CPU time). The beam, phase and summation records end at 4 us (one baseband period
       after a 2 us settle that moves them by under 0.001 dB), the offset records at 2 and 3 us
       with a 4 ns largest step, and the running records take a 2 ns largest step (THD within
       0.15 dB of a 0.5 ns run). The I/Q rows lead the project's rows. Builds run four at a time,
       and the tests and both sign-offs run side by side. No row was dropped and no limit eased.
     - The CI log (times in the README).
   * - J2
     - The thin margins (dynamic range at ss_hot, gain_1m at ss_cold_bcs, the fitted Q, the phase
       margins) could be lost once the feedback network and bias block were drawn.
     - moderate
     - Both leaves drawn and extracted, and no row was lost. In the clean-clone CI run of
       d7ddd53 against that of fa6f0c4 (both leaves as schematics): dynamic range 66.75 dB at
       ss_hot (66.76), gain_1m 1.4648 at ss_cold_bcs (1.4642), model_q_1m 0.631 at ff_cold
       (0.628, floor 0.6), pm_dm_1m 68.0 and pm_dm_250k 66.3 degrees at ss_cold (68.2, 66.5).
     - ``doc/results.rst``, section Margins; rows ``dynamic_range``, ``gain_1m``,
       ``model_q_1m``, ``pm_dm_1m`` and ``pm_dm_250k``.
   * - J3
     - The datasheet gave the ADC no out-of-band figures, while the mixing image at 10.1 MHz
       sits some 35 dB under the 100 kHz baseband in the 1 MHz mode, where a 2 MS/s ADC folds it
       onto the baseband.
     - moderate
     - The running benches print the largest line above each mode's band against the baseband
       and its frequency, and the datasheet gives the sampling rates that keep the first images
       out of the band.
     - Stretch rows ``out_of_band_1m`` and ``out_of_band_250k`` (and their frequencies), every
       corner; datasheet, Out-of-band products.
   * - L1
     - The drawn core holds 227,450 um2 of MIM, over the kit's recommended total of 174,800 um2 a
       chip (MIM.gR). The feedback network needs 152,000 um2 and the OTA's Miller capacitors
       58,100 um2, so no drawing of the present circuit meets it.
     - moderate
     - None in this cut: it is a recommended rule. Scaling the impedances up by 1.46 would meet it
       at about 0.8 dB of dynamic range at ss_hot, which has 0.75 dB, and without the dummy ring
       by 1.32 at about 0.56 dB (design notes). A slow-mode bank in another device, or less Miller
       capacitance against the phase margin, would take a new architecture.
     - ``signoff/core.toml`` drc, open in ``signoff/pending``.
   * - L2
     - The results table gave the pair 92 dB of image rejection, though its branches are one
       netlist without mismatch.
     - minor
     - Rows labelled as of identical branches; the datasheet estimates about 50 dB.
     - ``doc/tables.py`` and its tests.
