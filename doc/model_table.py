"""Model fit table from a signoff run: python3 doc/model_table.py SPEC_FOLDER RUN_NAME.

Reads what the model bench printed at each corner (SPEC_FOLDER/model/CORNER/command.log) and writes
doc/model.rst.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from skamix_meas import MeasurementError  # noqa: E402
from skamix_meas.runs import read_config, read_printed  # noqa: E402

CONFIG = ROOT / "signoff" / "skamix.toml"

# figure, label, unit
FIGURES = [
    ("g_1m", "G, 1 MHz mode", ""),
    ("f3_1m_khz", "cutoff, 1 MHz mode", "kHz"),
    ("q_1m", "Q, 1 MHz mode", ""),
    ("en_1m_nv", "output noise density, 1 MHz mode", "nV/rtHz"),
    ("ef_1m_nv", "1/f output noise density at 1 kHz, 1 MHz mode", "nV/rtHz"),
    ("fc_1m_khz", "1/f corner, 1 MHz mode", "kHz"),
    ("a3_1m", "cubic coefficient, 1 MHz mode", "1/V2"),
    ("g_250k", "G, 250 kHz mode", ""),
    ("f3_250k_khz", "cutoff, 250 kHz mode", "kHz"),
    ("q_250k", "Q, 250 kHz mode", ""),
    ("en_250k_nv", "output noise density, 250 kHz mode", "nV/rtHz"),
    ("ef_250k_nv", "1/f output noise density at 1 kHz, 250 kHz mode", "nV/rtHz"),
    ("fc_250k_khz", "1/f corner, 250 kHz mode", "kHz"),
    ("a3_250k", "cubic coefficient, 250 kHz mode", "1/V2"),
    ("noise_uv", "output noise 1 kHz to 1 MHz, transistors", "uV"),
    ("model_noise_uv", "output noise 1 kHz to 1 MHz, model", "uV"),
    ("noise_low_uv", "output noise 1 kHz to 30 kHz, transistors", "uV"),
    ("model_noise_low_uv", "output noise 1 kHz to 30 kHz, model", "uV"),
    ("held_thd_1m_dbc", "THD with the sequences held, 1 MHz mode, transistors", "dBc"),
    ("model_running_thd_1m_dbc", "THD with the sequences running, 1 MHz mode, model", "dBc"),
    ("held_thd_250k_dbc", "THD with the sequences held, 250 kHz mode, transistors", "dBc"),
    ("model_running_thd_250k_dbc", "THD with the sequences running, 250 kHz mode, model", "dBc"),
    ("transistor_mv", "beam baseband amplitude, transistors", "mV"),
    ("model_mv", "beam baseband amplitude, model", "mV"),
    ("amplitude_error_db", "amplitude error", "dB"),
    ("transistor_cpu_s", "CPU time of the 4 us beam run, transistors", "s"),
    ("model_cpu_s", "CPU time of the 4 us beam run, model", "s"),
]


def page(spec, run, corners):
    columns = {}
    for corner in corners:
        columns[corner] = read_printed(Path(spec) / "model" / corner / "command.log", [name for name, _, _ in FIGURES])
    lines = [f".. model: written by doc/model_table.py from {run}; do not edit by hand", "",
             "Model parameters by corner", "--------------------------", "",
             f"Every figure below was printed by the model bench of {run}. The bench fits G, the natural",
             "frequency and Q to the response of the circuit over its passband. The white output density",
             "en and the 1/f density ef at 1 kHz are fitted to the circuit's noise spectra in both switch",
             "states, less what the bench's own 500 ohm sources give through the model, so that the model's",
             "integrated output noise equals the circuit's from 1 kHz to 30 kHz and from 1 kHz to 1 MHz. The",
             "cubic coefficient a3 is fitted to the third harmonic of the THD benches (100 kHz on all eight",
             "channels with the sequences held, 0.8 Vpp out), over the two periods that those benches measure,",
             "and is negative where the circuit expands. That record costs far less CPU time than a running",
             "bench, and its THD reads up to 6 dB above the running figure, so the model's THD on the running",
             "stimulus errs high. The bench then runs the model and the circuit on the beam stimulus, and the",
             "model alone on both running benches, whose transistor figures are the rows thd_running_1m and",
             "thd_running_250k of the same run. Every leaf of the circuit is extracted.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - figure", "     - unit"]
    lines += [f"     - {corner}" for corner in corners]
    for name, label, unit in FIGURES:
        lines += [f"   * - {label}", f"     - {unit or '-'}"]
        lines += [f"     - {columns[corner][name]:.4g}" for corner in corners]
    return "\n".join(lines) + "\n"


def main(argv, root=ROOT, config=CONFIG):
    if len(argv) != 3:
        print("usage: python3 doc/model_table.py SPEC_FOLDER RUN_NAME", file=sys.stderr)
        return 2
    try:
        _, corners = read_config(config)
        text = page(argv[1], argv[2], list(corners))
    except MeasurementError as error:
        print(f"doc/model_table.py: {error}", file=sys.stderr)
        return 1
    (root / "doc" / "model.rst").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
