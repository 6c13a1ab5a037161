"""Pump charge against phase error"""

import numpy as np

from .checks import ascending, number, same_length, vector, window


def window_charge(t, i, start, stop):
    """Integral of i over [start, stop], with the ends interpolated."""
    time = ascending("t", t, least=2)
    current = vector("i", i, least=2)
    same_length(t=time, i=current)
    start, stop = window(start, stop, time)

    # clip the samples to the window
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))


def mean_current(t, i, start, stop):
    """Average of i over [start, stop]."""
    return window_charge(t, i, start, stop) / (number("stop", stop) - number("start", start))


def pair_edges(ref_edges, fb_edges, period):
    """Phase error fb minus ref for each reference edge, pairing the nearest fb edge.

    Every reference edge must have an fb edge within half a period.
    """
    ref = vector("ref_edges", ref_edges)
    fb = vector("fb_edges", fb_edges)
    period = number("period", period)
    if period <= 0:
        raise ValueError(f"period: must be positive, got {period}")

    # nearest fb edge to each reference edge
    index = np.abs(fb[None, :] - ref[:, None]).argmin(axis=1)
    phase = fb[index] - ref
    far = np.abs(phase) >= period / 2
    if far.any():
        raise ValueError(f"reference edge at {ref[far][0]} s has no fb edge within half a period")
    return phase


def phase_curve(phase, charge, icp, near=50e-12):
    """Figures of the charge a cycle against phase error.

    Returns the slope through zero (least squares over |phase| <= near),
    its ratio to icp, the least and greatest local slope between
    neighbouring points over icp, and whether the charge rises with
    phase everywhere.
    """
    phase = vector("phase", phase, least=3)
    charge = vector("charge", charge, least=3)
    same_length(phase=phase, charge=charge)
    icp = number("icp", icp)
    near = number("near", near)
    if icp <= 0:
        raise ValueError(f"icp: must be positive, got {icp}")

    # order by phase
    order = np.argsort(phase, kind="stable")
    phase, charge = phase[order], charge[order]
    steps = np.diff(phase)
    if (steps <= 0).any():
        index = int(np.flatnonzero(steps <= 0)[0])
        raise ValueError(f"phase: repeated point {phase[index]} s")

    # fit through zero
    centre = np.abs(phase) <= near + 1e-15
    if not ((phase[centre] < 0).any() and (phase[centre] > 0).any()):
        raise ValueError(f"phase: needs points on both sides of zero within {near} s")
    slope, offset = np.polyfit(phase[centre], charge[centre], 1)

    # local slopes
    local = np.diff(charge) / steps
    return {
        "slope": float(slope),
        "offset": float(offset),
        "slope_ratio": float(slope / icp),
        "least_gain": float(local.min() / icp),
        "greatest_gain": float(local.max() / icp),
        "monotonic": bool((local > 0).all()),
    }
