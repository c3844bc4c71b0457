"""Model bench: fits the Verilog-A model to block runs at one corner and compares it with the transistors.

Run as `python3 -m skamix_meas.model` from the project root (`... model filter` fits only the biquad to
the response bench), as signoff's command bench `model`, with
SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set. The block runs are the project's own decks
(response, noise, thd_1m, thd_250k, beam) with their includes pointed at this corner's netlists,
each in a folder of its own under SIGNOFF_DIR. The fitted card also drives the model pair of the I/Q top
level (netlist/skamix_iq_model.spice) on the beam stimulus with quadrature sequences.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .errors import MeasurementError
from .figures import ratio_db, wrap_deg
from .iq import complex_baseband
from .ngspice import read_table
from .noise import integrate
from .post import (BASEBAND_HZ, THD_PERIODS, THD_START_S, THD_TONE_HZ, TONE_HZ, WINDOW, baseband, held_record,
                   ideal_baseband, running)
from .response import biquad, cutoff
from .spectrum import phasor_fit, thd_dbc

ROOT = Path(__file__).resolve().parent.parent
MODES = {"1m": 1, "250k": 0}
NOISE_BAND = (1e3, 1e6)
LOW_BAND = (1e3, 30e3)
FLICKER_HZ = 1e3
INCLUDES = {"../netlist/skamix.spice": "netlist", "fixture.spice": "fixture", "dut.spice": "dut"}
CHANNELS = 8
STEP_S = 5e-9
ECHO_LAG_STEPS = 4
ECHO_AMPLITUDE = 25e-3


# decks

def localise(text, header, netlist, top, fixture, dut, overrides=None):
    """A bench deck with its three includes pointed at the given files and the corner's header and cells.

    The title line stays first; the header and the cells follow it. Overrides become .param lines ahead
    of the control block, after every .param of the deck and its fixture, so that they win.
    """
    lines = text.splitlines()
    if not lines or lines[0].startswith("."):
        raise MeasurementError("deck: no title line")
    targets = {"netlist": top, "fixture": fixture, "dut": dut}
    found, body = set(), []
    for line in lines[1:]:
        match = re.fullmatch(r"\s*\.include\s+(\S+)\s*", line, flags=re.IGNORECASE)
        if match and match[1] in INCLUDES:
            role = INCLUDES[match[1]]
            if role in found:
                raise MeasurementError(f"deck: {match[1]} is included twice")
            found.add(role)
            body.append(f".include {targets[role]}")
        else:
            body.append(line)
    missing = sorted(set(INCLUDES) - {name for name, role in INCLUDES.items() if role in found})
    if missing:
        raise MeasurementError(f"deck: no include of {', '.join(missing)}")
    if overrides:
        control = next((index for index, line in enumerate(body) if line.strip().lower() == ".control"), len(body))
        body[control:control] = [f".param {name}={value}" for name, value in overrides.items()]
    head = [lines[0]] + [f".include {path}" for path in (header, netlist) if path]
    return "\n".join(head + body) + "\n"


class Run:
    """One ngspice run, started at once in a folder of its own; wait() gives its CPU seconds."""

    def __init__(self, folder, name, text, outputs, env=None):
        self.folder, self.name, self.outputs = Path(folder), name, outputs
        self.folder.mkdir(parents=True, exist_ok=True)
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        (self.folder / f"{name}.sp").write_text(text)
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=self.log,
                                        stderr=subprocess.STDOUT, env={**os.environ, **(env or {})})

    def wait(self):
        """Fails unless ngspice exits 0, prints no error and writes every output."""
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = status = os.waitstatus_to_exitcode(status)
        self.log.close()
        log = self.folder / f"{self.name}.log"
        if status != 0 or re.search(r"^\s*error", log.read_text(errors="replace"), flags=re.IGNORECASE | re.MULTILINE):
            raise MeasurementError(f"{self.name}: ngspice failed (exit {status}); see {log}")
        missing = [output for output in self.outputs if not (self.folder / output).exists()]
        if missing:
            raise MeasurementError(f"{self.name}: ngspice wrote no {', '.join(missing)}")
        return usage.ru_utime + usage.ru_stime


def run(folder, name, text, outputs, env=None):
    """Run one deck in folder and wait for it; returns its CPU seconds."""
    return Run(folder, name, text, outputs, env).wait()


# fits

def butterworth_power(frequency, natural, quality):
    """|H|^2 of the unity-gain biquad 1 / ((s/wn)^2 + s/(Q wn) + 1)."""
    x = np.asarray(frequency, dtype=float) / natural
    return 1 / ((1 - x * x) ** 2 + (x / quality) ** 2)


def biquad_cutoff(natural, quality):
    """-3 dB frequency of the unity-gain biquad."""
    if natural <= 0 or quality <= 0:
        raise MeasurementError(f"biquad: natural frequency and Q must be positive, got {natural:g}, {quality:g}")
    a = 2 - 1 / quality ** 2
    return natural * math.sqrt((a + math.sqrt(a * a + 4)) / 2)


def fit_response(frequency, transfer, channels=8):
    """(G, fn, Q, f3) of one mode: the biquad fitted over the passband, up to the measured cutoff, G per channel.

    Above the cutoff the OTA's own zero and poles bend the response away from a biquad; a fit that
    reaches twice the cutoff reads 0.13 dB high at the 500 kHz baseband.
    """
    corner = cutoff(frequency, transfer)
    gain, natural, quality = biquad(frequency, transfer, corner)
    if gain <= 0:
        raise MeasurementError(f"response: fitted gain {gain:g} is not positive, the output is inverted")
    return gain / channels, natural, quality, corner


def shaped_power(frequency, natural, quality, band, exponent=0):
    """Power over band of a unit density at low frequency, falling as (FLICKER_HZ / f)^exponent, through the biquad.

    It is integrated on the given frequency points, those of the spectra that it is fitted to, so that
    the model and the transistors read the same on the same analysis.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = butterworth_power(frequency, natural, quality) * (FLICKER_HZ / frequency) ** exponent
    return integrate(frequency, np.sqrt(power), *band) ** 2


