"""Tests of skamix_meas.spectrum on synthetic variable-step records."""

import math
from pathlib import Path

import numpy as np
import pytest

from skamix_meas import MeasurementError
from skamix_meas.ngspice import read_table
from skamix_meas.spectrum import largest_above, phasor_fit, thd_dbc, tone, uniform

CASES = Path(__file__).parent / "cases"  # meas_rc_tran.dat is written by meas_rc.sp
FREQUENCY = 1e6
PERIOD = 1 / FREQUENCY


def jittered_time(stop, step, seed=1):
    """Return a variable-step time axis from 0 past stop, steps uniform in 0.5 .. 1.5 step."""
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, int(1.2 * stop / step)) * step
    time = np.concatenate(([0], np.cumsum(steps)))
    assert time[-1] > stop
    return time


def cosine(t, amplitude, phase_deg, frequency=FREQUENCY):
    return amplitude * np.cos(2 * np.pi * frequency * t + np.radians(phase_deg))


def test_uniform_grid_excludes_stop():
    t = jittered_time(1, 1e-3)
    grid, values = uniform(t, 3 * t + 1, 0.2, 0.7, 5)
    np.testing.assert_allclose(grid, [0.2, 0.3, 0.4, 0.5, 0.6], rtol=1e-12)
    np.testing.assert_allclose(values, 3 * grid + 1, rtol=1e-12)


@pytest.mark.parametrize("t, y, start, stop, points", [
    ([0, 1, 2], [0, 1, 2], -0.5, 1, 4),
    ([0, 1, 2], [0, 1, 2], 1, 2.5, 4),
    ([0, 1, 2], [0, 1, 2], 1.5, 1, 4),
    ([0, 1, 2], [0, 1, 2], 0, 2, 1),
    ([0, 2, 1], [0, 1, 2], 0, 1, 4),
    ([0, 1, 2], [0, math.nan, 2], 0, 1, 4),
    ([0, 1, 2], [0, 1], 0, 1, 4),
    ([], [], 0, 1, 4),
])
def test_uniform_rejects_bad_input(t, y, start, stop, points):
    with pytest.raises(MeasurementError):
        uniform(t, y, start, stop, points)


@pytest.mark.parametrize("amplitude, phase", [(0.123, -37), (0.123, 37), (2.5, 179), (0.01, -120)])
def test_tone_reads_amplitude_and_phase(amplitude, phase):
    t = jittered_time(6 * PERIOD, PERIOD / 4000)
    y = 0.4 + cosine(t, amplitude, phase) + cosine(t, 0.05, 10, 3 * FREQUENCY)
    measured, measured_phase = tone(t, y, FREQUENCY, 1.3 * PERIOD, 4)
    assert measured == pytest.approx(amplitude, rel=1e-6)
    assert measured_phase == pytest.approx(phase, rel=1e-6)


def test_tone_phase_is_referenced_to_absolute_time():
    t = jittered_time(6 * PERIOD, PERIOD / 4000)
    y = np.sin(2 * np.pi * FREQUENCY * t)
    for start in (0, 0.25 * PERIOD, 1.6 * PERIOD):
        amplitude, phase = tone(t, y, FREQUENCY, start, 3)
        assert amplitude == pytest.approx(1, rel=1e-6)
        assert phase == pytest.approx(-90, rel=1e-6)


def test_tone_on_ngspice_rc():
    table = read_table(CASES / "meas_rc_tran.dat")
    gain = 1 / (1 + 2j * np.pi * 1e3 * 100e-6)
    amplitude, phase = tone(table["time"], table["v(out)"], 1e3, 1e-3, 3)
    assert amplitude == pytest.approx(abs(gain), rel=1e-3)
    assert phase == pytest.approx(np.degrees(np.angle(gain)) - 90, abs=0.02)


