# skamix

skamix is an eight-channel mixer-based subarray beamformer for the receive path of an industrial
phased-array ultrasonic flaw detector, on IHP SG13G2 with sg13_lv devices at 1.2 V. Each channel's
echo is commutated by a plus-or-minus-1 sequence into the summing nodes of one fully differential
two-stage OTA. The OTA closes an active-Gm-RC biquad, so one amplifier mixes, delays (5 ns steps on
a 200 MHz sequence grid), sums and low-pass filters the eight echoes into a 1 MHz or 250 kHz
baseband for a sub-Nyquist ADC. The architecture follows "Single-chip mixer-based subarray
beamformer for sub-Nyquist sampling in ultrasound imaging" (Kanemoto, Spaulding, Murmann,
Section 3).

```
 inp[k] --500R--+--R1--+           +------- R2 -------+
                |      |  x8       |                  |
 inn[k] --500R--+--R1--+--commutator--sump--+----+  OTA  +--outp--+ 2 pF
                        (seq[k])     C1 ==  |    |  +    |        |
                                   --sumn--+-----+  -    +--outn--+ 2 pF
                                           |                  |
                                           +------- R2 -------+
            bias (ibias, mode) --- OTA --- CMFB (vcm)      fbnet (mode: C1 bank)
```

The I/Q top level (`netlist/skamix_iq.spice`) holds two such beamformers on the same eight echoes,
the Q one's commutators driven by sequences a quarter period ahead, so that the complex baseband
I + jQ gives amplitude and phase and keeps an echo below the sequence frequency apart from one
above it.

## Results

Figures of the run `signoff run signoff/skamix.toml` named in the table's first line, with all
five leaves (commutator arrays, OTA, CMFB, feedback network and bias block) extracted from their
layouts (Magic's netlists with parallel fingers merged and capacitors under 0.5 fF folded to
ground, see `layout/merge_fingers.py`).
Each cell names the corner of the worst figure over the locked corners tt, ss_hot (1.08 V,
105 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C) and the project corner ss_cold_bcs
(ss, 1.08 V, -40 C, bcs passives), the worst crossing of the specification's ranges for THD in the
250 kHz mode; the offset rows are 30 mismatch samples at tt. Noise is an estimate from `.noise` in
the two frozen switch states. The THD rows hold the sequences, as the specification states them.
The rows marked "sequences running" drive all eight channels at 100 mVpp with 5 MHz sequences and
a 5.1 MHz echo (100 kHz baseband), and the third-harmonic row a 5.5 MHz echo, whose 500 kHz
baseband sits at the upper end of the band. Two rows run the thd_250k and startup benches at ff with
bcs passives, 1.08 V and 105 C: a crossing near the THD limit, and one where start-up failed
before the common-mode fix in the design notes. The I/Q rows run the I/Q pair on a steered
5.5 MHz echo at 50 mVpp with its sequences from the generator's RTL, co-simulated in Icarus.
Their branches are one netlist twice, so quadrature, imbalance and image rejection check the logic
and wiring only; with mismatch the datasheet estimates about 50 dB of image rejection.

<!-- results: written by doc/tables.py from signoff run signoff/skamix.toml (clean-clone CI run of commit d7ddd53, 2026-12-21); do not edit by hand -->