def band_power(spectra, band):
    """Power over band of (frequency, density) spectra, averaged over them (the two frozen switch states)."""
    if not spectra:
        raise MeasurementError("noise: no spectrum")
    return sum(integrate(frequency, density, *band) ** 2 for frequency, density in spectra) / len(spectra)


def fit_noise(transistors, sources, natural, quality, bands=(LOW_BAND, NOISE_BAND)):
    """(en, ef): white density and 1/f density at FLICKER_HZ of one mode, at the output at low frequency.

    Both are shaped by the biquad and added to the sources' own noise through the model, so that the
    model's power equals the transistors' over both bands. transistors and sources are lists of
    (frequency, density) spectra, one for each switch state.
    """
    excess = [band_power(transistors, band) - band_power(sources, band) for band in bands]
    if not excess[-1] > 0:
        raise MeasurementError(
            f"noise: the transistors' total over {bands[-1][0]:g} to {bands[-1][1]:g} Hz must exceed the sources' "
            f"own share ({math.sqrt(band_power(transistors, bands[-1])):g} V against "
            f"{math.sqrt(band_power(sources, bands[-1])):g} V)")
    frequency = transistors[0][0]
    shapes = np.array([[shaped_power(frequency, natural, quality, band, exponent) for exponent in (0, 1)]
                       for band in bands])
    white, flicker = np.linalg.solve(shapes, excess)

    # a spectrum flatter than white plus 1/f at low frequency gets no flicker term, and en is fitted over the wide band
    if flicker < 0:
        white, flicker = excess[-1] / shapes[-1, 0], 0.0
    if white < 0:
        raise MeasurementError(
            f"noise: the transistors' spectrum falls faster than 1/f over {bands[0][0]:g} to {bands[-1][1]:g} Hz, "
            "so no white density fits")
    return math.sqrt(white), math.sqrt(flicker)


def corner_hz(white, flicker):
    """Frequency at which the 1/f density meets the white one."""
    if not white > 0:
        raise MeasurementError(f"noise: no corner without a white density, got {white:g}")
    return FLICKER_HZ * (flicker / white) ** 2


def cubic(time, output, tone, start, stop):
    """a3 of y = x - a3 x^3 from the fundamental and third-harmonic phasors of a tone over [start, stop].

    The magnitude reproduces the third harmonic. The sign follows the harmonic's phase against the
    fundamental's, positive for compression and negative for expansion.
    """
    (fundamental, phase), (third, third_phase) = phasor_fit(time, output, [tone, 3 * tone], start, stop)
    if fundamental <= 0:
        raise MeasurementError("cubic: no fundamental in the window")
    sign = 1 if math.cos(math.radians(third_phase - 3 * phase)) < 0 else -1

    # the cubic also takes 3 a3 x^3 / 4 off the fundamental, so the amplitude of x is restored first
    amplitude = fundamental + 3 * sign * third
    return sign * 4 * third / amplitude ** 3


