"""Domain checks shared by the equation modules.

Each check takes the argument's name and its value (a number or an array of numbers)
and raises a ValueError that names the argument when a value lies outside its domain;
a NaN is never inside a domain. On success it returns the value as a float, or as a
float array when an array came in, so that a caller can write
`i_max = domain.positive("i_max", i_max)`.
"""

from __future__ import annotations

import math

import numpy as np


def _values(name: str, value):
    if isinstance(value, (str, bytes)):
        raise ValueError(f"{name}: not a number: {value!r}")
    try:
        arr = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number: {value!r}") from None
    if arr.size == 0:
        raise ValueError(f"{name}: no value given")
    if not np.all(np.isfinite(arr)):
        raise ValueError(f"{name}: not a finite number: {value!r}")
    return arr


def result(x):
    """A float for a single number, the array as it is for several."""
    return float(x) if np.ndim(x) == 0 else x


def finite(name: str, value):
    """Any finite number."""
    return result(_values(name, value))


def positive(name: str, value):
    """A number above zero."""
    arr = _values(name, value)
    if np.any(arr <= 0):
        raise ValueError(f"{name} must be above 0, got {value!r}")
    return result(arr)


def non_negative(name: str, value):
    """A number at or above zero."""
    arr = _values(name, value)
    if np.any(arr < 0):
        raise ValueError(f"{name} must not be negative, got {value!r}")
    return result(arr)


def below(name: str, value, limit: float, limit_name: str):
    """A number strictly below `limit` (named `limit_name` in the message)."""
    arr = _values(name, value)
    if np.any(arr >= limit):
        raise ValueError(f"{name} must lie below {limit_name} ({limit!r}), got {value!r}")
    return result(arr)


def angle(name: str, value):
    """A conduction angle in radians, in (0, 2 pi]."""
    arr = _values(name, value)
    if np.any(arr <= 0) or np.any(arr > 2 * math.pi):
        raise ValueError(f"{name} must lie in (0, 2 pi] rad, got {value!r}")
    return result(arr)


def fraction(name: str, value):
    """A ratio in (0, 1]."""
    arr = _values(name, value)
    if np.any(arr <= 0) or np.any(arr > 1):
        raise ValueError(f"{name} must lie in (0, 1], got {value!r}")
    return result(arr)
