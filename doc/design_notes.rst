Design notes
============

Each entry is a failure met while the first cut was brought up, with its cause and its fix.
Figures come from schematic simulations of the netlists named in each entry. Early entries were
run from scratch decks on plain SPICE copies of the leaves; later ones from the benches in
``benches/`` through ``signoff sim``.

Output common mode 94 mV high
-----------------------------

The first closed-loop operating point (tt, 1 MHz mode) put the outputs at 0.694 V against a
0.6 V reference, with the common-mode error amplifier driven to one side (19 uA against 4 uA).
The common-mode sinks could only steer 10 % of the sink current, while mirror errors between
the bias lines and the tails, the folded-cascode sources and the sinks were larger than that.
Sinks of 15 um fingers were mirrored from a diode of 5 um fingers, and the sink line was not
derived from the currents that it had to balance.

Fix: the sink bias line is fed by copies of the tail current and of the folded-cascode source
current, so the sinks follow both; every mirror uses equal finger widths; the common-mode share
of the sink was raised to about 30 %. The operating point then sat at 0.600 V (tt).

Cascodes out of saturation
--------------------------

In the same run the NMOS cascode had 0.10 V across it against a saturation voltage of 0.19 V,
and the folded-cascode sources 0.23 V against 0.27 V. The class-A stage's gate, which is the
first-stage output, sat at 0.42 V, too low for the cascode below it. The DC gain fell so far
that the channel gain read 1.41 instead of 1.57.

Fix: a narrower class-A transistor raises its gate to about 0.6 V, and the cascode bias lines
were resized. The channel gain then read 1.569.

Dynamic range 64.9 dB at tt
---------------------------

With 333 ohm of degeneration in the 1 MHz mode, the output noise from 1 kHz to 1 MHz was
162 uV. The split tails, the input pair and the sinks each added more than the budget, mostly
as 1/f noise, and the degeneration resistor and its switch added 42 uV. Because the split tails
feed their noise straight into the signal path, everything below the pair was referred through
the degenerated Gm of 1.8 mS.

Fix: the 1 MHz mode shorts the two sources with a 100 um PMOS switch, so Gm is the pair's own
3.6 mS and Cc grows to 53 pF to keep the loop crossover. Device areas grew four to sixteen times
(input pair 800/2, tails 512/4, sinks and sources several hundred um2). The noise bench then
read 99.7 uV, 69.1 dB (tt), with 68.5 uV from the resistors and 72.5 uV from the transistors.

Common-mode phase margin 36 degrees
-----------------------------------

The common-mode loop crossed at 2 MHz with 36 degrees of margin in the 1 MHz mode and 35
degrees in the 250 kHz mode. The cmc diode (10 uA) drove the gates of two 320 um2
common-mode sinks, a pole near 8 MHz.

Fix: shorter common-mode sinks, three times the current in the cmc diode from a wider PMOS
mirror, and 0.94 pF bypass capacitors across the sense resistors. The margin rose to 57.6
degrees (tt, loop_1m) and 53.5 degrees (tt, loop_250k).

Baseband 0.44 dB low at 500 kHz
-------------------------------

The first tuned response had its -3 dB point at 1.0 MHz but fell 0.44 dB more than a
Butterworth response at 500 kHz, and the beam bench read -0.39 dB at tt. A pure biquad fit
had hidden the extra droop.

Fix: C1 and Cc were retuned against the 500 kHz point rather than the fitted Q. The beam bench
then read -0.02 dB (tt).

Operating point only through the transient fallback
---------------------------------------------------

ngspice failed gmin and source stepping at every corner and at ff_cold did not converge at all.
The slow-mode bank plates float in the 1 MHz mode, held only by the off switches.

Fix: two small NMOS switches park the bank plates at vss when the bank is not in use. The
operating point then converged directly at all four corners.

THD of -50 dBc at ss_hot
------------------------

The first run over the corners read -49.9 dBc in the 1 MHz mode and -59.1 dBc in the 250 kHz
mode at ss_hot (1.08 V, 105 C). At ss_hot the folded cascode could not fit: the NMOS side needed
the first-stage output above 0.63 V and the PMOS source and cascode needed it below 0.50 V. The
class-A transistor also left saturation at the 0.4 V bottom of the output swing, and the load
transistor was close to it at the 0.8 V top.

Fix: the PMOS cascode was removed, so the first-stage output sits directly on the long-channel
sources. The sinks run at about 0.22 V overdrive. The class-A load takes its own bias line at a
third of the tail line's current density, so its saturation voltage stays near 0.2 V at ss_hot.
The NMOS cascode bias comes from a short-channel diode that tracks the cascode over the corners.
The output stage keeps its 0.12 mA in both modes, because the 23 uA that each feedback resistor
carries was most of the halved slow-mode current and made the 250 kHz mode clip (-19.7 dBc at
ss_cold). The scratch runs then read -71.5 and -64.1 dBc (1 MHz mode, tt and ss_hot) and -66.6
and -61.6 dBc (250 kHz mode, tt and ss_hot).

Baseband droop and phase after the headroom changes
---------------------------------------------------

The first signoff run after the headroom changes read -0.54 dB on the beam bench at tt and a
phase error of -31 degrees at ss_hot. The larger class-A load and the retuned bias had lowered
the effective unity-gain frequency, so the 1 MHz response drooped 0.43 dB below a Butterworth
response at 500 kHz and its cutoff fell to 0.74 MHz at ss_hot.

