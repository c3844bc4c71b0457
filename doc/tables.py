"""Result tables from a signoff run: python3 doc/tables.py VALUES_CSV RUN_NAME.

Writes doc/results.rst and the block between the results markers of README.md.
"""

import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from skamix_meas import MeasurementError  # noqa: E402
from skamix_meas.runs import bench_of, read_config, read_values  # noqa: E402

# the configuration whose corners, in its order (the locked ones first), are the table's columns
CONFIG = ROOT / "signoff" / "skamix.toml"

# row, label, limit text, and how the worst value is picked: least (min), greatest (max),
# largest magnitude (abs) or farthest from 9 degrees (abs9)
SUMMARY = [
    ("beam_typical", "steered beam against ideal, tt", "within 0.5 dB", "abs"),
    ("beam", "steered beam against ideal", "within 1.5 dB", "abs"),
    ("beam_phase", "steered beam phase against ideal", "within 30 deg", "abs"),
    ("phase_step", "phase step for one 5 ns step", "8 to 10 deg", "abs9"),
    ("summation", "eight channels against eight times one", "within 0.5 dB", "abs"),
    ("dynamic_range", "dynamic range, 1 MHz mode (estimate)", "at least 66 dB", "min"),
    ("thd_1m", "THD, 1 MHz mode", "at most -60 dBc", "max"),
    ("thd_250k", "THD, 250 kHz mode", "at most -60 dBc", "max"),
    ("thd_running_1m", "THD, sequences running at full scale, 1 MHz mode", "at most -60 dBc", "max"),
    ("thd_running_250k", "THD, sequences running at full scale, 250 kHz mode", "at most -60 dBc", "max"),
    ("thd_running_edge", "third harmonic, 500 kHz baseband at full scale, 1 MHz mode", "none (stretch)", "max"),
    ("offset_1m", "output offset, 1 MHz mode, mean and 3 sigma", "within 90 mV", "abs"),
    ("offset_250k", "output offset, 250 kHz mode, mean and 3 sigma", "within 90 mV", "abs"),
    ("pm_dm_1m", "differential phase margin, 1 MHz mode", "at least 55 deg", "min"),
    ("pm_cm_1m", "common-mode phase margin, 1 MHz mode", "at least 50 deg", "min"),
    ("pm_dm_250k", "differential phase margin, 250 kHz mode", "at least 55 deg", "min"),
    ("pm_cm_250k", "common-mode phase margin, 250 kHz mode", "at least 50 deg", "min"),
    ("startup", "start-up to within 30 mV of vcm", "at most 20 us", "max"),
    ("power_1m", "power, 1 MHz mode, tt", "at most 2.5 mW", "max"),
    ("power_250k", "power, 250 kHz mode, tt", "at most 1.2 mW", "max"),
    ("thd_250k_crossing", "THD, 250 kHz mode, ff, 1.08 V, 105 C, bcs passives", "at most -60 dBc", "max"),
    ("startup_crossing", "start-up, ff, 1.08 V, 105 C, bcs passives", "at most 20 us", "max"),
    ("iq_error_typical", "I/Q pair, steered beam of I + jQ against ideal, tt", "within 0.5 dB", "abs"),
    ("iq_error", "I/Q pair, steered beam of I + jQ against ideal", "within 1.5 dB", "abs"),
    ("iq_quadrature", "I/Q quadrature error of identical branches (no mismatch)", "within 1 deg", "abs"),
    ("iq_imbalance", "I/Q gain imbalance of identical branches (no mismatch)", "within 0.08 dB", "abs"),
    ("iq_image_rejection", "I/Q image rejection of identical branches (no mismatch), 4.5 MHz against 5.5 MHz echo",
     "at least 40 dB", "min"),
    ("model_agreement", "model against transistors, beam amplitude", "at most 0.3 dB", "max"),
    ("seqgen_bench", "sequence generator bench failures", "0", "max"),
    ("seqgen_reset", "sequence generator outputs unknown after reset", "0", "max"),
    ("seqgen_route", "sequence generator route and antenna violations", "0", "max"),
    ("seqgen_setup", "sequence generator setup slack, slow and fast, 5 % derate", "at least 0 ns", "min"),
    ("seqgen_hold", "sequence generator hold slack, slow and fast, 5 % derate", "at least 0 ns", "min"),
]