@pytest.mark.parametrize("start, periods, frequency", [
    (0, 7, FREQUENCY), (2 * PERIOD, 5, FREQUENCY), (-PERIOD, 2, FREQUENCY), (0, 0, FREQUENCY), (0, 2, 0),
])
def test_tone_rejects_window_outside_record(start, periods, frequency):
    t = jittered_time(6 * PERIOD, PERIOD / 100)
    t = t[t <= 6 * PERIOD]
    with pytest.raises(MeasurementError):
        tone(t, cosine(t, 1, 0), frequency, start, periods)


def harmonic_record(levels_dbc):
    """Return (t, y) of a 1 V fundamental plus harmonics {order: dBc} at unrelated phases."""
    t = jittered_time(5 * PERIOD, PERIOD / 4000)
    y = 0.2 + cosine(t, 1, 30)
    for order, level in levels_dbc.items():
        y = y + cosine(t, 10 ** (level / 20), 17 * order, order * FREQUENCY)
    return t, y


def test_thd_reads_rss_of_known_harmonics():
    t, y = harmonic_record({2: -70, 3: -65})
    expected = 10 * math.log10(10 ** -7 + 10 ** -6.5)
    assert thd_dbc(t, y, FREQUENCY, 0.7 * PERIOD, 4) == pytest.approx(expected, abs=0.01)
    only_second = thd_dbc(t, y, FREQUENCY, 0.7 * PERIOD, 4, harmonics=[2])
    assert only_second == pytest.approx(-70, abs=0.01)


def test_thd_counts_only_the_harmonics_asked_for():
    t, y = harmonic_record({2: -70, 10: -50})
    assert thd_dbc(t, y, FREQUENCY, 0, 4) == pytest.approx(-70, abs=0.01)
    wide = 10 * math.log10(10 ** -7 + 10 ** -5)
    assert thd_dbc(t, y, FREQUENCY, 0, 4, harmonics=range(2, 11)) == pytest.approx(wide, abs=0.01)


@pytest.mark.parametrize("harmonics, points_per_period", [
    (range(2, 10), 16), ([8], 16), ([1, 2], 256), ([2, 2], 256), ([], 256),
])
def test_thd_rejects_harmonics_at_or_above_nyquist_or_garbled(harmonics, points_per_period):
    t, y = harmonic_record({2: -70})
    with pytest.raises(MeasurementError):
        thd_dbc(t, y, FREQUENCY, 0, 4, harmonics=harmonics, points_per_period=points_per_period)


def test_thd_rejects_short_record():
    t, y = harmonic_record({2: -70})
    with pytest.raises(MeasurementError):
        thd_dbc(t, y, FREQUENCY, 2 * PERIOD, 4)


def lines_record(lines):
    """Return (t, y): 0.4 V at 1 MHz plus a line of each {multiple: dBc}, on a jittered axis."""
    t = jittered_time(5 * PERIOD, PERIOD / 2000)
    y = cosine(t, 0.4, 10)
    for multiple, dbc in lines.items():
        y = y + cosine(t, 0.4 * 10 ** (dbc / 20), 30 * multiple, multiple * FREQUENCY)
    return t, y


def test_largest_above_finds_the_strongest_line_and_its_frequency():
    t, y = lines_record({3: -60, 21: -35, 19: -44})
    level, frequency = largest_above(t, y, FREQUENCY, PERIOD, 4, 2 * FREQUENCY, 40 * FREQUENCY)
    assert level == pytest.approx(-35, abs=0.05)
    assert frequency == pytest.approx(21 * FREQUENCY)
    t, y = lines_record({3: -60, 21: -44, 19: -35})
    level, frequency = largest_above(t, y, FREQUENCY, PERIOD, 4, 2 * FREQUENCY, 40 * FREQUENCY)
    assert level == pytest.approx(-35, abs=0.05)
    assert frequency == pytest.approx(19 * FREQUENCY)


def test_largest_above_keeps_to_its_band():
    t, y = lines_record({2: -20, 21: -50, 45: -30})
    level, frequency = largest_above(t, y, FREQUENCY, 0, 4, 2 * FREQUENCY, 40 * FREQUENCY)
    assert (round(level, 1), frequency) == (-50.0, 21 * FREQUENCY)
    level, frequency = largest_above(t, y, FREQUENCY, 0, 4, FREQUENCY, 40 * FREQUENCY)
    assert (round(level, 1), frequency) == (-20.0, 2 * FREQUENCY)


