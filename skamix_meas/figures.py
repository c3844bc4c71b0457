"""Small figure-of-merit helpers: ratios in dB and phase arithmetic in degrees."""

import numpy as np

from .errors import MeasurementError


def _finite(name, value):
    """Return value as a float array, raising on anything not finite."""
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name}: {value!r} is not a number") from None
    if array.size == 0:
        raise MeasurementError(f"{name}: empty")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: holds NaN or infinite values")
    return array


def _plain(array):
    """Return a 0-d array as a float and anything else unchanged."""
    return float(array) if np.ndim(array) == 0 else array


def ratio_db(measured, reference):
    """Return 20 log10(measured / reference) for positive amplitudes."""
    measured = _finite("measured", measured)
    reference = _finite("reference", reference)
    if np.any(measured <= 0) or np.any(reference <= 0):
        raise MeasurementError("ratio_db takes positive amplitudes only")
    return _plain(20 * np.log10(measured / reference))


def wrap_deg(angle):
    """Return angle in degrees wrapped into (-180, 180]."""
    angle = _finite("angle", angle)
    return _plain(180 - np.mod(180 - angle, 360))


def phase_step_deg(phase_a, phase_b):
    """Return phase_b - phase_a in degrees, wrapped into (-180, 180]."""
    return wrap_deg(_finite("phase_b", phase_b) - _finite("phase_a", phase_a))
