"""Input checks"""

import numpy as np


def vector(name, values, least=1):
    """Finite 1-D float array of at least `least` points."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not a numeric array ({error})") from None
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size < least:
        raise ValueError(f"{name}: needs at least {least} points, got {array.size}")
    finite = np.isfinite(array)
    if not finite.all():
        index = int(np.flatnonzero(~finite)[0])
        raise ValueError(f"{name}: non-finite value {array[index]} at index {index}")
    return array


def ascending(name, values, least=1):
    """Vector whose values never decrease."""
    array = vector(name, values, least)
    steps = np.diff(array)
    if (steps < 0).any():
        index = int(np.flatnonzero(steps < 0)[0])
        raise ValueError(f"{name}: not monotonic, falls from {array[index]} to {array[index + 1]} at index {index}")
    return array


def edges(name, values, least=1):
    """Vector of edge times in strictly increasing order."""
    array = vector(name, values, least)
    steps = np.diff(array)
    if (steps <= 0).any():
        index = int(np.flatnonzero(steps <= 0)[0])
        raise ValueError(f"{name}: edge times must increase, {array[index + 1]} follows {array[index]} at index {index}")
    return array


def number(name, value):
    """Finite scalar as a float."""
    if np.ndim(value) != 0:
        raise ValueError(f"{name}: expected a scalar, got shape {np.shape(value)}")
    try:
        result = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not a number ({error})") from None
    if not np.isfinite(result):
        raise ValueError(f"{name}: non-finite value {result}")
    return result


def whole(name, value, least):
    """Integer of at least `least`."""
    result = number(name, value)
    if result != int(result) or isinstance(value, bool):
        raise ValueError(f"{name}: expected a whole number, got {value!r}")
    if result < least:
        raise ValueError(f"{name}: must be at least {least}, got {int(result)}")
    return int(result)


def same_length(**arrays):
    """Raise unless every array has the same length."""
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) > 1:
        listing = ", ".join(f"{name} has {length}" for name, length in lengths.items())
        raise ValueError(f"unequal lengths: {listing}")


def window(start, stop, time):
    """Start and stop as floats, stop after start and both inside the time points."""
    start = number("start", start)
    stop = number("stop", stop)
    if stop <= start:
        raise ValueError(f"window: stop {stop} must follow start {start}")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window [{start}, {stop}] s reaches outside the data {time[0]}..{time[-1]} s")
    return start, stop
