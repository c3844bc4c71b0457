"""Tests of skamix_meas.figures."""

import math

import numpy as np
import pytest

from skamix_meas import MeasurementError
from skamix_meas.figures import phase_step_deg, ratio_db, wrap_deg


def test_ratio_db_both_orders():
    assert ratio_db(2, 1) == pytest.approx(20 * math.log10(2), rel=1e-12)
    assert ratio_db(1, 2) == pytest.approx(-20 * math.log10(2), rel=1e-12)
    assert ratio_db(0.5, 0.05) == pytest.approx(20, rel=1e-12)
    np.testing.assert_allclose(ratio_db([10, 1], [1, 10]), [20, -20])


@pytest.mark.parametrize("measured, reference", [(0, 1), (1, 0), (-1, 1), (1, -2), (math.nan, 1), ([], 1), ("x", 1)])
def test_ratio_db_rejects_non_positive_or_garbled(measured, reference):
    with pytest.raises(MeasurementError):
        ratio_db(measured, reference)


@pytest.mark.parametrize("angle, wrapped", [
    (0, 0), (180, 180), (-180, 180), (190, -170), (-190, 170), (540, 180), (-540, 180),
    (359, -1), (-359, 1), (720.5, 0.5), (-37, -37),
])
def test_wrap_deg(angle, wrapped):
    assert wrap_deg(angle) == pytest.approx(wrapped, abs=1e-12)


def test_wrap_deg_rejects_nan():
    with pytest.raises(MeasurementError):
        wrap_deg(math.nan)


@pytest.mark.parametrize("phase_a, phase_b, step", [
    (10, 50, 40), (50, 10, -40), (170, -170, 20), (-170, 170, -20), (0, 180, 180), (0, -180, 180),
])
def test_phase_step_deg_is_b_minus_a_wrapped(phase_a, phase_b, step):
    assert phase_step_deg(phase_a, phase_b) == pytest.approx(step, abs=1e-12)


def test_phase_step_deg_rejects_garbled():
    with pytest.raises(MeasurementError):
        phase_step_deg(0, math.inf)