Fix: Cc was reduced and the slow-mode degeneration raised to keep the 250 kHz mode in place.
Scratch runs of the response bench (Cc 42 pF) read -0.27 to +0.28 dB against the ideal at
500 kHz over the corners.

Common-mode phase margin 45 degrees at ss_cold
----------------------------------------------

With Cc at 42 pF the common-mode loop crossed near 3 to 4.5 MHz with 45 degrees at ss_cold
(1 MHz mode) and 45 degrees at ff_cold (250 kHz mode). The class-A stage now runs at 0.12 mA, so
1/gm2 is about 770 ohm, more than the 400 ohm nulling resistor: the Miller zero had moved into
the right half plane near 10 MHz.

Fix: the nulling resistor is 900 ohm, which puts the zero near the output pole. The margins rose
to 69 to 75 degrees (differential) and 76 to 90 degrees (common mode) before the next entry.

Output common mode 20 to 50 mV apart between the modes
------------------------------------------------------

The common-mode error amplifier's tail came from its own line of the bias block. Its slow-mode
current was 8 to 16 % more than half of the fast-mode current, while the common-mode share that
the sinks need fell by half, so the output common mode moved by 20 to 50 mV between the modes.
A second cause showed in the operating points: in the 1 MHz mode the main sinks sat at the edge
of saturation (drain voltage 20 mV under the model's saturation voltage), carried less than
their replica, and left more to the common-mode sinks than in the 250 kHz mode.

Fix: the error amplifier's tail is a copy of the sink line, so the current that it steers
follows the sinks in both modes and at every corner. The sinks and the NMOS cascodes were made
1.5 and 2 times wider to lower their saturation voltages, the cascode bias diode was resized, and
the class-A transistor widened to 13 um. The common-mode sinks carry about 40 % of the sink
current. Scratch operating points then put the outputs at 0.583 to 0.618 V over both modes and
the four corners.

Common-mode phase margin 48 degrees at ff_cold
----------------------------------------------

With the larger common-mode share the common-mode loop crossed at 4.2 MHz at ff_cold in the
250 kHz mode with 48 degrees of margin. Above 4 MHz its phase fell quickly, from the cmc node
(about 16 MHz in the slow mode) and the nodes below it. Smaller common-mode sinks gained 5
degrees but cost 0.4 dB of dynamic range.

Fix: the error amplifier's input pair was halved in width, which lowers its gm per current and
the loop's crossover, and Cc rose to 45 pF to bring the 1 MHz cutoff back from 1.9 MHz at
ff_cold. Scratch runs then gave at least 58.9 degrees of common-mode margin.

THD of -58 dBc at ff, 1.08 V and 105 C
---------------------------------------

At the crossing ff, 1.08 V, 105 C with res and cap bcs, the 250 kHz mode read -57.97 dBc
(thd_250k bench, schematic of commit 6407b41), and six other crossings at 1.08 V sat within
1 dB of -60 dBc. The third harmonic dominates. In this mode the loop gain at 100 kHz is under 2,
so THD rests on the open-loop linearity of the OTA.

The harmonics of the inner nodes were taken from a scratch copy of the bench (two passes, a
gain run and a transient, because ``save`` of subcircuit nodes is lost after ``reset``). At that
crossing the class-A gates (oa, ob) carried 70 mVpp differential with a third harmonic of
283 uV, the folded nodes (fa, fb) a third harmonic of 231 uV at -37.5 dBc, and the output
503 uV. The operating point showed two causes. The NMOS cascode sat in triode (0.115 V across
it against a saturation voltage of 0.156 V), because oa is one class-A gate-source voltage above
vss and that voltage is lowest at ff and 105 C. The 2 um PMOS load had 70 mV above its
saturation voltage at the 0.83 V top of the swing, and its current varied with the output
voltage. With an ideal current source in place of the load, the same crossing read -64.9 dBc
and tt read -70.7 dBc against -66.8 dBc, so the load was the larger part everywhere.

Attempts, each at that crossing on the schematic:

1. A narrower class-A transistor (8 um) to lift oa above the cascode: -57.1 dBc. The cascode
   left triode but the second stage lost gain.
2. More output-stage current (1.5 and 2 times, from a narrower bias diode): -56.1 and
   -51.7 dBc. The 2 um loads' saturation voltage rose with the current, and vbnc, which the
   bias block takes from the vbpo line, moved with it.
3. Fix at both causes. The loads are 1440/4 um at the same 0.13 mA, so their saturation
   voltage stays near 0.15 V and their current is flat over the swing; their bias diode is 4 um
   long as well, so the ratio tracks over process (review case F2). The sinks and cascodes are
   twice as wide and the cascode bias diode twice as wide, which puts fa about 40 mV lower
   with both devices saturated at ff and 105 C. The class-A transistor is 16 um wide for more
   gain. The crossing then read -63.3 dBc and the locked corners -67.5 dBc at worst (thd_250k
   at ff_cold), against -62.57 dBc before.

The -70 dBc stretch is still missed in the 250 kHz mode. The remaining third harmonic is the
class-A stage's own (about 200 uV at oa), whose gain into the 12 kohm feedback resistors is only
about 7. More current there costs 0.3 mW in the 250 kHz mode, where the typical power is
1.10 mW of the 1.2 mW allowed.

Output common mode 39 mV low at ss_cold
---------------------------------------

After the sinks were widened, the start-up bench never settled at ss_cold: the output common
mode sat at 561 mV in the 1 MHz mode, outside the 30 mV window. The common-mode sinks must
carry 3.0 to 3.5 times the error amplifier's tail current depending on corner and mode, while
the balanced amplifier delivers about 3.1 times. The 10 um input pair (0.2 mS) turned the
6.9 uA of imbalance into 39 mV.

Fix: the error amplifier's input pair is 40 um wide, four times the gm per current. The output
common mode now stays within 585 to 617 mV over both modes and the four corners (headroom
bench, schematic). The common-mode phase margin at ff_cold fell from 69.9 to 57.5 degrees in
the 1 MHz mode.

Extracted beamformer six to twenty times slower
-----------------------------------------------

Magic writes every drawn finger as its own device, 892 in the OTA and 31 in the CMFB. With those
netlists one beam run took 916 s and one offset sample 549 s at tt, so the offset rows alone
(30 samples) would have taken hours.

Fix: ``make extracted`` takes Magic's netlist through signoff's own match
(``signoff extract layout/magic.toml``) and merges fingers that share gate, bulk, model, width,
length and the same two channel nets into one device with ``m`` fingers
(``layout/merge_fingers.py``). The kit's mismatch model scales its sigma by 1/sqrt(m w l), and
junction areas are averaged over the fingers, so nothing but the device count changes. The
beam run at tt then took 2 minutes, and loop_1m at tt read 68.87 and 68.63 degrees (differential
and common mode) on both netlists. signoff/core.toml and signoff/skamix.toml name the merged
files as ``extracted``; signoff's pex check holds them to the schematic and to Magic's
capacitance.

Layout scripts
--------------

These failures were met while the OTA and CMFB scripts were brought to a clean DRC and LVS run.

- rppd drawn by Magic carries no EXTBlock layer, so the deck saw no resistor. The CMFB script
  puts a ``MASKHINTS_EXTBLOCK`` property over the resistor poly plus 0.18 um. Magic drops the
  hint without a message when its four numbers are separated by more than one space, so the
  script builds it with ``join``.
- The kit's via procedures check the box in internal units and draw nothing under the
  magicrc's ``units microns``. The scripts switch to internal units around each call.
- Magic already has ``snap``, ``drop`` and ``units`` commands, and the kit's generators call
  ``units``. Procedures of those names broke the generators, so the scripts use other names.
- ``magic::gencell_makecell`` leaves the new device as the edit cell. The OTA script loads its
  top cell again after each device is made.
- With ``conn_gates 1`` the generator's metal2 gate bar came 0.105 um from the source and drain
  strips (M2.b). The OTA keeps gate bars on metal1 and adds its own via stacks beyond the strips.
- LVS drops a dummy only when gate, source and drain are one net. End fingers that shared a
  bias gate bar counted as extra devices, so dummies are separate one-finger devices with the
  gate tied to an outer column.
- Tap columns that crossed tap rows gave overlapping contact arrays (Cnt.b). Column contacts
  stop 0.6 um short of each row.
- A Tcl error ends a Magic script with exit status 0. The Makefile rule removes the old GDS
  first, rejects a log with an ``Error`` line and checks that the GDS was written.

Output load line over process
-----------------------------

The class-A loads (2 um long) were mirrored from a 4 um diode in the bias block, so their ratio
moved with process. Both are now 4 um long (1440 um loads, 240 um diode, 6:1). Operating points
of the schematic with the extracted cells left out (scratch runs of the headroom deck) put the
load current at 133.2, 126.9, 126.1 and 141.3 uA at tt, ss_hot, ss_cold and ff_cold in the
1 MHz mode, 6.00 to 6.08 times the diode's current, and within 0.1 uA of that in the 250 kHz
mode. The class-A transistors carry 101 to 110 uA; the rest flows into the feedback resistors.

Dynamic range stretch out of reach
----------------------------------

The 69 dB stretch row is missed at ss_hot (66.86 dB with the extracted OTA and CMFB). There the
resistors give 84 uV and the transistors 97 uV of output noise from 1 kHz to 1 MHz (noise bench).
The resistors alone would allow 70.5 dB, so 69 dB needs the transistor share under about 55 uV,
a third of its noise power. The largest share is the input pair's channel noise, followed by
the sinks and the common-mode sinks; in weak inversion their input-referred power falls only
as the pair current rises, so about three times the 0.34 mA tails would be needed, which the
2.5 mW of the 1 MHz mode does not allow (1.76 mW at tt now). The sink widening of the THD fix
cost 0.09 dB at ss_hot (66.95 to 66.86 dB). No circuit change was made for the stretch row.

Output common mode 69 mV high at the hot crossings
--------------------------------------------------

The crossing sweep (``make crossings``, schematic, commit bfd5cef) found the start-up bench
unsettled at ff, 1.08 V, 105 C (both passive corners) and at fs, 1.08 V, 105 C: the output
common mode sat at 625 to 632 mV and at 669 mV, outside the 30 mV window, although it held
587 to 620 mV at the four locked corners. Operating points at fs, 1.08 V, 105 C showed two
causes.

- The error amplifier had no room: its 8/1 um PMOS diode loads needed 0.68 V, so its drains sat
  at 0.40 V with its sources at 0.37 V. The pair was in triode with 31 and 67 mV across it, and
  its gain collapsed.
- The fixed share of the sinks was mirrored from a diode at its own gate voltage (0.28 V hot,
  0.45 V cold), while the sinks sit at 0.17 to 0.24 V under the cascodes. The fixed share thus
  changed with temperature, and the common-mode sinks had to take up 12 % more or less of their
  current between the hot and cold ends, a swing that the weak-inversion error pair turns into
  up to 30 mV.

Fix: the error amplifier's loads are 16/0.5 um and its mirror 48/0.5 um (same ratio, a quarter of
the length), which leaves the pair at least 0.18 V at every corner and crossing. The sink diode
of the bias block has a cascode of the OTA cascodes' current density above it, so it sees the
sinks' drain voltage, and its width (32.4 um) centres the output common mode on vcm. Scratch
operating points, then the headroom bench over the locked corners, ss_cold_bcs and four
crossings put the output common mode within 588 to 612 mV in both modes. The common-mode phase
margin at ss_cold_bcs fell from 55.3 to 54.1 degrees in the 1 MHz mode, since the common-mode
sinks now carry a larger share (loop benches, schematic, every crossing).

