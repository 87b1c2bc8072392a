"""Argument checks"""

import math

import numpy as np

from .errors import MeasureError


def finite_number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return number


def positive_number(value, name):
    number = finite_number(value, name)
    if number <= 0.0:
        raise MeasureError(f"{name} must be positive, got {number!r}")
    return number


def finite_vector(values, name, min_length=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} does not hold numbers only") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < min_length:
        raise MeasureError(f"{name} holds {array.size} values, at least {min_length} needed")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasureError(f"{name}[{bad[0]}] is not finite ({array[bad[0]]})")
    return array


def waveform(t, y, y_name="y"):
    time = finite_vector(t, "t", min_length=2)
    values = finite_vector(y, y_name, min_length=2)
    if values.size != time.size:
        raise MeasureError(f"t holds {time.size} points but {y_name} holds {values.size}")

    # Reject a scale that stalls or runs back
    steps = np.diff(time)
    bad = np.flatnonzero(steps <= 0.0)
    if bad.size:
        index = bad[0]
        raise MeasureError(
            f"t is not strictly increasing at index {index + 1} "
            f"({time[index]!r} then {time[index + 1]!r})"
        )
    return time, values


def window(time, start, stop):
    start = finite_number(start, "window start")
    stop = finite_number(stop, "window stop")
    if stop <= start:
        raise MeasureError(f"window [{start!r}, {stop!r}] is empty or reversed")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"window [{start!r}, {stop!r}] reaches outside the record "
            f"[{time[0]!r}, {time[-1]!r}]"
        )
    return start, stop
