"""Figures of the skamix benches, from the files that their decks write into the run folder.

Run as `python3 -m skamix_meas.post BENCH` after a deck; it reads $SIGNOFF_DIR and prints `name = value`.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from .errors import MeasurementError
from .figures import phase_step_deg, ratio_db, wrap_deg
from .iq import iq
from .iq_match import iq_match
from .loop import phase_margin, tian
from .matching import spread
from .ngspice import column_at, read_table
from .noise import integrate
from .response import biquad, cutoff
from .spectrum import largest_above, phasor_fit, thd_dbc
from .transient import period_mean, settle_time

GAIN = math.pi / 2
SEQUENCE_HZ = 5e6
TONE_HZ = 5.5e6
BASEBAND_HZ = TONE_HZ - SEQUENCE_HZ
CUTOFF_HZ = 1e6
EDGE_S = 100e-12


def butterworth(frequency, corner=CUTOFF_HZ):
    """Second-order Butterworth low-pass, unity at DC."""
    s = 1j * np.asarray(frequency) / corner
    return 1 / (s * s + math.sqrt(2) * s + 1)


def ideal_baseband(amplitudes, phases_deg, delays, gain=GAIN):
    """Phasor of the ideal mixer-beamformer output at the baseband, cosine reference.

    Channel k is amplitudes[k] sin(2 pi f_in t + phase_k) (differential peak) and its sequence is a
    square wave that turns high at delays[k] plus half an edge. The fundamental of the sequence
    mixes the tone down to (2/pi) amplitude, phase_k plus the sequence's own phase.
    """
    amplitudes, phases, delays = (np.asarray(value, dtype=float) for value in (amplitudes, phases_deg, delays))
    if not (amplitudes.shape == phases.shape == delays.shape) or amplitudes.size == 0:
        raise MeasurementError("amplitudes, phases and delays need one entry a channel")
    angles = np.radians(phases) + 2 * np.pi * SEQUENCE_HZ * (delays + EDGE_S / 2)
    total = np.sum(2 / np.pi * amplitudes * np.exp(1j * angles))
    return gain * butterworth(BASEBAND_HZ) * total


def baseband(path, start, stop):
    """(amplitude, phase_deg) of the differential output at the baseband over [start, stop)."""
    table = read_table(path)
    difference = table["v(outp)"] - table["v(outn)"]
    ((amplitude, phase),) = phasor_fit(table["time"], difference, [BASEBAND_HZ], start, stop)
    return amplitude, phase


# benches

# the baseband settles to 0.001 dB in 2 us at every corner, and one 500 kHz period follows
WINDOW = (2e-6, 4e-6)


def beam(folder):
    step = 5e-9
    lags = 4 * step * np.arange(8)
    amplitude, phase = baseband(folder / "beam.txt", *WINDOW)
    ideal = ideal_baseband([25e-3] * 8, -360 * TONE_HZ * lags, lags)
    return {"error_db": ratio_db(amplitude, abs(ideal)),
            "phase_error_deg": wrap_deg(phase - math.degrees(np.angle(ideal))),
            "amplitude_mv": amplitude * 1e3}


def phase(folder):
    _, early = baseband(folder / "phase_0.txt", *WINDOW)
    _, late = baseband(folder / "phase_1.txt", *WINDOW)
    return {"step_deg": phase_step_deg(early, late)}


def summation(folder):
    one, _ = baseband(folder / "summation_1.txt", *WINDOW)
    eight, _ = baseband(folder / "summation_8.txt", *WINDOW)
    return {"error_db": ratio_db(eight, 8 * one), "one_mv": one * 1e3, "eight_mv": eight * 1e3}


THD_TONE_HZ = 100e3
THD_START_S = 20e-6
THD_PERIODS = 2


def held_record(folder):
    """(time, difference) of a held-sequence THD record."""
    table = read_table(Path(folder) / "thd.txt")
    return table["time"], table["v(outp)"] - table["v(outn)"]


def thd(folder):
    time, difference = held_record(folder)
    return {"thd_dbc": thd_dbc(time, difference, THD_TONE_HZ, THD_START_S, THD_PERIODS)}


RUNNING_TONE_HZ = 100e3

# settles measured at ss_hot, the slowest corner, where the window's THD stops moving
RUNNING_SETTLE_S = {"1m": 6e-6, "250k": 14e-6}


def last_periods(time, frequency, periods, settle, name):
    """Start of the record's last whole periods of frequency, which must begin after the settle."""
    start = time[-1] - periods / frequency
    if start < settle * (1 - 1e-9):
        raise MeasurementError(f"{name}: the record ends at {time[-1]:g} s, before the settle of "
                               f"{settle:g} s and {periods} period(s)")
    return start