| figure | limit | worst | where |
|---|---|---|---|
| steered beam against ideal, tt | within 0.5 dB | -0.1 dB | tt |
| steered beam against ideal | within 1.5 dB | -0.5155 dB | ss_cold_bcs |
| steered beam phase against ideal | within 30 deg | 16.78 deg | ff_cold |
| phase step for one 5 ns step | 8 to 10 deg | 9.037 deg | ff_cold |
| eight channels against eight times one | within 0.5 dB | -0.004473 dB | ss_hot |
| dynamic range, 1 MHz mode (estimate) | at least 66 dB | 66.75 dB | ss_hot |
| THD, 1 MHz mode | at most -60 dBc | -75.72 dBc | ss_hot |
| THD, 250 kHz mode | at most -60 dBc | -72.33 dBc | ss_hot |
| THD, sequences running at full scale, 1 MHz mode | at most -60 dBc | -76.41 dBc | ss_hot |
| THD, sequences running at full scale, 250 kHz mode | at most -60 dBc | -74.26 dBc | ss_hot |
| third harmonic, 500 kHz baseband at full scale, 1 MHz mode | none (stretch) | -65.22 dBc | ss_cold |
| output offset, 1 MHz mode, mean and 3 sigma | within 90 mV | -12.3 to 13.2 mV (mean and 3 sigma) | tt, 30 samples |
| output offset, 250 kHz mode, mean and 3 sigma | within 90 mV | -26.5 to 26.1 mV (mean and 3 sigma) | tt, 30 samples |
| differential phase margin, 1 MHz mode | at least 55 deg | 68 deg | ss_cold |
| common-mode phase margin, 1 MHz mode | at least 50 deg | 85.03 deg | ss_cold_bcs |
| differential phase margin, 250 kHz mode | at least 55 deg | 66.27 deg | ss_cold |
| common-mode phase margin, 250 kHz mode | at least 50 deg | 82.01 deg | ss_cold_bcs |
| start-up to within 30 mV of vcm | at most 20 us | 2.074 us | ss_cold_bcs |
| power, 1 MHz mode, tt | at most 2.5 mW | 1.983 mW | tt |
| power, 250 kHz mode, tt | at most 1.2 mW | 1.052 mW | tt |
| THD, 250 kHz mode, ff, 1.08 V, 105 C, bcs passives | at most -60 dBc | -68.39 dBc | ff_cold temp=105 vdd=1.08 |
| start-up, ff, 1.08 V, 105 C, bcs passives | at most 20 us | 1.532 us | ff_cold temp=105 vdd=1.08 |
| I/Q pair, steered beam of I + jQ against ideal, tt | within 0.5 dB | -0.3318 dB | tt |
| I/Q pair, steered beam of I + jQ against ideal | within 1.5 dB | -0.8866 dB | ss_cold_bcs |
| I/Q quadrature error of identical branches (no mismatch) | within 1 deg | 0.001508 deg | ss_hot |
| I/Q gain imbalance of identical branches (no mismatch) | within 0.08 dB | 0.0003696 dB | ss_hot |
| I/Q image rejection of identical branches (no mismatch), 4.5 MHz against 5.5 MHz echo | at least 40 dB | 92.04 dB | ss_hot |
| model against transistors, beam amplitude | at most 0.3 dB | 0.05641 dB | ss_hot |
| sequence generator bench failures | 0 | 0 | RTL, Icarus |
| sequence generator outputs unknown after reset | 0 | 0 | RTL, Icarus |
| sequence generator route and antenna violations | 0 | 0 | routed |
| sequence generator setup slack, slow and fast, 5 % derate | at least 0 ns | 0.3668 ns | routed, both corners |
| sequence generator hold slack, slow and fast, 5 % derate | at least 0 ns | 0.0812 ns | routed, both corners |

<!-- end of results -->

Open rows and parts not built yet are listed in `signoff/pending`, which CI prints.

## Drawn cells

