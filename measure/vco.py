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


def band_codes(bits, low, high):
    """Band code of each sample from its bit levels, bit 0 first.

    A bit reads high above the middle of low and high. A sample within a
    quarter of the swing of that middle is mid-edge and raises.
    """
    low = number("low", low)
    high = number("high", high)
    if high <= low:
        raise ValueError(f"bits: high {high} must lie above low {low}")
    if len(bits) < 1:
        raise ValueError("bits: needs at least 1 bit")
    levels = [vector(f"bit {index}", values) for index, values in enumerate(bits)]
    same_length(**{f"bit {index}": level for index, level in enumerate(levels)})

    # read each bit against the middle
    middle = 0.5 * (low + high)
    margin = 0.25 * (high - low)
    codes = np.zeros(levels[0].size, dtype=int)
    for index, level in enumerate(levels):
        unclear = np.abs(level - middle) < margin
        if unclear.any():
            sample = int(np.flatnonzero(unclear)[0])
            raise ValueError(f"bit {index}: {level[sample]} at sample {sample} lies mid-edge")
        codes += (level > middle).astype(int) << index
    return codes


def tuning_table(frequency, codes, vctrl, points, bands, tolerance=0.005):
    """Readings placed at [band][Vctrl point], each cell filled exactly once.

    Each reading's Vctrl must lie within tolerance (V) of one of points.
    """
    frequency = vector("frequency", frequency)
    vctrl = vector("vctrl", vctrl)
    codes = vector("codes", codes)
    points = vector("points", points, least=1)
    same_length(frequency=frequency, codes=codes, vctrl=vctrl)
    tolerance = number("tolerance", tolerance)
    if (codes != np.round(codes)).any() or codes.min() < 0 or codes.max() >= bands:
        raise ValueError(f"codes: expected whole codes 0 to {bands - 1}")

    # place each reading at its nearest point
    table = np.full((bands, points.size), np.nan)
    for reading, code, voltage in zip(frequency, codes.astype(int), vctrl):
        point = int(np.argmin(np.abs(points - voltage)))
        if abs(points[point] - voltage) > tolerance:
            raise ValueError(f"vctrl: {voltage} V lies off every point by more than {tolerance} V")
        if not np.isnan(table[code, point]):
            raise ValueError(f"band {code} at {points[point]} V read twice")
        table[code, point] = reading

    # check that every cell was read
    if np.isnan(table).any():
        code, point = np.argwhere(np.isnan(table))[0]
        raise ValueError(f"band {code} at {points[point]} V never read")
    return table
