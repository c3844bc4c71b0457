"""Settling and period averages on variable-step ngspice transients."""

import numpy as np

from . import checks
from .errors import MeasurementError


def settle_time(t, y, target, tolerance, start=0.0):
    """Return the absolute time from which |y - target| <= tolerance holds to the end of the record.

    Only the record from start on is looked at (y linearly interpolated at start). The time is
    interpolated where the last excursion re-enters the band; start if y never leaves it.
    """
    t, y = checks.record(t, y)
    target = checks.number("target", target)
    tolerance = checks.number("tolerance", tolerance, positive=True)
    start = checks.number("start", start)
    if not t[0] <= start < t[-1]:
        raise MeasurementError(f"start {start:g} is not inside the record {t[0]:g} .. {t[-1]:g}")
    after = t > start
    times = np.concatenate(([start], t[after]))
    error = np.concatenate(([np.interp(start, t, y)], y[after])) - target
    outside = np.abs(error) > tolerance
    if outside[-1]:
        raise MeasurementError(
            f"never settled: at the last sample, t = {times[-1]:g}, y - target = {error[-1]:g}, "
            f"tolerance {tolerance:g}")
    if not outside.any():
        return start
    index = np.nonzero(outside)[0][-1]
    edge = tolerance if error[index] > 0 else -tolerance
    fraction = (edge - error[index]) / (error[index + 1] - error[index])
    return float(times[index] + fraction * (times[index + 1] - times[index]))


def period_mean(t, y, period, start, count):
    """Return the time average of y (trapezoid on the record) over count whole periods from start."""
    t, y = checks.record(t, y)
    period = checks.number("period", period, positive=True)
    start = checks.number("start", start)
    count = checks.count("count", count)
    start, stop = checks.window(t, start, start + count * period)
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    return float(np.trapezoid(np.interp(times, t, y), times) / (stop - start))