The OTA and its CMFB are drawn by short Magic Tcl scripts (`layout/ota.tcl`, `layout/cmfb.tcl`)
from the kit's device generators, with the input pair in two cross-coupled pairs of wells, every
matched pair interdigitated common-centroid with dummies, and the Miller capacitors, nulling
resistors and degeneration resistor mirrored about the axis. The commutator array
(`layout/commutators.tcl`) draws a channel as a unit cell and stacks eight: the two R1 of a
channel as nine matched rsil segments each with dummy segments at the ends, the straight and cross
switches of each summing node mirrored about the axis between the sump and sumn buses, which run
through every cell, the driver below them, and grounded rails between the sequence lines and the
signal wiring. The I/Q pair's array (`layout/commutators_iq.tcl`) is the same script with R1
500 ohm shorter. The feedback network (`layout/fbnet.tcl`) holds C1 and the slow-mode bank as one
common-centroid array of 40 x 50 um cap_cmim units with the plate orientations of each pair
interleaved and a ring of dummy units, R2 as interdigitated rsil segments with end dummies, and
the bank switches mirrored about the array's axis. The bias block (`layout/bias.tcl`) places the
reference diode and every mirror that sets a current common-centroid with dummies, and its lines
leave on one edge toward the OTA. `signoff run signoff/core.toml` judges the drawn cells alone:
DRC with the kit's KLayout deck, LVS and extraction by Magic, row `core_pm_dm` on the `core_loop`
bench, row `core_commutator_balance` on the `core_commutator` bench (channel 0 of the extracted
array alone, its transconductance into summing nodes held at 0.32 V in the crossed state against
the straight one), row `core_fbnet_cap_ratio` on the `core_fbnet` bench (the extracted network
alone, the capacitance across the summing nodes at 100 kHz in the 250 kHz mode over the 1 MHz
mode), row `core_bias_lines` on the `core_bias` bench (the extracted bias block alone, each
line's current into a kit copy of its load against its design ratio, both modes), and three
planted layout faults. Layout plots are `doc/layout_ota.png`, `doc/layout_cmfb.png`,
`doc/layout_commutators.png`, `doc/layout_fbnet.png` and `doc/layout_bias.png`.

Figures of `signoff run signoff/core.toml` in the clean-clone CI run of commit d7ddd53 (SIGNOFF
OPEN: the kit's recommended MIM total, below), extracted layouts:

| figure | limit | value |
|---|---|---|
| DRC, kit's KLayout deck | no violation | none in any cell, except the recommended rule MIM.gR over the six cells placed together (open in `signoff/pending`) |
| LVS | match | match, all six cells |
| differential phase margin of the drawn OTA and CMFB alone (`core_pm_dm`), 1 MHz and 250 kHz modes | at least 55 deg | 65.80 deg worst (ss_cold); 65.80 to 68.41 deg over the four corners and both modes |
| crossed against straight transconductance of channel 0 of the drawn array (`core_commutator_balance`) | within 1 % | -0.00035 to 0.00024 % over the four corners |
| capacitance across the summing nodes, 250 kHz mode over 1 MHz mode, of the drawn network alone (`core_fbnet_cap_ratio`) | 3.3 to 7.4 | 4.7446 to 4.7451 over the four corners |
| each bias line's current against its design ratio, drawn bias block alone (`core_bias_lines`) | -25 to +50 % | -7.64 (ss_cold) to +29.73 % (ff_cold) over the four corners and both modes |
| OTA area | | 312.8 x 389.3 um, 121,773 um2 |
| CMFB area | | 5,119 um2 |
| commutator array area | | 321.2 x 149.8 um, 48,103 um2 (I/Q array 321.2 x 141.8 um, 45,533 um2) |
| feedback network area | | 501.7 x 442.8 um, 222,140 um2 |
| bias block area | | 153.6 x 73.7 um, 11,326 um2 |
| drawn area of one beamformer (all five leaves) | | 408,461 um2 (0.408 mm2) |
| MIM in the drawn core (kit's recommended total a chip: 174,800 um2) | | 227,450 um2 |
| extracted wiring capacitance (Magic) | | 6516 fF (OTA), 210 fF (CMFB), 3731 fF (commutator array), 3523 fF (I/Q array), 4401 fF (feedback network), 600 fF (bias block) |
| planted layout faults: an input-pair unit wired to sumn; a cross switch gated by the straight phase; a bank unit's bottom plate off its bus | caught | all three caught by lvs |

## Use

The main job, the steered beam at the typical corner, builds what it simulates (the netlists, the
layouts, their extracted netlists and the compiled model) and then runs:

    make beam

Every build first checks that `$PDK_ROOT` holds the kit's files that it reads, and names the first
one missing (`make kit`).

Run the tests of the measurement code, the model and the sequence generator's bench (what
`.ci/run` calls before `signoff run`):

    python3 -m pytest -q

`make signoff` runs every bench at every corner, the model bench, the co-simulated I/Q bench, the
sequence generator's testbench and its OpenROAD flow, and the planted faults. The whole of
`.ci/run` took 29.9 minutes on 8 cores in a clean clone of commit d7ddd53 with an empty HOME. The
installs and the builds (four at a time) took 36 s. Then three jobs ran side by side: the tests
(452 passed in 92 s), `signoff/core.toml` (1.9 minutes, faults 41 s) and `signoff/skamix.toml`
(1714 s of benches and 44 s of planted faults). By the run folders' file times, the locked rows'
benches started first, the last of them 11.5 minutes in, among them the 30 offset samples (37 to
44 s each) and the model bench (3.0 to 3.7 minutes a corner). The co-simulated I/Q bench started 11.6 minutes in
and took 13 to 15 minutes a corner, so it sets the pace, and the running, matching and I/Q
matching benches filled the other cores until 29.2 minutes. The sequence generator's flow ran
from 11.5 to 22.2 minutes. Two later clean-clone runs with the same benches (e730b17 and b72defd,
identical figures) took 30.0 and 34.9 minutes; in the slower one each I/Q run took 17 to 18
minutes instead of 13 to 15, so the time varies with the machine by about a sixth. The cuts that
took CI from the 50.0 minutes of commit fa6f0c4 are in the design notes (CI at 50 minutes with
the drawn arrays).
`make datasheet RUN="..."` remakes the datasheet's tables and plots from that run (needs
matplotlib). The sequence generator's parts also run alone: `bash benches/seqgen.sh` (Icarus,
about 10 s) and `bash flow/seqgen.sh` (the stock flow into `build/flow/seqgen`, about 7 minutes on
three cores). The I/Q pair runs alone as `make cosim` and
`signoff sim signoff/skamix.toml iq --corner tt` (about 14 minutes of CPU).