Model read 0.13 to 0.19 dB high
-------------------------------

The first model bench (``signoff sim signoff/skamix.toml model``, five corners, OTA and CMFB
extracted, uncommitted work on top of aed8461) met the 0.3 dB row at every corner, but the
model's baseband amplitude read 0.13 to 0.19 dB above the transistors' everywhere. The biquad
was fitted to the measured response up to twice the cutoff. Above the cutoff the OTA's own
zero and higher poles bend the response away from two poles, and the least-squares fit traded
passband accuracy for the stopband: at tt the fitted magnitude was 0.13 dB high at the 500 kHz
baseband and 0.10 dB high at 1 MHz.

Fix: the biquad is fitted over the passband only, up to the measured cutoff, where it matches the
transistors within 0.03 dB at 500 kHz (tt). The amplitude error then read 0.05 to 0.09 dB at the
five corners. The remainder was not traced further. The model leaves out the commutators' finite
edges and the ripple that the summing nodes carry at the sequence rate, both of which act only
while the sequences switch.

Sequence generator too slow to route in CI
------------------------------------------

The first RTL found each output's rise and fall points with three adders and a comparison
against the phase, sixteen times over. Synthesis gave 5,433 cells (63,800 um2), and detailed
routing in the stock flow took 12.5 minutes on three cores (``bash flow/seqgen.sh``), too long
beside the analog benches in CI. The points are now found from one difference, the phase less
the delay, which lies within plus or minus 2N, so each point is one of two differences compared
against constants that all outputs share. Synthesis then gave 4,459 cells (55,300 um2). The
cycle behaviour is unchanged: the testbench passes, and with the planted delay fault it counts
the same 902,769 failures as before.