def held_cubic(folder):
    """(a3, hd3_dbc, thd_dbc) of a held-sequence THD record, over the window that post.thd measures."""
    time, difference = held_record(folder)
    stop = THD_START_S + THD_PERIODS / THD_TONE_HZ
    return (cubic(time, difference, THD_TONE_HZ, THD_START_S, stop),
            thd_dbc(time, difference, THD_TONE_HZ, THD_START_S, THD_PERIODS, [3]),
            thd_dbc(time, difference, THD_TONE_HZ, THD_START_S, THD_PERIODS))


def model_card(parameters, name="skamix_fit"):
    """The .model line of the fitted parameters, per mode, in the model's own names."""
    fields = []
    for mode, suffix in MODES.items():
        values = parameters[mode]
        fields += [f"G{suffix}={values['g']:.6g}", f"fn{suffix}={values['fn']:.6g}", f"Q{suffix}={values['q']:.6g}",
                   f"en{suffix}={values['en']:.6g}", f"ef{suffix}={values['ef']:.6g}", f"a3{suffix}={values['a3']:.6g}"]
    return f".model {name} skamix_va " + " ".join(fields) + "\n"


# model I/Q

# the fixture's own sequences drive the I branch; the Q ones run a quarter period ahead, which the
# pulse sources give as three quarters late, since they take no negative delay
IQ_DUT = """* the behavioural I/Q pair in the place of the I/Q beamformer, its I outputs on the fixture's adc load

.subckt quadrature s sd=0
vs ssrc 0 pulse({slo*vdd} {shi*vdd} {sd+0.75*sper} 100p 100p {sper/2-100p} {sper})
rs ssrc s 50
.ends quadrature

xq0 seqq0 quadrature sd={sd0}
xq1 seqq1 quadrature sd={sd1}
xq2 seqq2 quadrature sd={sd2}
xq3 seqq3 quadrature sd={sd3}
xq4 seqq4 quadrature sd={sd4}
xq5 seqq5 quadrature sd={sd5}
xq6 seqq6 quadrature sd={sd6}
xq7 seqq7 quadrature sd={sd7}

xdut inp0 inp1 inp2 inp3 inp4 inp5 inp6 inp7 inn0 inn1 inn2 inn3 inn4 inn5 inn6 inn7
+ seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7 seqq0 seqq1 seqq2 seqq3 seqq4 seqq5 seqq6 seqq7
+ mode ibias vcm outp outn outqp outqn vdd vdd 0 skamix_iq_model

cadcqp outqp 0 2p
cadcqn outqn 0 2p
"""

IQ_OUTPUT = "beam_iq.txt"


def iq_deck(beam_text, header, card, dut, overrides=None):
    """The beam deck on the model pair: dut is the file that holds IQ_DUT, and both branches are written."""
    text = localise(beam_text, header, card, ROOT / "netlist/skamix_iq_model.spice", ROOT / "benches/fixture.spice",
                    dut, overrides)
    for pattern, line in ((r"^save outp outn$", "save outp outn outqp outqn"),
                          (r"^wrdata beam\.txt v\(outp\) v\(outn\)$",
                           f"wrdata {IQ_OUTPUT} v(outp) v(outn) v(outqp) v(outqn)")):
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE)
        if count != 1:
            raise MeasurementError(f"beam deck: {count} lines match {pattern!r}, one expected")
    return text


def image_rejection_db(positive, negative):
    """20 log10(|positive| / |negative|) of the two sidebands of I + jQ."""
    if not (abs(positive) > 0 and abs(negative) > 0):
        raise MeasurementError(f"image rejection: both sidebands must be non-zero, got {abs(positive):g} "
                               f"and {abs(negative):g}")
    return ratio_db(abs(positive), abs(negative))


def iq_record(path, start, stop, frequency=BASEBAND_HZ):
    """(I, Q, positive, negative): cosine phasors of both branches at frequency over [start, stop), and
    the sidebands of I + jQ."""
    table = read_table(path)
    names = ("v(outp)", "v(outn)", "v(outqp)", "v(outqn)")
    missing = [name for name in names if name not in table]
    if "time" not in table or missing:
        raise MeasurementError(f"{path}: needs time and {', '.join(names)}")
    phasors = []
    for positive, negative in (names[:2], names[2:]):
        ((amplitude, phase),) = phasor_fit(table["time"], table[positive] - table[negative], [frequency], start, stop)
        phasors.append(amplitude * np.exp(1j * math.radians(phase)))
    return (*phasors, *complex_baseband(*phasors))


