"""Tests of skamix_meas.transient."""

import math
from pathlib import Path

import numpy as np
import pytest

from skamix_meas import MeasurementError
from skamix_meas.ngspice import read_table
from skamix_meas.transient import period_mean, settle_time

CASES = Path(__file__).parent / "cases"  # meas_rc_tran.dat is written by meas_rc.sp
TAU = 1e-6


def jittered_time(stop, step, seed=1):
    """Return a variable-step time axis from 0 to just past stop."""
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, int(1.2 * stop / step)) * step
    time = np.concatenate(([0], np.cumsum(steps)))
    return time[: np.searchsorted(time, stop) + 1]


def test_settle_from_below_crosses_lower_edge():
    t = jittered_time(20 * TAU, TAU / 2000)
    y = 1 - np.exp(-t / TAU)
    assert settle_time(t, y, 1, 1e-3) == pytest.approx(TAU * math.log(1e3), rel=1e-6)


def test_settle_from_above_crosses_upper_edge():
    t = jittered_time(20 * TAU, TAU / 2000)
    y = 2 + 0.5 * np.exp(-t / TAU)
    assert settle_time(t, y, 2, 1e-3) == pytest.approx(TAU * math.log(500), rel=1e-6)


def test_settle_on_ngspice_rc_step():
    table = read_table(CASES / "meas_rc_tran.dat")
    measured = settle_time(table["time"], table["v(stepout)"], 1, 0.01)
    assert measured == pytest.approx(100e-6 * math.log(100), rel=1e-3)


def glitch(t, center, height, half_width=0.2 * TAU):
    """Return a triangle of the given height centred on center."""
    return height * np.clip(1 - np.abs(t - center) / half_width, 0, None)


@pytest.mark.parametrize("early, late, settled", [
    (0.1, 0, 3 * TAU + 0.2 * TAU * (1 - 1e-3 / 0.1)),
    (0, 0.1, 7 * TAU + 0.2 * TAU * (1 - 1e-3 / 0.1)),
    (0.1, -0.01, 7 * TAU + 0.2 * TAU * (1 - 1e-3 / 0.01)),
    (-0.01, 0.1, 7 * TAU + 0.2 * TAU * (1 - 1e-3 / 0.1)),
    (0.1, 0.0005, 3 * TAU + 0.2 * TAU * (1 - 1e-3 / 0.1)),
])
def test_settle_takes_the_last_excursion(early, late, settled):
    t = jittered_time(10 * TAU, TAU / 1000)
    y = 1 + glitch(t, 3 * TAU, early) + glitch(t, 7 * TAU, late)
    assert settle_time(t, y, 1, 1e-3) == pytest.approx(settled, rel=1e-9)


def test_settle_ignores_the_record_before_start():
    t = jittered_time(10 * TAU, TAU / 1000)
    y = 1 + glitch(t, 3 * TAU, 0.1)
    assert settle_time(t, y, 1, 1e-3, start=5 * TAU) == 5 * TAU
    assert settle_time(t, y, 1, 1e-3, start=3 * TAU) == pytest.approx(3 * TAU + 0.2 * TAU * 0.99, rel=1e-9)


def test_settle_raises_when_never_settled():
    t = jittered_time(3 * TAU, TAU / 1000)
    with pytest.raises(MeasurementError, match="never settled"):
        settle_time(t, 1 - np.exp(-t / TAU), 1, 1e-3)
    with pytest.raises(MeasurementError, match="never settled"):
        settle_time(t, 1 + glitch(t, t[-1], 0.1), 1, 1e-3)


@pytest.mark.parametrize("t, y, tolerance, start", [
    ([0, 1, 2], [0, 1, 1], 0, 0),
    ([0, 1, 2], [0, 1, 1], -0.1, 0),
    ([0, 1, 2], [0, 1, 1], 0.1, 2),
    ([0, 1, 2], [0, 1, 1], 0.1, -1),
    ([0, 2, 1], [0, 1, 1], 0.1, 0),
    ([0, 1, 2], [0, math.nan, 1], 0.1, 0),
    ([0, 1, 2], [0, 1], 0.1, 0),
    ([], [], 0.1, 0),
])
def test_settle_rejects_bad_input(t, y, tolerance, start):
    with pytest.raises(MeasurementError):
        settle_time(t, y, 1, tolerance, start)


def test_period_mean_is_time_weighted():
    period = 1e-6
    positive_half = np.linspace(0, period / 2, 5001)
    negative_half = np.linspace(period / 2, period, 401)[1:]
    one = np.concatenate((positive_half, negative_half))
    t = np.concatenate([one + k * period for k in range(4)] + [[4 * period]])
    t = np.unique(t)
    y = 0.3 + np.sin(2 * np.pi * t / period)
    assert np.mean(y[t < 3 * period]) > 0.8
    assert period_mean(t, y, period, 0, 3) == pytest.approx(0.3, abs=1e-5)
    assert period_mean(t, y, period, 0.5 * period, 3) == pytest.approx(0.3, abs=1e-5)


def test_period_mean_of_ramp_is_exact():
    t = jittered_time(10e-6, 0.1e-6)
    assert period_mean(t, t, 2e-6, 1e-6, 3) == pytest.approx(4e-6, rel=1e-12)
    assert period_mean(t, t, 3e-6, 1e-6, 2) == pytest.approx(4e-6, rel=1e-12)
    assert period_mean(t, t, 1e-6, 2e-6, 3) == pytest.approx(3.5e-6, rel=1e-12)


@pytest.mark.parametrize("period, start, count", [
    (2e-6, 5e-6, 3), (2e-6, -1e-6, 1), (0, 0, 3), (-1e-6, 5e-6, 3), (1e-6, 0, 0), (1e-6, 0, 2.5),
])
def test_period_mean_rejects_bad_window(period, start, count):
    t = jittered_time(10e-6, 0.1e-6)
    with pytest.raises(MeasurementError):
        period_mean(t, t, period, start, count)


def test_period_mean_rejects_garbled_record():
    with pytest.raises(MeasurementError):
        period_mean([0, 1, 1, 2], [0, 1, 2, 3], 1, 0, 1)
    with pytest.raises(MeasurementError):
        period_mean([0, 1, 2], [0, math.inf, 3], 1, 0, 1)
    with pytest.raises(MeasurementError):
        period_mean([], [], 1, 0, 1)