Sequence generator missed setup by 0.75 ns
------------------------------------------

The first complete flow run missed setup at the slow corner by 0.75 ns, on a path of about 45
cells from the half-period register to an active delay. The platform lets repair only size a
cell in place, so the buffers that repair inserted stayed at the smallest drive and the path
gained a chain of eight of them (about 0.84 ns). The design's configuration overrides that
setting (``MATCH_CELL_FOOTPRINT = 0``), and setup then met with about 0.37 ns to spare.

Detailed routing of the sequence generator did not converge
-----------------------------------------------------------

With the global router's layer adjustment at 0.3 on every layer, Metal2 shorts at cell pins
stayed near 800 after three passes of the detailed router, at four to five minutes a pass. The
global router now keeps more of Metal2 for pin access (adjustments of 0.6 on Metal2, 0.4 on
Metal3 and 0.3 above) and placement leaves one free site on each side of every cell. The route
is clean after four passes.

CI over its 30 minutes
----------------------

``.ci/run`` on clean clones of 12a2bdf and 99fb2b3 took 31.0 and 30.6 minutes on 8 cores, over
the 30 minutes that CI aims at. The planted fault on the feedback bank reruns the model bench at
every corner, two corners at a time, and the bench ran its eight block runs one after another,
about 3.5 minutes a corner under load. The independent runs (response, both THD benches, noise in
both modes and the transistor beam) now start together, each in a folder of its own with one
ngspice thread, followed by the two model runs of the sources' noise and then the model's noise
and beam. A corner takes 2.5 minutes alone (tt, ``signoff sim``), with the same figures.

Full scale at the band edge: -55.5 dBc
--------------------------------------

With all eight channels at 100 mVpp, a 5.5 MHz input and 5 MHz sequences in the 1 MHz mode, the
third harmonic of the 500 kHz baseband read -55.5 dBc at tt and -52.5 dBc at ss_cold_bcs (review
runs on the extracted OTA and CMFB of 793725d), against -78 and -73.5 dBc on the THD rows, whose
sequences are held. The summing nodes carry 33 to 58 mV pk-pk of mixing ripple there, which no
held-sequence bench sees, so the ripple was suspected first.

The runs below are copies of the benches on the same netlists (``signoff sim``). The new
``running_1m`` and ``running_250k`` benches, with a 5.1 MHz input so that the 100 kHz baseband and
its harmonics fall in band as in the THD rows, read -85.3 and -70.4 dBc at tt and -75.8 and
-65.6 dBc at ss_cold_bcs, with 68 to 74 mV pk-pk of ripple on the summing nodes. The 5.5 MHz case
reproduced -55.6 dBc at tt. A copy of ``thd_1m`` with a 500 kHz tone and the sequences held read
-54.4 dBc, so the ripple is not the cause. The distortion belongs to the upper end of the band,
where the loop gain is about 1.4 and the class-A stage drives the Miller capacitor and the
feedback resistors with about 46 uA peak out of its 0.10 to 0.11 mA.