def beam_ideal(delay_steps=ECHO_LAG_STEPS):
    """Ideal baseband phasor of the beam stimulus, channel k's sequence delay_steps k steps late."""
    channels = np.arange(CHANNELS)
    lags = ECHO_LAG_STEPS * STEP_S * channels
    return ideal_baseband([ECHO_AMPLITUDE] * CHANNELS, -360 * TONE_HZ * lags, delay_steps * STEP_S * channels)


def iq_figures(path, start, stop, ideal, single):
    """Figures of the model pair on the beam stimulus.

    ideal is the ideal mixer-beamformer's phasor, single the single model's amplitude on the same echo.
    """
    in_phase, _, positive, negative = iq_record(path, start, stop)
    return {"error_db": ratio_db(abs(positive), abs(ideal)),
            "phase_error_deg": wrap_deg(math.degrees(np.angle(positive / ideal))),
            "image_rejection_db": image_rejection_db(positive, negative),
            "branch_db": ratio_db(abs(in_phase), single), "mv": abs(positive) * 1e3}


def amplitude_error_db(model, transistors):
    """|20 log10(model / transistors)| of two baseband amplitudes."""
    if not (model > 0 and transistors > 0):
        raise MeasurementError(f"amplitudes must be positive, got model {model:g} and transistors {transistors:g}")
    return abs(20 * math.log10(model / transistors))


# bench

NOISE_OUTPUTS = ["noise_0.txt", "noise_1.txt", "noise_parts_0.txt", "noise_parts_1.txt"]