def running_record(folder, mode):
    """(time, difference, start) of a running record, start being its last whole baseband period."""
    if mode not in RUNNING_SETTLE_S:
        raise MeasurementError(f"running: no mode {mode!r}, expected one of {', '.join(RUNNING_SETTLE_S)}")
    table = read_table(Path(folder) / "running.txt")
    time = table["time"]
    return time, table["v(outp)"] - table["v(outn)"], last_periods(time, RUNNING_TONE_HZ, 1, RUNNING_SETTLE_S[mode],
                                                                    "running")


def running_figures(time, difference, start):
    """THD, third harmonic and amplitude of the 100 kHz baseband over one period from start."""
    figures = {"thd_dbc": thd_dbc(time, difference, RUNNING_TONE_HZ, start, 1, points_per_period=4096),
               "hd3_dbc": thd_dbc(time, difference, RUNNING_TONE_HZ, start, 1, [3], points_per_period=4096)}
    ((amplitude, _),) = phasor_fit(time, difference, [RUNNING_TONE_HZ], start, time[-1])
    figures["baseband_mv"] = amplitude * 1e3
    return figures


# the ADC's view: lines above each mode's band, up to ten times the sequence frequency
BAND_HZ = {"1m": 1e6, "250k": 250e3}
OUT_OF_BAND_CEILING_HZ = 10 * SEQUENCE_HZ


def running(folder, mode):
    """THD of the 100 kHz baseband over the last whole period of the record, after the mode's settle,
    and the largest line above the mode's band against the baseband."""
    time, difference, start = running_record(folder, mode)
    figures = running_figures(time, difference, start)
    level, frequency = largest_above(time, difference, RUNNING_TONE_HZ, start, 1, BAND_HZ[mode],
                                     OUT_OF_BAND_CEILING_HZ, points_per_period=4096)
    figures.update(out_of_band_dbc=level, out_of_band_mhz=frequency / 1e6)
    return figures


EDGE_SETTLE_S = 6e-6
EDGE_PERIODS = 2


def running_edge(folder):
    """Third harmonic of the 500 kHz baseband at the band edge over the record's last two periods.

    Only the third harmonic is read: the sequences' own even harmonics put mixing products of the
    input on the other multiples of 500 kHz (4.5 MHz is 10 MHz less 5.5 MHz), which no distortion makes.
    """
    table = read_table(folder / "running.txt")
    time, difference = table["time"], table["v(outp)"] - table["v(outn)"]
    start = last_periods(time, BASEBAND_HZ, EDGE_PERIODS, EDGE_SETTLE_S, "running_edge")
    ((amplitude, _),) = phasor_fit(time, difference, [BASEBAND_HZ], start, time[-1])
    return {"hd3_dbc": thd_dbc(time, difference, BASEBAND_HZ, start, EDGE_PERIODS, [3], points_per_period=1024),
            "baseband_mv": amplitude * 1e3}


NOISE_LINE = re.compile(r"^onoise_total_(.+?)\s*=\s*(\S+)\s*$")


def noise_shares(path):
    """Output noise in V rms of the resistors and of the transistors, from `print all` of a noise2 plot.

    ngspice lists each device's total and then its parts as device_part. Only the parts are added,
    because the total of an rsil is not the sum of its parts.
    """
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path}: no such file")
    entries = {}
    for line in path.read_text().splitlines():
        match = NOISE_LINE.match(line.strip())
        if match:
            entries[match[1]] = float(match[2])
    if not entries:
        raise MeasurementError(f"{path}: no onoise_total entries")
    shares = {"resistor": 0.0, "transistor": 0.0}
    for name, value in entries.items():
        if any(name[:cut.start()] in entries for cut in re.finditer("_", name)):
            shares["transistor" if "sg13_lv_" in name else "resistor"] += value * value
    if not shares["resistor"] or not shares["transistor"]:
        raise MeasurementError(f"{path}: no parts of resistors or of transistors")
    return {kind: math.sqrt(power) for kind, power in shares.items()}