Fix: the class-A stage carries 0.2 mA (its bias diode is 144 um against 240 um) and its transistor
is 32 um wide. The held 500 kHz copy then read -63.3 dBc at tt (schematic). Its class-A gates
carried 59 mV of the tone with 0.14 mV of third harmonic, and the folding nodes 31 mV with
0.13 mV. The rest comes from the input pair and the fold, which the 1 MHz mode runs undegenerated
for noise. The ``running_edge`` bench prints the third harmonic of the 5.5 MHz case at every
corner: -65.51 dBc at worst (ss_cold) in ``signoff run signoff/skamix.toml`` at commit 7e2ff69,
where the running benches read -76.26 dBc (1 MHz mode) and -74.60 dBc (250 kHz mode) at worst,
both at ss_hot.

The stronger second stage lowered the 1 MHz mode's Q at the same C1, from 0.67 to 0.55 at tt
(response bench, with Cc at 43.6 pF, which an earlier step of the same rework had set). Its
output pole rose and the nulling zero moved down, so the loop lost the excess phase that had
raised Q, and the model's fitted Q fell under the 0.6 floor of row ``model_q_1m`` at tt and
ff_cold (0.597 and 0.591). C1 base units of 50 by 64 um instead of 50 by 50 um bring the fitted
Q to about 0.63 at ff_cold. The lower feedback pole raises the OTA's noise gain, which costs about
0.1 dB of dynamic range at ss_hot. A 600 ohm nulling resistor restores Q in the same way at the
same noise (copies of the response and noise benches).

Dynamic range toward 69 dB
--------------------------

The 69 dB stretch row missed at ss_hot with 66.86 dB (793725d, extracted). The noise bench's parts
at ss_hot (``print all`` of the noise plot, 1 kHz to 1 MHz, 128.4 uV in all) give 78.7 uV from
the eight R1 pairs, 22.5 uV from R2 and 18 uV from the 500 ohm sources. The transistors give
97.2 uV: the input pair 64.6 uV (channel thermal 46.8, 1/f 37.1, induced gate noise 24.5), the
common-mode sinks 44.4 uV, the main sinks 42.8 uV, the folding sources 26 uV and the fast-mode
degeneration switch 18.4 uV. Two thirds of the total lies between 300 kHz and 1 MHz, where the
noise gain of the OTA rises toward its zero at 1.4 times the cutoff. 69 dB allows 100.35 uV, so
the transistors alone would have to fall to about 62 uV with the resistors as they are.

Attempts, each a copy of the noise bench at ss_hot on the schematic:

1. Impedance scaling. R1 and R2 at two thirds, C1 and the slow-mode bank at 1.5 times, with Cc
   and C1 retuned to restore the cutoff and Q at tt: 67.47 dB. At 1.25 times: 67.37 dB before
   the retune. The scaling then failed the gain row (next entry).
2. Device area. Main and common-mode sinks twice as wide and long: +0.29 dB. Degeneration switch
   four times as wide: +0.03 dB. Input pair twice as wide: +0.10 dB, because its gate
   capacitance on the summing nodes lowers the feedback pole and raises Q, and the resistor
   share rose from 84 to 91 uV. Input pair twice as long: -0.11 dB.
3. Current. Input pair at 1.25 times its current: -0.06 dB. Its higher Gm widened the response,
   and the resistor share rose from 84 to 87 uV.

With the gain restored, the scaled resistors gave 67.10 dB at ss_hot (0.24 dB over the first
cut) at a gain of 1.65 at tt, which puts eight full-scale channels at 0.84 Vpp, and the 250 kHz
mode's THD at ss_cold_bcs fell to -67.2 dBc against -73.8 dBc with the first-cut resistors. The
larger sinks, once the error amplifier's tail was scaled with them, gave 66.95 dB against
66.86 dB. Neither was kept. The circuit keeps R1, R2 and the sinks of the first cut. With the C1
retune of the previous entry its noise bench reads 66.76 dB at ss_hot and 68.38 dB at tt
(``signoff run`` at commit 7e2ff69, OTA and CMFB extracted), 0.10 dB under the first cut at
ss_hot. The transistors, 99 uV at ss_hot, are above the 62 uV that 69 dB leaves them beside the
resistors. Their share is set by the input pair and the
common-mode sinks: pair area adds induced gate noise and summing-node capacitance as fast as it
removes 1/f noise, and halving the pair's thermal noise power takes twice its 0.64 mA, which
passes the 2.5 mW of the 1 MHz mode. The stretch row stays open with its figure in
``signoff/pending``.

Gain 1.415 at ss_cold_bcs
-------------------------

With R1 and R2 at two thirds and the channel gain left at its old value, ``gain_1m`` read 1.415 at
ss_cold_bcs against a floor of 1.45 (response bench, schematic). The 500 ohm source and the
switches do not scale with rsil, and with bcs rsil at -40 C they become 20 % of R1 instead of
13 %. An R1 of 4.2k set the gain at 1.65 at tt, 1.476 at ss_cold_bcs and 1.684 at ss_hot, and the
output noise follows the gain, which took most of what the scaling had gained. The scaling was
dropped (previous entry).

Output common mode 46 mV low after the sinks were enlarged
----------------------------------------------------------

With the main sinks and their bias diode twice as wide and long (560/6.8 and 64.8/6.8 um), the
output common mode fell to 554 mV at ss_cold and 565 mV at ss_hot, and the start-up bench never
settled at ss_cold, ss_cold_bcs and ss_hot. The error amplifier's tail (3.4 um long) mirrors the
sink line's diode, so a 6.8 um diode changed its current and the current that the common-mode
sinks were given. Scaling the tail and the cmc diode with the sinks put the output common mode
back at 590 to 607 mV, with 72.6 degrees of common-mode margin at worst, but gained only 0.1 dB
of dynamic range, so the sinks stayed at 280/3.4 um and the CMFB kept its layout.