# rows that no analog corner bears, with what their place column says instead
PLACES = {"seqgen_bench": "RTL, Icarus", "seqgen_reset": "RTL, Icarus", "seqgen_route": "routed",
          "seqgen_setup": "routed, both corners", "seqgen_hold": "routed, both corners"}

VIEW = ("the commutator arrays, OTA, CMFB, feedback network and bias block extracted from their layouts (Magic, "
        "parallel fingers merged, capacitors under 0.5 fF folded to ground)")

# view of each bench's figures in the full table; every other bench simulates the circuit as VIEW says
VIEWS = {"model": "model and transistors", "seqgen": "RTL, Icarus", "seqgen_flow": "routed, OpenROAD",
         "iq": "extracted I/Q pair with the RTL in Icarus", "iq_match": "extracted I/Q pair"}
CIRCUIT_VIEW = "extracted core"

# rows whose view says more than their bench's: the co-simulated pair's branches are one netlist twice,
# so these figures carry no mismatch
ROW_VIEWS = {row: VIEWS["iq"] + ", identical branches (no mismatch)"
             for row in ("iq_quadrature", "iq_imbalance", "iq_image_rejection")}


def read(path):
    """Return ({row: {where: [values]}}, {row: unit}); where is the corner, with a row's own conditions."""
    values = defaultdict(lambda: defaultdict(list))
    units = {}
    for value in read_values(path):
        values[value.row][value.corner].append(value.value)
        units[value.row] = value.unit
    return values, units


def worst(numbers, rule):
    if rule == "min":
        return min(numbers)
    if rule == "max":
        return max(numbers)
    if rule == "abs9":
        return max(numbers, key=lambda value: abs(value - 9))
    return max(numbers, key=abs)


def summary(values, units, run):
    lines = [f"<!-- results: written by doc/tables.py from {run}; do not edit by hand -->", "",
             "| figure | limit | worst | where |", "|---|---|---|---|"]
    for row, label, limit, rule in SUMMARY:
        found = [(value, corner) for corner, numbers in values.get(row, {}).items() for value in numbers]
        if not found:
            lines.append(f"| {label} | {limit} | not run | |")
            continue
        if row.startswith("offset"):
            numbers = [value for value, _ in found]
            corner = f"{found[0][1]}, 30 samples"
            text = f"{min(numbers):.3g} to {max(numbers):.3g} mV (mean and 3 sigma)"
        else:
            value = worst([value for value, _ in found], rule)
            corner = PLACES.get(row) or next(corner for number, corner in found if number == value)
            text = f"{value:.4g} {units.get(row, '')}"
        lines.append(f"| {label} | {limit} | {text.strip()} | {corner} |")
    lines += ["", "<!-- end of results -->"]
    return "\n".join(lines)


# the thin margins that the drawn leaves' parasitics eat into (dynamic range at ss_hot, gain at ss_cold_bcs)
MARGINS = ["dynamic_range", "gain_1m", "model_q_1m", "q_1m", "pm_dm_1m", "pm_dm_250k", "pm_cm_1m", "pm_cm_250k"]


