"""VCO tuning figures"""

import numpy as np

from .checks import number, same_length, vector


def band_figures(table):
    """Range and band overlap of a tuning table freq[band][vctrl point] in MHz.

    Adjacent bands are paired by code. Overlap is the shared range over the
    narrower span, in percent, negative across a gap. Returns low_mhz,
    high_mhz, overlap_pct (the least pair), worst_pair (its lower band) and gap.
    """
    try:
        frequency = np.asarray(table, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"table: not a numeric array ({error})") from None
    if frequency.ndim != 2:
        raise ValueError(f"table: expected a 2-D array freq[band][vctrl], got shape {frequency.shape}")
    bands, points = frequency.shape
    if bands < 2 or points < 2:
        raise ValueError(f"table: needs at least 2 bands and 2 Vctrl points, got shape {frequency.shape}")
    if not np.isfinite(frequency).all():
        band, point = np.argwhere(~np.isfinite(frequency))[0]
        raise ValueError(f"table: non-finite value at band {band}, point {point}")

    # find each band's span
    low = frequency.min(axis=1)
    high = frequency.max(axis=1)
    span = high - low
    if (span <= 0).any():
        raise ValueError(f"table: band {int(np.flatnonzero(span <= 0)[0])} does not tune, zero span")

    # compare adjacent bands
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    overlap = shared / np.minimum(span[:-1], span[1:]) * 100
    worst = int(np.argmin(overlap))
    return {
        "low_mhz": float(low.min()),
        "high_mhz": float(high.max()),
        "overlap_pct": float(overlap[worst]),
        "worst_pair": worst,
        "gap": bool(overlap[worst] < 0),
    }


def kvco(vctrl, freq, at):
    """Slope of f(V) in Hz/V at `at` from a quadratic through the three nearest points."""
    voltage = vector("vctrl", vctrl, least=3)
    frequency = vector("freq", freq, least=3)
    same_length(vctrl=voltage, freq=frequency)
    at = number("at", at)
    if np.unique(voltage).size != voltage.size:
        raise ValueError("vctrl: repeated Vctrl values")
    if not voltage.min() <= at <= voltage.max():
        raise ValueError(f"at: {at} V lies outside the sweep {voltage.min()}..{voltage.max()} V")

    # pick the three nearest points
    nearest = np.argsort(np.abs(voltage - at), kind="stable")[:3]
    x, y = voltage[nearest], frequency[nearest]

    # differentiate the Lagrange quadratic
    slope = 0.0
    for index in range(3):
        others = [x[other] for other in range(3) if other != index]
        weight = ((at - others[0]) + (at - others[1])) / ((x[index] - others[0]) * (x[index] - others[1]))
        slope += y[index] * weight
    return float(slope)
