"""Tests of skamix_meas.noise."""

import math
from pathlib import Path

import numpy as np
import pytest

from skamix_meas import MeasurementError
from skamix_meas.ngspice import read_table
from skamix_meas.noise import dynamic_range_db, integrate, mean_power

CASES = Path(__file__).parent / "cases"  # meas_rc_noise.dat is written by meas_rc.sp
FREQUENCY = np.logspace(0, 9, 91)


def test_flat_density_integrates_to_density_times_root_bandwidth():
    density = np.full(FREQUENCY.size, 10e-9)
    assert integrate(FREQUENCY, density, 1e3, 1e6) == pytest.approx(10e-9 * math.sqrt(1e6 - 1e3), rel=1e-12)
    assert integrate(FREQUENCY, density, 1.5e3, 2.5e3) == pytest.approx(10e-9 * math.sqrt(1e3), rel=1e-12)


def test_flicker_density_integrates_to_log_ratio():
    density = 1e-6 / np.sqrt(FREQUENCY)
    assert integrate(FREQUENCY, density, 10, 1e4) == pytest.approx(1e-6 * math.sqrt(math.log(1e3)), rel=1e-9)


def test_falling_density_weights_the_low_edge():
    density = 1e-3 / FREQUENCY
    expected = 1e-3 * math.sqrt(1 / 20 - 1 / 2e3)
    assert integrate(FREQUENCY, density, 20, 2e3) == pytest.approx(expected, rel=1e-9)


def test_zero_density_stretch_adds_nothing():
    frequency = np.array([1, 10, 100, 1000.0])
    density = np.array([0, 0, 1e-9, 1e-9])
    assert integrate(frequency, density, 1, 10) == 0
    assert integrate(frequency, density, 100, 1000) == pytest.approx(1e-9 * math.sqrt(900), rel=1e-12)


def test_ngspice_rc_noise_is_kt_over_c_within_band():
    table = read_table(CASES / "meas_rc_noise.dat")
    boltzmann, kelvin, resistance, corner = 1.380649e-23, 300.15, 1e3, 1 / (2 * math.pi * 100e-6)
    power = 4 * boltzmann * kelvin * resistance * corner * (math.atan(1e9 / corner) - math.atan(1 / corner))
    measured = integrate(table["frequency"], table["onoise_spectrum"], 1, 1e9)
    assert measured == pytest.approx(math.sqrt(power), rel=1e-3)


@pytest.mark.parametrize("frequency, density, low, high", [
    (FREQUENCY, np.full(91, 1e-9), 0.5, 1e3),
    (FREQUENCY, np.full(91, 1e-9), 1e3, 2e9),
    (FREQUENCY, np.full(91, 1e-9), 1e6, 1e3),
    (FREQUENCY, np.full(91, 1e-9), 1e3, 1e3),
    (FREQUENCY[::-1], np.full(91, 1e-9), 1e3, 1e6),
    (FREQUENCY, np.full(90, 1e-9), 1e3, 1e6),
    (FREQUENCY, np.where(FREQUENCY > 1e4, math.nan, 1e-9), 1e3, 1e6),
    (FREQUENCY, np.full(91, -1e-9), 1e3, 1e6),
    (np.linspace(0, 1e6, 91), np.full(91, 1e-9), 1e3, 1e6),
    ([], [], 1e3, 1e6),
])
def test_integrate_rejects_bad_input(frequency, density, low, high):
    with pytest.raises(MeasurementError):
        integrate(frequency, density, low, high)


def test_dynamic_range_uses_sine_full_scale():
    assert dynamic_range_db(2, 1e-4) == pytest.approx(20 * math.log10(1 / math.sqrt(2) / 1e-4), rel=1e-12)
    assert dynamic_range_db(2 * math.sqrt(2), 1e-3) == pytest.approx(60, rel=1e-12)
    assert dynamic_range_db(1e-3, 1) == pytest.approx(20 * math.log10(1e-3 / (2 * math.sqrt(2))), rel=1e-12)


@pytest.mark.parametrize("full_scale, noise", [(0, 1e-3), (1, 0), (-1, 1e-3), (1, math.nan), (None, 1)])
def test_dynamic_range_rejects_bad_input(full_scale, noise):
    with pytest.raises(MeasurementError):
        dynamic_range_db(full_scale, noise)


def test_mean_power_in_both_orders():
    assert mean_power(3e-6, 4e-6) == pytest.approx(math.sqrt(12.5) * 1e-6, rel=1e-12)
    assert mean_power(4e-6, 3e-6) == pytest.approx(math.sqrt(12.5) * 1e-6, rel=1e-12)
    assert mean_power(1, 0) == pytest.approx(1 / math.sqrt(2), rel=1e-12)


@pytest.mark.parametrize("a, b", [(-1, 1), (1, -1), (math.nan, 1), (1, math.inf), ("x", 1)])
def test_mean_power_rejects_bad_input(a, b):
    with pytest.raises(MeasurementError):
        mean_power(a, b)
