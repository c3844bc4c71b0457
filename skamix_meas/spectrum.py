"""Tone, distortion and phasor measurements on variable-step ngspice transients.

Phase convention everywhere: y = A cos(2 pi f t + phase), t the absolute simulation time, phase in
degrees in (-180, 180]. An ngspice SIN(0 A f) source therefore reads phase -90.
"""

import numpy as np

from . import checks
from .errors import MeasurementError
from .figures import wrap_deg


def uniform(t, y, start, stop, points):
    """Return (grid, values): y linearly interpolated onto grid = start + k (stop - start) / points, k < points."""
    t, y = checks.record(t, y)
    start, stop = checks.window(t, start, stop)
    points = checks.count("points", points, minimum=2)
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, t, y)


def tone(t, y, frequency, start, periods, points_per_period=256):
    """Return (amplitude, phase_deg) of y = A cos(2 pi f t + phase), t absolute, by a DFT over whole periods."""
    grid, values = _periods(t, y, frequency, start, periods, points_per_period)
    phasor = 2 * np.mean(values * np.exp(-2j * np.pi * frequency * grid))
    return float(abs(phasor)), wrap_deg(np.degrees(np.angle(phasor)))


def thd_dbc(t, y, fundamental, start, periods, harmonics=range(2, 10), points_per_period=256):
    """Return 20 log10(rss of the harmonic amplitudes / fundamental amplitude) by an FFT over whole periods."""
    periods = checks.count("periods", periods)
    points_per_period = checks.count("points_per_period", points_per_period, minimum=3)
    orders = [checks.count("harmonic", order, minimum=2) for order in harmonics]
    if not orders:
        raise MeasurementError("harmonics: none given")
    if len(set(orders)) != len(orders):
        raise MeasurementError(f"harmonics: {orders} lists one twice")
    nyquist = points_per_period / 2
    above = [order for order in orders if order >= nyquist]
    if above:
        raise MeasurementError(
            f"harmonics {above} are at or above Nyquist ({nyquist:g} x fundamental) of a grid of "
            f"{points_per_period} points per period; raise points_per_period")
    amplitudes, carrier = _lines(t, y, fundamental, start, periods, points_per_period)
    rss = np.sqrt(np.sum(amplitudes[np.array(orders) * periods] ** 2))
    if rss == 0:
        return -np.inf
    return float(20 * np.log10(rss / carrier))


def largest_above(t, y, fundamental, start, periods, floor, ceiling, points_per_period=256):
    """Return (dbc, frequency) of the largest spectral line in (floor, ceiling] against the fundamental.

    The FFT is over whole periods of the fundamental, so lines fall on its multiples. The ceiling must
    sit below the grid's Nyquist frequency.
    """
    fundamental = checks.number("fundamental", fundamental, positive=True)
    floor = checks.number("floor", floor, positive=True)
    ceiling = checks.number("ceiling", ceiling, positive=True)
    periods = checks.count("periods", periods)
    points_per_period = checks.count("points_per_period", points_per_period, minimum=3)
    if not fundamental <= floor < ceiling:
        raise MeasurementError(f"largest_above: need fundamental <= floor < ceiling, got {fundamental:g}, "
                               f"{floor:g} and {ceiling:g}")
    if ceiling >= fundamental * points_per_period / 2:
        raise MeasurementError(f"largest_above: ceiling {ceiling:g} is at or above Nyquist of a grid of "
                               f"{points_per_period} points per period; raise points_per_period")
    amplitudes, carrier = _lines(t, y, fundamental, start, periods, points_per_period)
    frequencies = np.arange(amplitudes.size) * fundamental / periods
    inside = np.flatnonzero((frequencies > floor * (1 + 1e-9)) & (frequencies <= ceiling * (1 + 1e-9)))
    if inside.size == 0:
        raise MeasurementError(f"largest_above: no line between {floor:g} and {ceiling:g}")
    largest = inside[np.argmax(amplitudes[inside])]
    if amplitudes[largest] == 0:
        return -np.inf, float(frequencies[largest])
    return float(20 * np.log10(amplitudes[largest] / carrier)), float(frequencies[largest])


def phasor_fit(t, y, frequencies, start, stop):
    """Return [(amplitude, phase_deg)] per frequency from a time-weighted least-squares fit of DC plus tones.

    The fit is over [start, stop] of the linearly interpolated record, each sample weighted by the
    time it stands for (trapezoid weights), so dense time steps do not count more. The window needs
    no whole number of periods, but the tones must be resolvable over it.
    """
    t, y = checks.record(t, y)
    start, stop = checks.window(t, start, stop)
    frequencies = checks.vector("frequencies", frequencies, size=1)
    if np.any(frequencies <= 0):
        raise MeasurementError(f"frequencies: must be above zero, got {frequencies}")
    if np.unique(frequencies).size != frequencies.size:
        raise MeasurementError(f"frequencies: {frequencies} lists one twice")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, y)
    steps = np.diff(times)
    weights = np.concatenate((steps, [0])) / 2 + np.concatenate(([0], steps)) / 2
    angles = 2 * np.pi * np.outer(times, frequencies)
    matrix = np.column_stack([np.ones_like(times), np.cos(angles), np.sin(angles)])
    root = np.sqrt(weights)
    solution, _, rank, singular = np.linalg.lstsq(matrix * root[:, None], values * root, rcond=None)
    if rank < matrix.shape[1] or singular[-1] < 1e-9 * singular[0]:
        raise MeasurementError(
            f"phasor_fit: {times.size} samples over {start:g} .. {stop:g} cannot resolve frequencies {frequencies}")
    count = frequencies.size
    phasors = solution[1:1 + count] - 1j * solution[1 + count:]
    return [(float(abs(phasor)), wrap_deg(np.degrees(np.angle(phasor)))) for phasor in phasors]


def _periods(t, y, frequency, start, periods, points_per_period):
    """Return the uniform grid and values over exactly periods whole periods from start."""
    frequency = checks.number("frequency", frequency, positive=True)
    start = checks.number("start", start)
    periods = checks.count("periods", periods)
    points_per_period = checks.count("points_per_period", points_per_period, minimum=3)
    return uniform(t, y, start, start + periods / frequency, periods * points_per_period)


def _lines(t, y, fundamental, start, periods, points_per_period):
    """Return (amplitudes, carrier): the FFT line amplitudes over whole periods and the fundamental's."""
    _, values = _periods(t, y, fundamental, start, periods, points_per_period)
    amplitudes = 2 * np.abs(np.fft.rfft(values)) / values.size
    carrier = amplitudes[periods]
    if carrier == 0:
        raise MeasurementError("no fundamental in the window: no level to refer the lines to")
    return amplitudes, carrier