class Bench:
    """The model bench at one corner. Runs that do not depend on each other go together, each in a
    folder of its own under the run folder, one ngspice thread each."""

    def __init__(self, folder, header, netlist, root=ROOT):
        self.folder, self.header, self.netlist, self.root = Path(folder), header, netlist, Path(root)
        self.cpu = {}

    def deck(self, name, model=False, overrides=None):
        text = (self.root / "benches" / f"{name}.sp").read_text()
        if model:
            return localise(text, self.header, self.folder / "model_params.spice", self.root / "netlist/skamix_model.spice",
                            self.root / "benches/fixture.spice", self.root / "benches/dut_model.spice", overrides)
        return localise(text, self.header, self.netlist, self.root / "netlist/skamix.spice",
                        self.root / "benches/fixture.spice", self.root / "benches/dut.spice", overrides)

    def iq_deck(self):
        dut = self.folder / "dut_iq_model.spice"
        dut.write_text(IQ_DUT)
        beam = (self.root / "benches/beam.sp").read_text()
        return iq_deck(beam, self.header, self.folder / "model_params.spice", dut)

    def simulate(self, runs):
        """Start every (name, deck text, outputs) at once and wait for all; the first failure is raised."""
        started = [Run(self.folder / name, name, text, outputs) for name, text, outputs in runs]
        failures = []
        for job in started:
            try:
                self.cpu[job.name] = job.wait()
            except MeasurementError as error:
                failures.append(error)
        if failures:
            raise failures[0]

    def table(self, name, output):
        return read_table(self.folder / name / output)

    def spectra(self, name):
        return [(table["frequency"], table["onoise_spectrum"])
                for table in (self.table(name, f"noise_{state}.txt") for state in (0, 1))]

    def noise_rms(self, name, band=NOISE_BAND):
        return math.sqrt(band_power(self.spectra(name), band))

    def filter(self):
        """The biquad of each mode fitted to the response bench alone: the short run that a circuit fault
        in the filter moves."""
        self.simulate([("response", self.deck("response"), ["response_1.txt", "response_0.txt"])])
        figures = {}
        for mode, level in MODES.items():
            table = self.table("response", f"response_{level}.txt")
            g, fn, q, _ = fit_response(table["frequency"], table["h"])
            figures.update({f"g_{mode}": g, f"f3_{mode}_khz": biquad_cutoff(fn, q) / 1e3, f"q_{mode}": q})
        return figures

    def fit(self):
        self.simulate([("response", self.deck("response"), ["response_1.txt", "response_0.txt"])]
                      + [(f"thd_{mode}", self.deck(f"thd_{mode}"), ["thd.txt"]) for mode in MODES]
                      + [(f"noise_{mode}", self.deck("noise", overrides={"fast": level}), NOISE_OUTPUTS)
                         for mode, level in MODES.items()]
                      + [("beam", self.deck("beam"), ["beam.txt"])])
        parameters = {}
        for mode, level in MODES.items():
            table = self.table("response", f"response_{level}.txt")
            g, fn, q, f3 = fit_response(table["frequency"], table["h"])
            a3, hd3, thd = held_cubic(self.folder / f"thd_{mode}")
            parameters[mode] = {"g": g, "fn": fn, "q": q, "f3": f3, "en": 0.0, "ef": 0.0, "a3": a3,
                                "hd3": hd3, "thd": thd}

        # the model's inputs carry the 500 ohm sources' own noise, so en and ef take only the rest
        self.write_card(parameters)
        self.simulate([(f"model_sources_{mode}", self.deck("noise", model=True, overrides={"fast": level}),
                        NOISE_OUTPUTS) for mode, level in MODES.items()])
        for mode, values in parameters.items():
            en, ef = fit_noise(self.spectra(f"noise_{mode}"), self.spectra(f"model_sources_{mode}"),
                               values["fn"], values["q"])
            values.update(en=en, ef=ef)
        self.write_card(parameters)
        return parameters

    def write_card(self, parameters):
        (self.folder / "model_params.spice").write_text(
            "* skamix_fit: model parameters fitted at this corner by skamix_meas.model\n" + model_card(parameters))

    def compare(self, parameters):
        self.simulate([(f"noise_model_{mode}", self.deck("noise", model=True, overrides={"fast": level}), NOISE_OUTPUTS)
                       for mode, level in MODES.items()]
                      + [(f"running_model_{mode}", self.deck(f"running_{mode}", model=True), ["running.txt"])
                         for mode in MODES]
                      + [("beam_model", self.deck("beam", model=True), ["beam.txt"]),
                         ("iq_model", self.iq_deck(), [IQ_OUTPUT])])
        transistors, _ = baseband(self.folder / "beam" / "beam.txt", *WINDOW)
        model, _ = baseband(self.folder / "beam_model" / "beam.txt", *WINDOW)
        figures = {"amplitude_error_db": amplitude_error_db(model, transistors),
                   "transistor_mv": transistors * 1e3, "model_mv": model * 1e3}
        iq = iq_figures(self.folder / "iq_model" / IQ_OUTPUT, *WINDOW, beam_ideal(), model)
        figures.update({f"model_iq_{name}": value for name, value in iq.items()})
        for mode, values in parameters.items():
            figures.update({f"g_{mode}": values["g"], f"f3_{mode}_khz": biquad_cutoff(values["fn"], values["q"]) / 1e3,
                            f"q_{mode}": values["q"], f"en_{mode}_nv": values["en"] * 1e9,
                            f"ef_{mode}_nv": values["ef"] * 1e9,
                            f"fc_{mode}_khz": corner_hz(values["en"], values["ef"]) / 1e3, f"a3_{mode}": values["a3"],
                            f"hd3_{mode}_dbc": values["hd3"]})

        # noise: the 1 MHz mode keeps its unsuffixed names
        for mode in MODES:
            suffix = "" if mode == "1m" else f"_{mode}"
            for label, band in (("noise", NOISE_BAND), ("noise_low", LOW_BAND)):
                figures[f"{label}{suffix}_uv"] = self.noise_rms(f"noise_{mode}", band) * 1e6
                figures[f"model_{label}{suffix}_uv"] = self.noise_rms(f"noise_model_{mode}", band) * 1e6

        for mode, values in parameters.items():
            figures[f"held_thd_{mode}_dbc"] = values["thd"]
            figures[f"model_running_thd_{mode}_dbc"] = running(self.folder / f"running_model_{mode}", mode)["thd_dbc"]
        figures["transistor_cpu_s"] = self.cpu["beam"]
        figures["model_cpu_s"] = self.cpu["beam_model"]
        figures["model_iq_cpu_s"] = self.cpu["iq_model"]
        return figures


def main(argv):
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing or len(argv) > 2 or argv[1:] not in ([], ["filter"]):
        print(f"usage: {' '.join(names)} set, then python3 -m skamix_meas.model [filter]; "
              f"missing {', '.join(missing) or 'none'}", file=sys.stderr)
        return 2
    bench = Bench(*(os.environ[name] for name in names))
    try:
        figures = bench.filter() if argv[1:] == ["filter"] else bench.compare(bench.fit())
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