def margins(values, units, rows, run):
    """Each row's worst value against its nearer limit, and the room left."""
    lines = ["Margins", "-------", "",
             f"The rows whose margins the parasitics of the drawn leaves take, worst over the corners of {run}.",
             "A row with no limit prints its range.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - row", "     - limit", "     - worst", "     - where", "     - margin"]
    for name in MARGINS:
        if name not in rows:
            raise MeasurementError(f"margins: row {name} is not in the configuration")
        found = [(value, corner) for corner, numbers in values.get(name, {}).items() for value in numbers]
        if not found:
            lines += [f"   * - {name}", "     - -", "     - not run", "     - -", "     - -"]
            continue
        unit = units.get(name, "")
        low, high = rows[name].get("min"), rows[name].get("max")
        if low is None and high is None:
            low_end, high_end = min(found), max(found)
            lines += [f"   * - {name}", "     - none", f"     - {low_end[0]:.4g} to {high_end[0]:.4g} {unit}".rstrip(),
                      f"     - {low_end[1]}, {high_end[1]}", "     - -"]
            continue
        room = [(value - low, value, corner) for value, corner in found if low is not None]
        room += [(high - value, value, corner) for value, corner in found if high is not None]
        left, value, corner = min(room)
        limit = " to ".join(f"{bound:g}" for bound in (low, high) if bound is not None)
        lines += [f"   * - {name}", f"     - {limit} {unit}".rstrip(), f"     - {value:.4g} {unit}".rstrip(),
                  f"     - {corner}", f"     - {left:.3g} {unit}".rstrip()]
    return "\n".join(lines) + "\n"


def full(values, units, run, corners, benches):
    lines = [f".. results: written by doc/tables.py from {run}; do not edit by hand", "",
             "Results by corner", "-----------------", "",
             f"Every figure below comes from {run}. The circuit's benches simulate {VIEW}.",
             "signoff's values file labels them 'configured', the netlists that the configuration's",
             "layout and extracted keys name; the cells file that the runs simulate (for example",
             "``build/signoff/skamix/spec/thd_250k/tt/cells.spice``) holds the extracted netlists of",
             "all five leaves. Noise is an",
             "estimate from ``.noise`` in the two frozen switch states. Where a bench prints one value a",
             "mode or a switch position, the cell lists them in that order. The offset rows give the mean",
             "less and plus three sigma of 30 mismatch samples at tt. ss_cold_bcs is the project's corner at",
             "the worst crossing (ss, 1.08 V, -40 C, bcs passives). The last column holds rows that run at",
             "a corner with other conditions, named beside the value. The model rows fit the Verilog-A",
             "model to block runs of the circuit at each corner and compare the two on the beam stimulus.",
             "The sequence generator's rows are logic runs, which no analog corner bears, and stand at tt.",
             "", ".. list-table::", "   :header-rows: 1", "", "   * - row", "     - view", "     - unit"]
    lines += [f"     - {corner}" for corner in corners] + ["     - other"]
    for row in values:
        if row not in benches:
            raise MeasurementError(f"row {row} is not in the configuration")
        view = ROW_VIEWS.get(row, VIEWS.get(benches[row], CIRCUIT_VIEW))
        lines += [f"   * - {row}", f"     - {view}", f"     - {units.get(row, '') or '-'}"]
        for corner in corners:
            numbers = values[row].get(corner, [])
            lines.append("     - " + (", ".join(f"{number:.4g}" for number in numbers) or "-"))
        others = [f"{number:.4g} ({where})" for where, numbers in values[row].items() if where not in corners
                  for number in numbers]
        lines.append("     - " + (", ".join(others) or "-"))
    return "\n".join(lines) + "\n"


def main(argv, root=ROOT, config=CONFIG):
    if len(argv) != 3:
        print("usage: python3 doc/tables.py VALUES_CSV RUN_NAME", file=sys.stderr)
        return 2
    try:
        values, units = read(argv[1])
        rows, corners = read_config(config)
        page = full(values, units, argv[2], list(corners), {name: bench_of(row) for name, row in rows.items()})
        page += "\n" + margins(values, units, rows, argv[2])
    except MeasurementError as error:
        print(f"doc/tables.py: {error}", file=sys.stderr)
        return 1
    readme = root / "README.md"
    text = readme.read_text()
    start, end = text.find("<!-- results"), text.find("<!-- end of results -->")
    if start < 0 or end < 0:
        print("README.md has no results block", file=sys.stderr)
        return 1
    (root / "doc" / "results.rst").write_text(page)
    readme.write_text(text[:start] + summary(values, units, argv[2]) + text[end + len("<!-- end of results -->"):])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
