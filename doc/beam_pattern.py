"""Beam pattern of the model over every steering step: python3 doc/beam_pattern.py MODEL_RUN_FOLDER.

MODEL_RUN_FOLDER is the tt folder of a `model` bench run. It holds the fitted card model_params.spice,
the corner's header and the bench's printed figures (command.log), which give the CPU time of its
transistor and model beam runs. The single model and the I/Q model pair run at every step. Writes
doc/beam_pattern.txt and doc/beam_pattern.png, doc/beam_pattern_iq.txt and doc/beam_pattern_iq.png, and
exits 1 when a run failed.
"""

import argparse
import datetime
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from skamix_meas import MeasurementError  # noqa: E402
from skamix_meas.model import IQ_DUT, IQ_OUTPUT, Run, image_rejection_db, iq_deck, iq_record, localise  # noqa: E402
from skamix_meas.post import baseband  # noqa: E402
from skamix_meas.runs import commit, read_printed  # noqa: E402

CHANNELS = 8
STEP_S = 5e-9
PERIOD_STEPS = 40
ECHO_LAG_STEPS = 4
TONE_HZ = 5.5e6
SEQUENCE_HZ = 5e6
MODES = {"1m": 1, "250k": 0}

# the 250 kHz mode settles in about 6 us, so both modes run 16 us and are fitted after 6 us
RECORD = ("tran 0.2n 16u 0 1n", (6e-6, 16e-6))


def array_factor_db(step, lag_steps=ECHO_LAG_STEPS, channels=CHANNELS):
    """Ideal baseband gain in dB against the aligned sum, channel k's sequence delayed by k * step steps.

    Channel k's echo lags k * lag_steps steps. Its baseband phasor turns by 2 pi (f_seq step - f_in lag) k
    times the step time, so the pattern repeats every 40 steps of a 5 MHz sequence.
    """
    k = np.arange(channels)
    angle = 2 * math.pi * STEP_S * k * (SEQUENCE_HZ * step - TONE_HZ * lag_steps)
    return 20 * math.log10(abs(np.sum(np.exp(1j * angle))) / channels)


