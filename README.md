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

## Results

Figures of the run `signoff run signoff/skamix.toml` on the committed schematics (view:
schematic, since nothing is drawn yet). Each cell names the corner of the worst figure over tt,
ss_hot (1.08 V, 105 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C); the offset rows are
30 mismatch samples at tt. Noise is an estimate from `.noise` in the two frozen switch states.

<!-- results: written by doc/tables.py from signoff run signoff/skamix.toml (commit 862a374, 2026-12-19); do not edit by hand -->

| figure | limit | worst | where |
|---|---|---|---|
| steered beam against ideal, tt | within 0.5 dB | -0.1111 dB | tt |
| steered beam against ideal | within 1.5 dB | -0.4357 dB | ss_hot |
| steered beam phase against ideal | within 30 deg | 14.01 deg | ff_cold |
| phase step for one 5 ns step | 8 to 10 deg | 9.055 deg | ff_cold |
| eight channels against eight times one | within 0.5 dB | 0.00283 dB | ss_cold |
| dynamic range, 1 MHz mode (estimate) | at least 66 dB | 66.95 dB | ss_hot |
| THD, 1 MHz mode | at most -60 dBc | -69.17 dBc | ss_hot |
| THD, 250 kHz mode | at most -60 dBc | -62.57 dBc | ss_hot |
| output offset, 1 MHz mode, mean and 3 sigma | within 90 mV | -10.4 to 9.7 mV (mean and 3 sigma) | tt, 30 samples |
| output offset, 250 kHz mode, mean and 3 sigma | within 90 mV | -25.3 to 22.9 mV (mean and 3 sigma) | tt, 30 samples |
| differential phase margin, 1 MHz mode | at least 55 deg | 66.18 deg | ss_cold |
| common-mode phase margin, 1 MHz mode | at least 50 deg | 60.69 deg | ff_cold |
| differential phase margin, 250 kHz mode | at least 55 deg | 67 deg | ss_cold |
| common-mode phase margin, 250 kHz mode | at least 50 deg | 65.55 deg | ff_cold |
| start-up to within 30 mV of vcm | at most 20 us | 1.455 us | ss_hot |
| power, 1 MHz mode, tt | at most 2.5 mW | 1.745 mW | tt |
| power, 250 kHz mode, tt | at most 1.2 mW | 1.081 mW | tt |

<!-- end of results -->

Open rows and parts not built yet are listed in `signoff/pending`, which CI prints.

## Use

Build the netlists and run the main job, the steered beam at the typical corner:

    make beam

Run the tests of the measurement code (what `.ci/run` calls before `signoff run`):

    python3 -m pytest -q

`make signoff` runs every bench at every corner (about 15 minutes on 8 cores), and `make plots`
redraws the datasheet plots from that run (needs matplotlib).

## Required tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is listed in `signoff/pending`. |
| ngspice 45 with the kit's OSDI models | all benches |
| xschem | netlists of the leaf cells (`make netlists`) |
| IHP SG13G2 PDK at `$PDK_ROOT/ihp-sg13g2` | models and symbols |
| Python 3.11 with numpy, scipy, pytest | measurement code and its tests |

## Files

| path | contents |
|---|---|
| `xschem/` | leaf cells: commutator, ota, cmfb, fbnet, bias |
| `netlist/skamix.spice` | hand-written top level |
| `benches/` | ngspice decks, one figure set each, and their shared fixture |
| `skamix_meas/` | measurement code run after the decks (`python3 -m skamix_meas.post BENCH`) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |
| `tests/` | tests of the measurement code, and planted faults |
