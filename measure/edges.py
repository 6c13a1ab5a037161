"""Threshold crossings and edge frequency"""

import numpy as np

from .checks import ascending, edges as edge_times, number, same_length, vector


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, interpolated linearly between samples.

    edge is "rise", "fall" or "both". A sample exactly at the level counts
    as above it.
    """
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge: expected 'rise', 'fall' or 'both', got {edge!r}")
    time = ascending("t", t, least=2)
    value = vector("v", v, least=2)
    same_length(t=time, v=value)
    level = number("level", level)

    # find sample pairs that change side
    above = value >= level
    rise = ~above[:-1] & above[1:]
    fall = above[:-1] & ~above[1:]
    chosen = {"rise": rise, "fall": fall, "both": rise | fall}[edge]
    index = np.flatnonzero(chosen)

    # interpolate within each pair
    start, stop = time[index], time[index + 1]
    low, high = value[index], value[index + 1]
    return start + (level - low) * (stop - start) / (high - low)


def window_frequency(edges, start, stop):
    """Frequency in Hz from the rising edges inside [start, stop]."""
    times = edge_times("edges", edges)
    start = number("start", start)
    stop = number("stop", stop)
    if stop <= start:
        raise ValueError(f"window: stop {stop} must follow start {start}")

    # count edges in the window
    inside = times[(times >= start) & (times <= stop)]
    if inside.size < 3:
        raise ValueError(f"window [{start}, {stop}]: needs at least 3 edges, found {inside.size}")
    return float((inside.size - 1) / (inside[-1] - inside[0]))


def paired_frequency(rises, falls, start, stop):
    """Frequency in Hz from the rising and the falling edges inside [start, stop].

    Each kind must give at least one whole period. The periods of both kinds
    are pooled, so a duty cycle off 50 % does not bias the result.
    """
    start = number("start", start)
    stop = number("stop", stop)
    if stop <= start:
        raise ValueError(f"window: stop {stop} must follow start {start}")

    # take whole periods of each edge kind
    periods = 0
    span = 0.0
    for name, values in (("rises", rises), ("falls", falls)):
        times = edge_times(name, values)
        inside = times[(times >= start) & (times <= stop)]
        if inside.size < 2:
            raise ValueError(f"window [{start}, {stop}]: needs at least 2 {name}, found {inside.size}")
        periods += inside.size - 1
        span += inside[-1] - inside[0]
    return float(periods / span)
