"""Corner statistics"""

import numpy as np

from . import _checks
from .errors import MeasureError


def worst(values, key=abs):
    """Return the value, signed as given, with the largest key(value)."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the worst from")

    # Check every value and its key
    scores = []
    for index, value in enumerate(values):
        _checks.finite_number(value, f"value {index}")
        scores.append(_checks.finite_number(key(value), f"key of value {index}"))

    best = max(range(len(values)), key=scores.__getitem__)
    return values[best]


def sigma(values):
    """Return the sample standard deviation (ddof=1)."""
    array = _checks.finite_vector(list(values), "values", min_length=0)
    if array.size < 2:
        raise MeasureError(f"sigma needs at least two values, got {array.size}")
    return float(np.std(array, ddof=1))
