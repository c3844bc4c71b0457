"""Tests of skamix_meas.loop."""

import math

import numpy as np
import pytest

from skamix_meas import MeasurementError
from skamix_meas.loop import phase_margin, tian


def test_tian_known_values():
    np.testing.assert_allclose(tian([3, 1], [3, 1]), [1, 0])
    assert tian(np.array([9.0]), np.array([1e9]))[0] == pytest.approx(9, rel=1e-6)


def test_tian_recovers_loop_gain_in_both_orders():
    frequency = np.logspace(2, 8, 25)
    loop = 300 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 2e6))
    tv = loop * (1 + 0.3j * frequency / 1e7) + 2
    ti = 1 / (1 / (1 + loop) - 1 / (1 + tv)) - 1
    np.testing.assert_allclose(tian(tv, ti), loop, rtol=1e-9)
    np.testing.assert_allclose(tian(ti, tv), loop, rtol=1e-9)
    one_over = 1 / (1 + tian(tv, ti))
    np.testing.assert_allclose(one_over, 1 / (1 + tv) + 1 / (1 + ti), rtol=1e-9)


@pytest.mark.parametrize("tv, ti", [
    ([1, 2], [1]), ([], []), ([1, math.nan], [1, 2]), ([-1], [-1]), ([[1, 2]], [[1, 2]]),
])
def test_tian_rejects_bad_input(tv, ti):
    with pytest.raises(MeasurementError):
        tian(tv, ti)


def two_pole(frequency, dc=1000.0, first=1e3, second=1e6):
    return dc / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_two_pole_margin():
    dc, first, second = 1000.0, 1e3, 1e6
    # |T| = 1 solves u^2/(p1 p2)^2 + u (1/p1^2 + 1/p2^2) + 1 - dc^2 = 0 with u = f^2
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - dc ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
    frequency = np.logspace(0, 9, 1801)
    measured_crossover, measured_margin = phase_margin(frequency, two_pole(frequency, dc, first, second))
    assert measured_crossover == pytest.approx(crossover, rel=1e-4)
    assert measured_margin == pytest.approx(margin, abs=0.01)
    assert 50 < margin < 55


def test_three_pole_unstable_margin_is_negative_not_wrapped():
    frequency = np.logspace(0, 9, 1801)
    loop = two_pole(frequency, 1e4, 1e3, 1e5) / (1 + 1j * frequency / 1e5)
    _, margin = phase_margin(frequency, loop)
    assert -90 < margin < -10


def piecewise(frequency, decades, values):
    return np.interp(np.log10(frequency), decades, values)


@pytest.mark.parametrize("phases, first_margin", [
    ([-5, -120, -120, -170, -170], 60),
    ([-5, -170, -170, -110, -110], 10),
])
def test_first_crossover_is_taken_whichever_margin_is_worse(phases, first_margin):
    frequency = np.logspace(1, 6, 537)
    # |T| falls through 0 dB at 1 kHz, rises again at 10^3.75 Hz and falls again at 10^4.5 Hz
    gain_db = piecewise(frequency, [1, 3.5, 4, 6], [40, -10, 10, -30])
    phase = piecewise(frequency, [1, 2.5, 3.5, 4, 6], phases)
    loop = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))
    crossover, margin = phase_margin(frequency, loop)
    assert crossover == pytest.approx(1e3, rel=1e-9)
    assert margin == pytest.approx(first_margin, abs=1e-9)


def test_phase_is_unwrapped_past_minus_180():
    frequency = np.logspace(0, 6, 601)
    gain_db = piecewise(frequency, [0, 6], [60, -60])
    phase = piecewise(frequency, [0, 6], [-100, -280])
    loop = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))
    crossover, margin = phase_margin(frequency, loop)
    assert crossover == pytest.approx(1e3, rel=1e-9)
    assert margin == pytest.approx(180 - 190, abs=1e-9)


def test_phase_margin_rejects_bad_loops():
    frequency = np.logspace(0, 9, 91)
    loop = two_pole(frequency)
    with pytest.raises(MeasurementError, match="at or below 1"):
        phase_margin(frequency, loop / 1e4)
    with pytest.raises(MeasurementError, match="never falls"):
        phase_margin(frequency[:30], loop[:30])
    with pytest.raises(MeasurementError, match="inversion"):
        phase_margin(frequency, -loop)
    with pytest.raises(MeasurementError, match="strictly increasing"):
        phase_margin(frequency[::-1], loop[::-1])
    with pytest.raises(MeasurementError):
        phase_margin(frequency, np.where(frequency > 1e5, np.nan, loop))
    with pytest.raises(MeasurementError):
        phase_margin(frequency[:-1], loop)
    with pytest.raises(MeasurementError):
        phase_margin([], [])
    with pytest.raises(MeasurementError):
        phase_margin(np.linspace(0, 1e9, 91), loop)