THD of the 250 kHz mode toward -70 dBc
--------------------------------------

At ss_cold_bcs the 250 kHz mode read -63.12 dBc (793725d, extracted). The class-A stage there
carries the signal and the 33 uA of DC current into each feedback resistor from 126 uA. Attempts
on copies of the thd_250k bench at ss_cold_bcs, schematic, first with the scaled R2 of 8.2k:

1. Class-A current 1.36 times (164 uA): -60.21 dBc. At the old 120 uA the lower R2 alone gave
   -50.9 dBc.
2. Class-A current 1.67 times (200 uA), paid for in the slow mode by running the tails at a
   third of the fast mode's current instead of a half (the slow-mode degeneration shortened to
   200 um of rsil to keep the cutoff): -65.58 dBc. At 1.82 times: -64.92 dBc.
3. Class-A transistor 24 and 32 um wide at 200 uA: -67.26 and -68.52 dBc.

With the first-cut R2 of 12k and the 200 uA, 32 um class-A stage, the same copy read
-74.1 dBc. The circuit reads -73.91 dBc at ss_cold_bcs and -72.42 dBc at ss_hot, its worst corner,
so the -70 dBc stretch row is met, and -68.5 dBc at the crossing of ff, 1.08 V and 105 C. The power
at tt is 1.99 mW in the 1 MHz mode and 1.04 mW in the 250 kHz mode, 0.51 and 0.16 mW under the
specification's limits (all from ``signoff run`` at commit 7e2ff69, OTA and CMFB extracted).

Model THD 9 dB high on the running benches
------------------------------------------

The first model bench with the running decks (tt, ``signoff sim``) read -76.5 dBc of model THD
in the 1 MHz mode against -85.7 dBc on the transistors. The model's sequence-weighted sum stepped
at every sequence edge, and at the running decks' 1 ns maximum step the integration error of
those steps landed at every harmonic of the baseband near -85 dBc. The sum now reaches the biquad
through a pole at 1.6 GHz (parameter tsum, 0.1 ns), which puts the error near -117 dBc in the
1 MHz mode and -124 dBc in the 250 kHz mode and moves the beam amplitude by less than 0.001 dB.

Extracted commutator array seven times slower
---------------------------------------------

With the drawn commutator arrays in the cells, one microsecond of the beam deck at tt took 239 s
of CPU against 33 s with the same arrays as schematics, and the model bench no longer finished
within its 30 minutes. The number of time points was the same (2,594 against 2,614), so each
point cost seven times more. Magic wrote 1,716 capacitors for the array, 1,079 of them under
0.5 fF (1.8 % of its 3.6 pF), most of them couplings of a few attofarads between neighbouring
nets. With those folded to ground the same microsecond took 36 s, and folding the small
capacitors of the OTA and CMFB as well brought it to 27 s (scratch decks on the model bench's
cells at tt, machine shared with other runs, so the times are rough).

Fix: ``layout/merge_fingers.py`` takes every capacitor under 0.5 fF off and adds its value to a
capacitor from each of its nets to vss, so every net keeps its total capacitance and only the
couplings under 0.5 fF become loads. The couplings of the sequence lines into the summing nodes
that are 0.5 fF or more stay couplings. Merging the nine series segments of each R1 into one
device was also tried and gained nothing (33 s). The schematic of the first commutator, with its
two-inverter driver, took 22 s for the same microsecond, so the new driver's devices cost about
1.5 times per time point.

Commutator edges one inverter apart
-----------------------------------

The first commutator gated its straight switches from seqd and its cross switches from seqb, one
inverter delay apart (112 ps on the rising and 141 ps on the falling edge at tt, 217 and 184 ps
at ss_hot), so one edge made before it broke and the other broke before it made, and the gate
charge of the two pairs did not cancel. The summing-node common mode jumped 60.8 mV pk-pk in
2 us of the running_1m stimulus at tt (37.4 mV at a rising edge, 35.9 mV at a falling one),
with a step of about 3 mV that decayed over 10 ns.

Fix: seqd comes through two inverters (1/0.5 um, then 2/1 um) and seqb through one inverter
(2/1 um) and an always-on transmission gate (1 um NMOS, 2 um PMOS) that matches the second
inverter's delay. The skew is -10 and 11 ps at tt and at most 22 ps at ff_cold. On the extracted
array the spike is 27.0 mV pk-pk (17.9 mV rising, 24.1 mV falling) and the slow step 0.2 to
0.8 mV. The sequence pin now drives 4.5 um of gate instead of 1.5 um, about 7 fF on its 50 ohm
source. The remaining difference between the edges comes partly from seqd's longer wiring
(19.5 fF against 16.2 fF), which was not balanced.

The untrimmed offset spread grew with the new driver: at tt over 30 samples, sigma 3.85 mV in
the 1 MHz mode before and 5.03 mV with the new driver on the schematic (mean and three sigma -14.7
to 15.5 mV, and -23.8 to 26.6 mV in the 250 kHz mode), far inside 90 mV. The two minimum-size
first inverters no longer share one delay error; larger first stages were not tried.

Commutator layout: R1 length and offset
---------------------------------------

LVS first refused R1: the layout had nine segments of 110.41 um, 993.7 um in all, because each
segment adds two contact heads of 4.5 ohm and the segments had been shortened to keep 6.9 kohm,
while the schematic held one 1004 um resistor, and 1 % separated them. Fix: the array schematics
hold R1 as the same nine segments, 6.97 kohm with their heads. At ss_cold_bcs the heads, which do
not follow the sheet resistance, took gain_1m from 1.4666 to 1.4642 against 1.45.

