"""Gain and phase spread across channels, from the transfer of each channel driven alone."""

import numpy as np

from . import checks
from .errors import MeasurementError


def spread(transfers):
    """Return (gain spread in dB, phase spread in degrees) of complex channel transfers.

    Each phase is taken about the circular mean of all of them and wrapped into (-180, 180], so a
    set that straddles +-180 degrees still reads as the few degrees that it spans.
    """
    transfers = checks.vector("transfers", np.atleast_1d(transfers), size=2, kind=complex)
    magnitude = np.abs(transfers)
    if np.any(magnitude == 0):
        raise MeasurementError("transfers: a channel has zero gain")
    gain_db = 20 * np.log10(magnitude)

    resultant = np.sum(transfers / magnitude)
    if abs(resultant) < 1e-6 * transfers.size:
        raise MeasurementError("transfers: phases spread evenly round the circle, no mean phase")
    phase_deg = np.degrees(np.angle(transfers / magnitude * np.conj(resultant)))
    return float(gain_db.max() - gain_db.min()), float(phase_deg.max() - phase_deg.min())