@pytest.mark.parametrize("floor, ceiling, points_per_period", [
    (0.5 * FREQUENCY, 40 * FREQUENCY, 256), (40 * FREQUENCY, 2 * FREQUENCY, 256),
    (2 * FREQUENCY, 128 * FREQUENCY, 256), (2 * FREQUENCY, 2.1 * FREQUENCY, 256), (float("nan"), 40 * FREQUENCY, 256),
])
def test_largest_above_rejects_bad_bands(floor, ceiling, points_per_period):
    t, y = lines_record({21: -35})
    with pytest.raises(MeasurementError):
        largest_above(t, y, FREQUENCY, 0, 4, floor, ceiling, points_per_period=points_per_period)


def test_largest_above_rejects_short_or_silent_record():
    t, y = lines_record({21: -35})
    with pytest.raises(MeasurementError):
        largest_above(t, y, FREQUENCY, 3 * PERIOD, 4, 2 * FREQUENCY, 40 * FREQUENCY)
    with pytest.raises(MeasurementError):
        largest_above(t, 0 * y, FREQUENCY, 0, 4, 2 * FREQUENCY, 40 * FREQUENCY)


def two_tone_record():
    """Return (t, y) with uneven steps: 0.2 V DC, 0.3 V at 1 MHz and 20 deg, 0.05 V at 1.37 MHz and -110 deg."""
    dense = jittered_time(2 * PERIOD, PERIOD / 3000, seed=2)
    sparse = 2 * PERIOD + jittered_time(5 * PERIOD, PERIOD / 300, seed=3)[1:]
    t = np.concatenate((dense[dense < 2 * PERIOD], sparse))
    y = 0.2 + cosine(t, 0.3, 20) + cosine(t, 0.05, -110, 1.37 * FREQUENCY)
    return t, y


def test_phasor_fit_two_tones_in_any_order():
    t, y = two_tone_record()
    low, high = phasor_fit(t, y, [FREQUENCY, 1.37 * FREQUENCY], 0.4 * PERIOD, 5.1 * PERIOD)
    assert low == pytest.approx((0.3, 20), rel=1e-6)
    assert high == pytest.approx((0.05, -110), rel=1e-6)
    swapped = phasor_fit(t, y, [1.37 * FREQUENCY, FREQUENCY], 0.4 * PERIOD, 5.1 * PERIOD)
    np.testing.assert_allclose(swapped, [high, low], rtol=1e-9)


def test_phasor_fit_agrees_with_tone():
    t = jittered_time(6 * PERIOD, PERIOD / 4000)
    y = cosine(t, 0.123, -37)
    ((amplitude, phase),) = phasor_fit(t, y, [FREQUENCY], PERIOD, 4 * PERIOD)
    assert (amplitude, phase) == pytest.approx(tone(t, y, FREQUENCY, PERIOD, 3), rel=1e-6)


@pytest.mark.parametrize("frequencies, start, stop", [
    ([FREQUENCY, FREQUENCY * (1 + 1e-13)], 0, 5 * PERIOD),
    ([FREQUENCY, FREQUENCY], 0, 5 * PERIOD),
    ([0], 0, 5 * PERIOD),
    ([], 0, 5 * PERIOD),
    ([FREQUENCY], 0, 9 * PERIOD),
    ([FREQUENCY], 3 * PERIOD, 2 * PERIOD),
    ([math.nan], 0, 5 * PERIOD),
])
def test_phasor_fit_rejects_bad_input(frequencies, start, stop):
    t, y = two_tone_record()
    with pytest.raises(MeasurementError):
        phasor_fit(t, y, frequencies, start, stop)


def test_phasor_fit_rejects_too_few_samples():
    t = np.array([0, 0.3, 0.6, 1.0]) * PERIOD
    with pytest.raises(MeasurementError):
        phasor_fit(t, cosine(t, 1, 0), [FREQUENCY, 2 * FREQUENCY, 3 * FREQUENCY], 0, PERIOD)
