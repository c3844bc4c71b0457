"""Noise integration and dynamic range."""

import numpy as np

from . import checks
from .errors import MeasurementError


def integrate(frequency, density, low, high):
    """Return the rms of a density in V/rtHz over low..high; density^2 is a power law between points (log-log)."""
    frequency, density = checks.record(frequency, density, names=("frequency", "density"))
    if frequency[0] <= 0:
        raise MeasurementError(f"frequency: must be above zero for log-log integration, starts at {frequency[0]:g}")
    if np.any(density < 0):
        raise MeasurementError("density: negative values; expected a V/rtHz magnitude")
    low, high = checks.window(frequency, low, high, names=("low", "high"))
    low, high = max(low, frequency[0]), min(high, frequency[-1])
    power = density ** 2
    left, right = frequency[:-1], frequency[1:]
    lower, upper = np.maximum(left, low), np.minimum(right, high)
    used = lower < upper
    left, right, lower, upper = left[used], right[used], lower[used], upper[used]
    first, last = power[:-1][used], power[1:][used]
    with np.errstate(all="ignore"):
        slope = np.log(last / first) / np.log(right / left)
        start = first * (lower / left) ** slope
        span = np.log(upper / lower)
        exponent = (slope + 1) * span
        growth = np.where(np.abs(exponent) > 1e-12, np.expm1(exponent) / exponent, 1 + exponent / 2)
        law = start * lower * span * growth
    gradient = (last - first) / (right - left)
    line = (upper - lower) * (first + gradient * (lower - left) + first + gradient * (upper - left)) / 2
    logarithmic = (first > 0) & (last > 0)
    return float(np.sqrt(np.sum(np.where(logarithmic, law, line))))


def dynamic_range_db(full_scale_vpp, noise_rms):
    """Return 20 log10(sine full-scale rms / noise rms), the full scale given peak to peak."""
    full_scale_vpp = checks.number("full_scale_vpp", full_scale_vpp, positive=True)
    noise_rms = checks.number("noise_rms", noise_rms, positive=True)
    return float(20 * np.log10(full_scale_vpp / (2 * np.sqrt(2)) / noise_rms))


def mean_power(a, b):
    """Return sqrt((a^2 + b^2) / 2), the rms value averaged in power over the two frozen switch states."""
    a = checks.number("a", a)
    b = checks.number("b", b)
    if a < 0 or b < 0:
        raise MeasurementError(f"mean_power takes rms values, not negative ones: {a:g}, {b:g}")
    return float(np.sqrt((a ** 2 + b ** 2) / 2))
