"""Loop gain from double injection, and phase margin."""

import numpy as np

from . import checks
from .errors import MeasurementError


def tian(tv, ti):
    """Return T = (Tv Ti - 1) / (Tv + Ti + 2), so that 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti)."""
    tv = checks.vector("tv", np.atleast_1d(tv), size=1, kind=complex)
    ti = checks.vector("ti", np.atleast_1d(ti), size=1, kind=complex)
    if tv.size != ti.size:
        raise MeasurementError(f"tv has {tv.size} points but ti has {ti.size}")
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasurementError("tv + ti + 2 is zero: the two injections do not describe one loop")
    return (tv * ti - 1) / denominator


def phase_margin(frequency, loop_gain):
    """Return (crossover_hz, margin_deg) where |T| first falls through 1, margin = 180 + phase of T there.

    T is the loop gain with the closed loop 1/(1 + T): positive and real at low frequency for a
    negative-feedback loop. Its phase is unwrapped from the lowest frequency, and both |T| (in dB)
    and the phase are interpolated linearly in log f between the two points around the crossover.
    A phase beyond +-120 degrees at the lowest frequency raises, as it means the sign is not removed.
    """
    frequency, gain = checks.record(frequency, loop_gain, kind=complex, names=("frequency", "loop_gain"))
    if frequency[0] <= 0:
        raise MeasurementError(f"frequency: must be above zero, starts at {frequency[0]:g}")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasurementError("loop_gain: is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 120:
        raise MeasurementError(
            f"loop_gain: phase {phase[0]:.1f} deg at {frequency[0]:g} Hz; pass T of the closed loop 1/(1 + T), "
            f"with the inversion of the loop removed")
    if magnitude[0] <= 1:
        raise MeasurementError(f"loop_gain: |T| = {magnitude[0]:g} at {frequency[0]:g} Hz, already at or below 1")
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if falls.size == 0:
        raise MeasurementError(f"loop_gain: |T| never falls through 1 up to {frequency[-1]:g} Hz")
    index = falls[0]
    level = np.log(magnitude[index:index + 2])
    fraction = level[0] / (level[0] - level[1])
    where = np.log(frequency[index:index + 2])
    crossover = np.exp(where[0] + fraction * (where[1] - where[0]))
    margin = 180 + phase[index] + fraction * (phase[index + 1] - phase[index])
    return float(crossover), float(margin)
