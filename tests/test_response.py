import math

import numpy as np
import pytest

from skamix_meas import MeasurementError
from skamix_meas.response import biquad, cutoff

FREQUENCY = np.logspace(3, 7, 161)


def lowpass(natural, quality, gain=1.0):
    s = 1j * FREQUENCY / natural
    return gain / (s * s + s / quality + 1)


def test_butterworth_cutoff_is_its_natural_frequency():
    assert cutoff(FREQUENCY, lowpass(1e6, 1 / math.sqrt(2))) == pytest.approx(1e6, rel=2e-3)


def test_cutoff_of_the_lower_of_two_responses():
    low, high = cutoff(FREQUENCY, lowpass(0.25e6, 0.7)), cutoff(FREQUENCY, lowpass(1e6, 0.7))
    assert low < 0.3e6 < high


def test_cutoff_ignores_sign_of_gain():
    assert cutoff(FREQUENCY, lowpass(1e6, 1 / math.sqrt(2), -12.6)) == pytest.approx(1e6, rel=2e-3)


def test_biquad_recovers_gain_and_q():
    gain, natural, quality = biquad(FREQUENCY, lowpass(0.5e6, 0.9, 12.6), 1e6)
    assert (gain, natural, quality) == pytest.approx((12.6, 0.5e6, 0.9), rel=1e-4)


def test_flat_response_has_no_cutoff():
    with pytest.raises(MeasurementError):
        cutoff(FREQUENCY, np.ones(FREQUENCY.size, dtype=complex))


def test_biquad_needs_points_below_the_limit():
    with pytest.raises(MeasurementError):
        biquad(FREQUENCY, lowpass(1e6, 0.7), 1.1e3)


def test_garbled_response_fails():
    response = lowpass(1e6, 0.7)
    response[10] = np.nan
    with pytest.raises(MeasurementError):
        cutoff(FREQUENCY, response)