The first extracted array gave -3.95 mV of output offset with no mismatch at tt. The seqd rail
ran beside the xn rail of each channel for its whole length, 6.3 fF to xn against 1.1 fF to xp, so
every edge put more charge on one side. Fix: a grounded metal3 rail between the input rails and
the phase rails, after which the couplings are 0.59 and 0.99 fF and the offset 0.39 mV.

Magic's transistor generator drew its own source and drain vias under the script's, and the
merged cuts broke V1.a and V1.b. Fix: the generator is called with ``viasrc 0 viadrn 0``. The
other first DRC errors were a gate bar stopping inside its riser (M1.a), lone via pads under the
minimum Metal2 area (M2.d) and the driver's n-tap row at the well edge at both ends of the array
(NW.e).

I/Q co-simulation
-----------------

With the generator's outputs delayed by 100 ps in d_cosim, 0.5 us of the iq bench printed eleven
"time reversal" errors from the Icarus shim. d_cosim shortens a step to meet an output that lies
within its delay, and the solver's retry could land behind the time that Icarus had reached,
which the co-simulation cannot undo. Fix: a 2 ns delay, longer than the 1 ns largest time step,
so every edge is scheduled forward from the step that saw its clock edge.

The first table of steering writes changed its bits on the clock's rising edges (the 200 MHz
digital clock rises at 2.5 ns plus multiples of 5 ns), so the generator sampled half-set
values. Fix: every change falls on a falling edge, and a test of the table checks it.

The running part of the bench takes 13 to 15 minutes of CPU a corner, not the 200 to 300 s
estimated in the plan's review. It keeps about 7,100 time points a microsecond: every sequence
edge takes about 65 points at 5 to 10 ps, the I and Q edges of eight steered channels give about
100 edges a microsecond, and a point costs about 29 ms for the two beamformers (4,053 equations).
KLU took the factoring from a third of the run to 3.5 s of 108 s. The single beamformer that the
bench compares the branch currents and gains with runs only in the short held part.

The frozen-switch mismatch bench of the pair needed 96 s for its operating point at tt with the
default solver, most of it in factoring (4,035 equations), and 5 s with KLU, which it now uses.
It runs no ``.noise``, which KLU would break.

Matching sample without an operating point
------------------------------------------

In the first clean-clone CI run with the drawn arrays (commit 518cafe), mismatch sample 16 of the
matching bench at tt found no operating point: dynamic and true gmin stepping and source
stepping failed, with missing pivots at the internal nodes of rsil instances of the array, and
the run fell back to a transient operating point that was still running after 14 minutes. The
other 29 samples took about 13 s each. Magic writes the array's sixteen dummy R1 segments as
rsil devices with every terminal on vss, and their internal nodes left the default solver
without a pivot at that draw.

Fix: ``layout/merge_fingers.py`` drops resistors whose terminals all sit on one net, as LVS does.
The same sample then converged by gmin stepping in 12 s of CPU, and all 30 samples ran in
1 min 44 s on five cores. A nodeset of the outputs and summing nodes also converged (6 s), and
KLU as well (12 s); neither was needed once the dummies were gone.

Headroom bench lost its load-line probe
---------------------------------------

With the bias block extracted, ``benches/headroom.sp`` stopped at its probe of the load diode's
drain current (``@n.xdut.xcore.xbias.xpo...[ids]``), because Magic numbers the extracted devices
afresh, and every headroom row went unmeasured. Fix: the bench holds a kit copy of the diode
(144/4 um, 18 fingers) with its gate and drain driven to the drawn diode's voltage, and prints the
copy's current. At tt it reads 21.849 uA, as the schematic's own device did.

Co-simulation at a 4 ns largest step
------------------------------------

To save CPU time the iq bench was tried with a 4 ns largest step (scratch copy at tt of the CI run
of fa6f0c4). The Icarus shim printed 33 "time reversal" errors within the first microsecond,
because the generator's outputs are delayed by 2 ns, which no longer exceeds the largest step.
The bench keeps 1 ns. The same copy at 1 ns ran 741 s of CPU with the figures of the CI run.

Bias lines over their ratios by design
--------------------------------------

The new bench of the drawn bias block (``core_bias``) drives kit copies of each line's load at the
voltage of the diode that it mirrors, and reads the lines -8 to +30 % off their design ratios over
the corners, the schematic alike. The source line of the 250 kHz mode is highest (14.6 % at tt,
29.7 % at ff_cold), because nx and nx2 (1 um long) work at 0.39 V and 0.67 V of drain voltage at
tt, and the load line is 5.4 % high, because no's drain sits at 0.75 V against nref's 0.48 V.
The block was drawn at the schematic's sizes, so these stand. The row's window (-25 to +50 %)
holds the spread and catches a lost finger of any two-finger device, of the mode switch or of
pns. A lost finger of the wide mirrors (pt, px, pnt, nsk, po) moves a line by 6 to 25 % only, and
lvs catches it instead (scratch copies with one finger of nmb and of po removed both failed lvs).

CI at 50 minutes with the drawn arrays
--------------------------------------

The clean-clone CI run of fa6f0c4 took 50.0 minutes. The run folders' file times showed where:
about 340 CPU-minutes of benches on 8 cores, of which the model bench took about 13 a corner (it
reran both running records), the I/Q bench 13 to 15 a corner, the 30 offset samples 1.8 each, and
the running benches 4.5 each. signoff starts runs in the order of the rows, the locked file's
first, so the I/Q bench, whose rows came last, started 37 minutes in. Each record was then cut
to what its figure needs, checked on the CI run's own records or on scratch copies at the worst
corner:

