"""Input checks shared by the measurement functions; each returns clean values or raises MeasurementError."""

import math
import operator

import numpy as np

from .errors import MeasurementError


def vector(name, values, size=2, kind=float):
    """Return values as a finite 1-D array of kind (float or complex) with at least size samples."""
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: not an array of numbers ({error})") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size < size:
        raise MeasurementError(f"{name}: {array.size} samples, need at least {size}")
    if kind is float and np.iscomplexobj(array):
        raise MeasurementError(f"{name}: complex values where real ones are expected")
    try:
        array = array.astype(kind)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name}: holds values that are not numbers") from None
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: holds NaN or infinite values")
    return array


def record(scale, values, size=2, kind=float, names=("t", "y")):
    """Return (scale, values) as matching finite arrays with scale strictly increasing."""
    scale = vector(names[0], scale, size)
    values = vector(names[1], values, size, kind)
    if scale.size != values.size:
        raise MeasurementError(f"{names[0]} has {scale.size} samples but {names[1]} has {values.size}")
    steps = np.diff(scale)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise MeasurementError(
            f"{names[0]} is not strictly increasing: sample {index + 1} ({scale[index + 1]:g}) "
            f"follows {scale[index]:g}")
    return scale, values


def number(name, value, positive=False):
    """Return value as a finite float, and above zero if positive is set."""
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(result):
        raise MeasurementError(f"{name}: {result} is not finite")
    if positive and result <= 0:
        raise MeasurementError(f"{name}: must be above zero, got {result:g}")
    return result


def count(name, value, minimum=1):
    """Return value as a whole number of at least minimum."""
    if isinstance(value, bool):
        raise MeasurementError(f"{name}: {value!r} is not a whole number")
    try:
        result = operator.index(value)
    except TypeError:
        if isinstance(value, float) and value.is_integer():
            result = int(value)
        else:
            raise MeasurementError(f"{name}: {value!r} is not a whole number") from None
    if result < minimum:
        raise MeasurementError(f"{name}: must be at least {minimum}, got {result}")
    return result


def window(scale, start, stop, names=("start", "stop")):
    """Return (start, stop) as floats after checking start < stop and that scale covers them."""
    start = number(names[0], start)
    stop = number(names[1], stop)
    if not start < stop:
        raise MeasurementError(f"{names[0]} ({start:g}) must be below {names[1]} ({stop:g})")
    slack = 1e-9 * (stop - start)
    if start < scale[0] - slack or stop > scale[-1] + slack:
        raise MeasurementError(
            f"window {start:g} .. {stop:g} is not inside the data, which spans {scale[0]:g} .. {scale[-1]:g}")
    return start, stop
