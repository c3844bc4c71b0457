"""Cutoff and quality factor of a measured low-pass response."""

import numpy as np
from scipy.optimize import least_squares

from . import checks
from .errors import MeasurementError


def cutoff(frequency, response, level=1 / np.sqrt(2)):
    """First frequency where |H| falls through level times |H| at the lowest frequency, log-interpolated."""
    frequency, response = checks.record(frequency, response, kind=complex, names=("frequency", "response"))
    magnitude = np.abs(response) / abs(response[0])
    falls = np.nonzero((magnitude[:-1] >= level) & (magnitude[1:] < level))[0]
    if falls.size == 0:
        raise MeasurementError(f"response: never falls below {level:.3f} of its low-frequency value")
    index = falls[0]
    span = np.log(frequency[index:index + 2])
    fraction = (magnitude[index] - level) / (magnitude[index] - magnitude[index + 1])
    return float(np.exp(span[0] + fraction * (span[1] - span[0])))


def biquad(frequency, response, upto):
    """(gain, natural frequency, Q) of G / ((s/wn)^2 + s/(Q wn) + 1) fitted to the response below upto."""
    frequency, response = checks.record(frequency, response, kind=complex, names=("frequency", "response"))
    keep = frequency <= upto
    if keep.sum() < 5:
        raise MeasurementError(f"response: fewer than 5 points below {upto:g} Hz")
    frequency, response = frequency[keep], response[keep]

    def model(parameters):
        gain, natural, quality = parameters
        s = 1j * frequency / natural
        return gain / (s * s + s / quality + 1)

    def residual(parameters):
        error = (model(parameters) - response) / np.abs(response)
        return np.concatenate([error.real, error.imag])

    start = [response[0].real, cutoff(frequency, response) if abs(response[-1]) < 0.7 * abs(response[0]) else upto, 0.7]
    fit = least_squares(residual, start, bounds=([-np.inf, 0, 0.05], [np.inf, np.inf, 20]))
    if not fit.success:
        raise MeasurementError(f"response: biquad fit failed ({fit.message})")
    gain, natural, quality = fit.x
    return float(gain), float(natural), float(quality)