def pattern_db(amplitudes):
    """Amplitudes in dB against their largest."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.size == 0 or np.any(~np.isfinite(amplitudes)) or np.any(amplitudes <= 0):
        raise MeasurementError(f"pattern: amplitudes must be finite and positive, got {amplitudes}")
    return 20 * np.log10(amplitudes / amplitudes.max())


def overrides(step, fast):
    values = {"fast": fast}
    values.update({f"sd{k}": f"{k * step * STEP_S:.4g}" for k in range(CHANNELS)})
    return values


def long_record(text):
    text, count = re.subn(r"^tran .*$", RECORD[0], text, flags=re.MULTILINE)
    if count != 1:
        raise MeasurementError(f"beam deck: {count} tran lines, one expected")
    return text


def sweep_deck(beam_text, header, card, step, fast):
    return long_record(localise(beam_text, header, card, ROOT / "netlist/skamix_model.spice",
                                ROOT / "benches/fixture.spice", ROOT / "benches/dut_model.spice", overrides(step, fast)))


def iq_sweep_deck(beam_text, header, card, dut, step, fast):
    return long_record(iq_deck(beam_text, header, card, dut, overrides(step, fast)))


def iq_point(path):
    """(amplitude of I + jQ at +500 kHz, image rejection in dB) of one I/Q record."""
    _, _, positive, negative = iq_record(path, *RECORD[1])
    return abs(positive), image_rejection_db(positive, negative)


def plot(steps, patterns, ideal, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=100)
    axes.plot(steps, ideal, "k:", linewidth=1.5, zorder=3, label="ideal array factor")
    for (mode, values), style in zip(patterns.items(), ("o-", "s--")):
        axes.plot(steps, values, style, markersize=3, label=f"model, {mode_label(mode)} mode")
    axes.set_xlabel("steering step (5 ns), channel k delayed by k steps")
    axes.set_ylabel("baseband amplitude (dB)")
    axes.set_ylim(-40, 2)
    axes.set_xlim(0, PERIOD_STEPS - 1)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(out)


def iq_plot(steps, patterns, rejections, ideal, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5.4), dpi=100, sharex=True)
    upper.plot(steps, ideal, "k:", linewidth=1.5, zorder=3, label="ideal array factor")
    for (mode, values), style in zip(patterns.items(), ("o-", "s--")):
        upper.plot(steps, values, style, markersize=3, label=f"I + jQ, {mode_label(mode)} mode")
    for (mode, values), style in zip(rejections.items(), ("o-", "s--")):
        lower.plot(steps, values, style, markersize=3, label=f"{mode_label(mode)} mode")
    upper.set_ylabel("I + jQ at +500 kHz (dB)")
    upper.set_ylim(-40, 2)
    lower.set_ylabel("image rejection (dB)")
    lower.set_xlabel("steering step (5 ns), channel k delayed by k steps")
    lower.set_xlim(0, PERIOD_STEPS - 1)
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(out)


def mode_label(mode):
    return mode.replace("m", " MHz").replace("k", " kHz")


def relative(amplitudes, mode, kind):
    """pattern_db of the finite amplitudes, failed runs kept as NaN in their places."""
    finite = [value for value in amplitudes if math.isfinite(value)]
    if not finite:
        raise MeasurementError(f"every {kind} run of the {mode} mode failed")
    pattern = iter(pattern_db(finite))
    return [next(pattern) if math.isfinite(value) else math.nan for value in amplitudes]


def cell(value, width, scale=1.0):
    return f"{value * scale:{width}.{3 if scale != 1.0 else 2}f}" if math.isfinite(value) else f"{'failed':>{width}}"


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("run_folder", type=Path)
    parser.add_argument("--work", type=Path, default=ROOT / "build/sweeps/pattern")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--command", default="make sweep")
    arguments = parser.parse_args(argv[1:])

    card = (arguments.run_folder / "model_params.spice").resolve()
    header = (arguments.run_folder / "header.spice").resolve()
    for path in (card, header):
        if not path.is_file():
            print(f"error: {path}: no such file; run the model bench first", file=sys.stderr)
            return 1
    try:
        bench = read_printed(arguments.run_folder / "command.log",
                             ("transistor_cpu_s", "model_cpu_s", "model_iq_cpu_s"))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # the single model and the pair run side by side, each in a folder of its own
    work = arguments.work.resolve()
    folders = {kind: work / kind for kind in ("single", "iq")}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)
        # twelve digits, because the 16 us records hold time steps that nine digits print as equal
        (folder / ".spiceinit").write_text(f"set num_threads=1\nset numdgt=12\nosdi {ROOT / 'build/model/skamix.osdi'}\n")
    dut = folders["iq"] / "dut_iq_model.spice"
    dut.write_text(IQ_DUT)
    beam_text = (ROOT / "benches/beam.sp").read_text()
    steps = list(range(PERIOD_STEPS))
    amplitudes = {kind: {mode: [] for mode in MODES} for kind in folders}
    rejections = {mode: [] for mode in MODES}
    failures, cpu, started = [], {kind: 0.0 for kind in folders}, time.process_time()
    outputs = {"single": "beam.txt", "iq": IQ_OUTPUT}
    for mode, fast in MODES.items():
        for step in steps:
            names = {"single": f"pattern_{mode}_{step}", "iq": f"pattern_iq_{mode}_{step}"}
            decks = {"single": lambda: sweep_deck(beam_text, header, card, step, fast),
                     "iq": lambda: iq_sweep_deck(beam_text, header, card, dut, step, fast)}
            jobs = {}
            for kind, deck in decks.items():
                try:
                    jobs[kind] = Run(folders[kind], names[kind], deck(), [outputs[kind]],
                                     env={"SPICE_USERINIT_DIR": str(folders[kind])})
                except MeasurementError as error:
                    failures.append(f"{names[kind]}: {error}")
            for kind, name in names.items():
                amplitude, rejection = math.nan, math.nan
                try:
                    if kind in jobs:
                        cpu[kind] += jobs[kind].wait()
                        path = folders[kind] / outputs[kind]
                        if kind == "iq":
                            amplitude, rejection = iq_point(path)
                        else:
                            amplitude, _ = baseband(path, *RECORD[1])
                except MeasurementError as error:
                    failures.append(f"{name}: {error}")
                amplitudes[kind][mode].append(amplitude)
                if kind == "iq":
                    rejections[mode].append(rejection)
    fits = time.process_time() - started
    runs = 2 * len(steps)

    try:
        patterns = {kind: {mode: relative(values, mode, kind) for mode, values in amplitudes[kind].items()}
                    for kind in folders}
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    ideal = pattern_db([10 ** (array_factor_db(step) / 20) for step in steps])
    origin = [f"# {commit()}, {datetime.date.today().isoformat()}",
              f"# model card {card.relative_to(ROOT) if card.is_relative_to(ROOT) else card}, fitted by the model bench",
              f"# plane-wave echo at {TONE_HZ / 1e6:g} MHz, 50 mVpp, channel k lagging {ECHO_LAG_STEPS}k steps;"
              f" channel k's {SEQUENCE_HZ / 1e6:g} MHz sequence delayed by k times the steering step;"
              f" 500 kHz baseband fitted over {RECORD[1][0] * 1e6:g} to {RECORD[1][1] * 1e6:g} us"]
    failed = [f"# failed runs: {len(failures)}"] + [f"#   {failure}" for failure in failures]

    lines = [f"# beam pattern of the Verilog-A model: written by doc/beam_pattern.py ({arguments.command}),", *origin,
             f"# {runs} model runs, {cpu['single']:.1f} s CPU ({cpu['single'] / runs:.2f} s a run), and"
             f" {fits:.1f} s for the fits of both tables;"
             f" the model bench's 4 us beam run at tt took {bench['transistor_cpu_s']:.1f} s CPU on transistors"
             f" and {bench['model_cpu_s']:.2f} s on the model", *failed,
             "step  delay_ns  amplitude_1m_mv  pattern_1m_db  amplitude_250k_mv  pattern_250k_db  ideal_db"]
    single, pattern = amplitudes["single"], patterns["single"]
    for index, step in enumerate(steps):
        lines.append(f"{step:4d}  {step * STEP_S * 1e9:8.0f}  {cell(single['1m'][index], 15, 1e3)}  "
                     f"{cell(pattern['1m'][index], 13)}  {cell(single['250k'][index], 17, 1e3)}  "
                     f"{cell(pattern['250k'][index], 15)}  {ideal[index]:8.2f}")
    (arguments.out / "beam_pattern.txt").write_text("\n".join(lines) + "\n")
    plot(steps, pattern, ideal, arguments.out / "beam_pattern.png")

    lines = [f"# I/Q beam pattern of the Verilog-A model pair: written by doc/beam_pattern.py ({arguments.command}),",
             *origin,
             "# Q sequences a quarter period ahead of the I ones; I + jQ at +500 kHz against the largest of its mode,"
             " and image rejection, I + jQ at +500 kHz over I + jQ at -500 kHz",
             f"# {runs} runs of the pair, {cpu['iq']:.1f} s CPU ({cpu['iq'] / runs:.2f} s a run), and"
             f" {fits:.1f} s for the fits of both tables; the model bench's 4 us run of the pair at tt took"
             f" {bench['model_iq_cpu_s']:.2f} s CPU", *failed,
             "step  delay_ns  iq_amplitude_1m_mv  iq_pattern_1m_db  rejection_1m_db  iq_amplitude_250k_mv"
             "  iq_pattern_250k_db  rejection_250k_db  ideal_db"]
    iq, pattern = amplitudes["iq"], patterns["iq"]
    for index, step in enumerate(steps):
        lines.append(f"{step:4d}  {step * STEP_S * 1e9:8.0f}  {cell(iq['1m'][index], 18, 1e3)}  "
                     f"{cell(pattern['1m'][index], 16)}  {cell(rejections['1m'][index], 15)}  "
                     f"{cell(iq['250k'][index], 20, 1e3)}  {cell(pattern['250k'][index], 18)}  "
                     f"{cell(rejections['250k'][index], 17)}  {ideal[index]:8.2f}")
    (arguments.out / "beam_pattern_iq.txt").write_text("\n".join(lines) + "\n")
    iq_plot(steps, pattern, rejections, ideal, arguments.out / "beam_pattern_iq.png")

    print(f"sweep: {runs} runs of the model, {cpu['single']:.1f} s CPU, and {runs} of the pair, {cpu['iq']:.1f} s CPU,"
          f" {fits:.1f} s for the fits; the same 4 us beam point at tt: {bench['transistor_cpu_s']:.1f} s CPU on"
          f" transistors, {bench['model_cpu_s']:.2f} s on the model")
    for failure in failures:
        print(f"failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