Three sweeps stay outside CI. `make sweep` fits the model at tt and runs it over every steering
step in both modes, for the single beamformer and for the I/Q model pair, and writes
`doc/beam_pattern.txt`, `doc/beam_pattern_iq.txt` and their plots (8 minutes, after commit
a891635 with every leaf extracted). `make crossings` runs the shortest bench of each block at ten
crossings of process, supply, temperature and passives with every leaf extracted and writes
`doc/crossings.rst`, and `make mismatch` runs the offset bench with 30 samples at tt, ss_cold and
ff_cold and the channel-matching bench and writes `doc/mismatch.rst`. Each exits non-zero when a
run fails or a figure misses, after writing its table. Both pages were last written on the circuit
of a891635 with the changes of the next commit to the Makefile and `doc/crossings.py` (both exited
0, 21 and 18 minutes on 8 cores run together). Every row held at every crossing; the stretch rows
of dynamic range and of THD in the 250 kHz mode missed at some, as `signoff/pending` lists.

## Required tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is listed in `signoff/pending`. |
| ngspice 45 with the kit's OSDI models | all benches |
| xschem | netlists of the leaf cells (`make netlists`) |
| Magic 8.3 | layouts (`make layout`) and their extraction (`make extracted`) |
| KLayout | the kit's DRC deck, run by signoff; layout plots |
| OpenVAF | compiles the Verilog-A model (`make model`) |
| Icarus Verilog | the sequence generator's testbench, and its co-simulation with the I/Q pair through ngspice's d_cosim (`ivlng`) |
| OpenROAD-flow-scripts at `$FLOW_HOME`, with Yosys and OpenROAD | the sequence generator's flow, on the kit's `ihp-sg13g2` platform |
| IHP SG13G2 PDK at `$PDK_ROOT/ihp-sg13g2` | models, symbols, device generators and rule decks |
| Python 3.11 with numpy, scipy, pytest | measurement code and its tests; matplotlib for `make plots` and `make sweep` |

## Files

| path | contents |
|---|---|
| `xschem/` | leaf cells: the commutator arrays (`commutators`, `commutators_iq`) of the commutator unit, ota, cmfb, fbnet, bias |
| `netlist/skamix.spice` | hand-written top level, `skamix` around `skamix_core` |
| `netlist/skamix_iq.spice` | hand-written I/Q top level, `skamix_iq`: two branches on one bias block |
| `netlist/skamix_model.spice`, `netlist/skamix_iq_model.spice` | the Verilog-A model wrapped in the ports of each top level |
| `model/skamix.va` | Verilog-A behavioural model, compiled by OpenVAF (`make model`) |
| `rtl/seqgen.sv` | sequence generator; `benches/seqgen_cosim.sv` wraps it for the co-simulation (`make cosim`) |
| `flow/` | configuration and script of the sequence generator's OpenROAD flow, its report reader |
| `layout/` | layout scripts of every leaf (OTA, CMFB, commutator arrays, feedback network, bias block), and the finger merge and capacitor fold of their extracted netlists |
| `benches/` | ngspice decks, one figure set each, their shared fixture, and the sequence generator's Icarus testbench |
| `skamix_meas/` | measurement code run after the decks (`python3 -m skamix_meas.post BENCH`) and the model bench (`python3 -m skamix_meas.model`) |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `sweeps/` | configuration of the crossing sweep |
| `doc/` | datasheet, design review, design notes, result, model, crossing and mismatch tables, beam pattern, plots, and their generators |
| `tests/` | tests of the measurement code and generators, and planted faults |