* beam, phase and summation: windows of 2 to 4 us instead of 2 to 6 us move every figure by under
  0.0004 dB and 0.002 degrees at all five corners, so the records end at 4 us;
* offset: the 1 MHz mode's mean moves by 0.2 uV from 1 us on and the 250 kHz mode's by 0.7 uV from
  2 us on, and a 4 ns largest step moves it by 0.1 uV at 57 % of the CPU time, so the records end
  at 2 and 3 us with 4 ns steps;
* running benches: a 2 ns largest step reads THD within 0.15 dB of a 0.5 ns run (-89.55 against
  -89.41 dBc at tt in the 1 MHz mode, -74.39 against -74.42 dBc at ss_hot in the 250 kHz mode,
  where 1 ns read -89.13 and -74.55 dBc), the band edge's third harmonic within 0.01 dB, at 70 %
  of the 1 ns CPU time; 4 ns read -85.2 dBc and is not used;
* model: the cubic from the THD benches' held records;
* the I/Q rows lead the project's rows, so its runs start right after the locked benches';
* builds run four at a time (28 s), and the tests run beside the two sign-offs.

The first clean-clone run with these cuts (0486f88) took 34.0 minutes and lost an operating point
(see Operating points lost with every leaf extracted). The run of d7ddd53 took 29.9 minutes: 36 s for the installs and builds, then the
tests (92 s), ``signoff/core.toml`` (1.9 minutes) and ``signoff/skamix.toml`` (1714 s of benches,
44 s of planted faults) side by side. The I/Q bench started 11.6 minutes in and ended at 27.6,
so it still sets the pace. Runs of e730b17 and b72defd, with the same benches and figures, took
30.0 and 34.9 minutes; in the slower one the I/Q runs took 17 to 18 minutes each.

Feedback network layout
-----------------------

C1 (5 units of 50 x 64 um a side) and the bank (24 units of 50 x 50 um a side) could not share one
common-centroid grid, so both now use a 40 x 50 um unit, 8 a side for C1 (+0.05 %) and 30 a side
for the bank (+0.03 %), in an 8 by 10 checkerboard with C1 in the middle rows and a ring of 5 um
dummy units on vss. Magic's cap_cmim generator quietly limits each side to 30 um unless it is
given wmax and lmax, and a port label placed on a via lands on the via layer, where lvs does not
see it; the script passes both limits and keeps labels off vias. ngspice refuses to index the
vector of a one-point ``.ac``, so ``benches/core_fbnet.sp`` uses the value whole.

Once the network had its layout key, the planted fault ``fbnet_bank_phase`` (a schematic patch)
stopped being caught: signoff refused the unchanged extraction as no extraction of the patched
schematic, and ``model_q_1m`` gave no value at all five corners. The patch now plants the same
slip in the schematic and in ``layout/fbnet.tcl``, and its build extracts the network again. On a
patched copy ``model_filter`` read q_1m 1.302 at tt and 1.323 at ss_hot against 0.6 to 0.85.

The stand-in network of ``benches/core_loop.sp`` had C1 at 5 units of 50 x 50 um (18.75 pF a side)
since it was written, against 24 pF in the schematic. It now has the drawn units, 24 pF and
114 pF a side, and ``core_pm_dm`` reads 65.80 degrees at worst (ss_cold, ``signoff sim``) instead
of 66.66.

Core MIM over the kit's recommended total
-----------------------------------------

With the feedback network drawn, ``signoff run signoff/core.toml`` failed drc on MIM.gR, the kit's
recommended total of 174,800 um2 of MIM a chip, which signoff checks over all drawn cells placed
together: the network holds 168,100 um2 (16,100 of it dummies), the OTA's Miller capacitors
58,100 um2 and the CMFB 1,250 um2, 227,450 um2 in all. Without any dummy the total would still be
211,350 um2. Scaling every resistor of the signal path up and the network's capacitors down by k
leaves the Miller capacitors as they are, so the network must shrink by 31 % with the dummy ring
(k = 1.46) or by 24 % without it (k = 1.32). By the noise shares at ss_hot (resistors 84.3 uV, transistors
99.1 uV in the CI run of d7ddd53, every leaf extracted) the resistors' noise grows
as the square root of k, which takes the dynamic range from 66.75 dB to 65.97 dB with the ring
and to 66.19 dB without it. That would trade the matching or all but 0.2 dB of the margin, and
redraw R1 in both arrays, so it was not tried. The rule is open in ``signoff/pending`` (review
L1).

Operating points lost with every leaf extracted
-----------------------------------------------

The first clean-clone CI run with all five leaves extracted (0486f88) found no operating point for
``loop_1m`` at ss_cold: dynamic and true gmin stepping and source stepping failed, and so did the
transient fallback, so ``pm_dm_1m`` and ``pm_cm_1m`` had no value there. With either the bias
block or the feedback network simulated from its schematic the same run converged (68.00 and
68.25 degrees).
In the same CI run mismatch sample 24 of the offset bench reached its operating point only by the
transient fallback. Fix: ``.nodeset`` of the outputs at 0.6 V and the summing nodes at 0.32 V in
the benches' DUT and open-loop fixtures. ``loop_1m`` at ss_cold then converged (68.00 degrees,
tt unchanged at 69.33), and sample 24 converged by gmin stepping to the same offset (-4.9486 and
-9.7356 mV).