def noise(folder):
    totals, resistor, transistor = [], [], []
    for state in (0, 1):
        table = read_table(folder / f"noise_{state}.txt")
        totals.append(integrate(table["frequency"], table["onoise_spectrum"], 1e3, 1e6))
        shares = noise_shares(folder / f"noise_parts_{state}.txt")
        resistor.append(shares["resistor"])
        transistor.append(shares["transistor"])
    mean = lambda values: math.sqrt(sum(value * value for value in values) / len(values))
    total = mean(totals)
    return {"dr_db": 20 * math.log10(0.8 / (2 * math.sqrt(2)) / total), "noise_uv": total * 1e6,
            "resistor_uv": mean(resistor) * 1e6, "ota_uv": mean(transistor) * 1e6}


def loop(folder):
    figures = {"pm_dm_deg": [], "pm_cm_deg": [], "crossover_dm_khz": [], "crossover_cm_khz": []}
    for position in (1, 0):
        for mode in ("dm", "cm"):
            voltage = read_table(folder / f"loop_{mode}_{position}_v.txt")
            current = read_table(folder / f"loop_{mode}_{position}_i.txt")
            gain = tian(voltage["tv"], current["ti"])
            crossover, margin = phase_margin(voltage["frequency"], gain)
            figures[f"pm_{mode}_deg"].append(margin)
            figures[f"crossover_{mode}_khz"].append(crossover / 1e3)
    return figures


def startup(folder):
    figures = []
    for mode in (1, 0):
        table = read_table(folder / f"startup_{mode}.txt")
        common = (table["v(outp)"] + table["v(outn)"]) / 2
        figures.append(settle_time(table["time"], common, 0.6, 0.03, start=table["time"][0]) * 1e6)
    return {"settle_us": figures}


# the 1 MHz mode settles to a microvolt in 1 us, the 250 kHz mode in 2 us
OFFSET_SETTLE_S = {1: 1e-6, 0: 2e-6}


def offset(folder):
    figures = {}
    for mode, name in ((1, "vos_1m_mv"), (0, "vos_250k_mv")):
        table = read_table(folder / f"offset_{mode}.txt")
        difference = table["v(outp)"] - table["v(outn)"]
        figures[name] = period_mean(table["time"], difference, 200e-9, OFFSET_SETTLE_S[mode], 5) * 1e3
    return figures


def power(folder):
    figures = {}
    for mode, name in ((1, "power_1m_mw"), (0, "power_250k_mw")):
        table = read_table(folder / f"power_{mode}.txt")
        figures[name] = period_mean(table["time"], table["supply"], 200e-9, 2e-6, 5) * 1e3
    return figures


def response(folder):
    figures, cutoffs = {}, {}
    for mode, name in ((1, "1m"), (0, "250k")):
        table = read_table(folder / f"response_{mode}.txt")
        frequency, transfer = table["frequency"], table["h"]
        cutoffs[name] = cutoff(frequency, transfer)
        _, _, quality = biquad(frequency, transfer, 2 * cutoffs[name])
        figures[f"gain_{name}"] = abs(transfer[0]) / 8
        figures[f"f3_{name}_khz"] = cutoffs[name] / 1e3
        figures[f"q_{name}"] = quality
    figures["f3_ratio"] = cutoffs["250k"] / cutoffs["1m"]
    return figures


def channel_transfer(path, frequency=BASEBAND_HZ):
    """Complex transfer h of one matching run at frequency."""
    return column_at(read_table(path), path, "h", frequency)


def matching(folder):
    transfers = [channel_transfer(folder / f"matching_{channel}.txt") for channel in range(8)]
    gain_spread, phase_spread = spread(transfers)
    return {"gain_spread_db": gain_spread, "phase_spread_deg": phase_spread}


BENCHES = {"beam": beam, "phase": phase, "summation": summation, "thd": thd,
           "running_1m": lambda folder: running(folder, "1m"), "running_250k": lambda folder: running(folder, "250k"),
           "running_edge": running_edge, "noise": noise, "loop": loop, "startup": startup, "offset": offset,
           "power": power, "response": response, "matching": matching,
           "iq_match": iq_match, "iq": iq}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m skamix_meas.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        print("error: SIGNOFF_DIR names no run folder", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](Path(folder))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, values in figures.items():
        for value in values if isinstance(values, list) else [values]:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
