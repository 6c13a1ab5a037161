"""Oscillator tuning curves"""

import types
from functools import lru_cache

import numpy as np


def _curve(params, band, temp):
    """Measured f(V) of one band at a temperature, interpolated linearly between the table's temperatures."""
    table = np.asarray(params.freq, dtype=float)
    codes = list(getattr(params, "band_codes", None) or range(table.shape[1]))
    if band not in codes:
        raise ValueError(f"band {band} is not in the frequency table, which holds bands {codes[0]} to {codes[-1]}")
    band = codes.index(band)
    temps = np.asarray(params.temps, dtype=float)
    temp = params.temp if temp is None else temp
    if temps.size == 1 and temp != temps[0]:
        raise ValueError(f"the frequency table holds {temps[0]} C only, not {temp} C")
    if not temps[0] <= temp <= temps[-1]:
        raise ValueError(f"temperature {temp} C lies outside the table's {temps[0]}..{temps[-1]} C")

    # Take a table's own temperature alone, since a band may be unmeasured at the others
    if temp in temps:
        curve = table[int(np.flatnonzero(temps == temp)[0]), band]
    else:
        upper = int(np.clip(np.searchsorted(temps, temp), 1, temps.size - 1))
        share = (temp - temps[upper - 1]) / (temps[upper] - temps[upper - 1])
        curve = (1 - share) * table[upper - 1, band] + share * table[upper, band]
    if not np.isfinite(curve).all():
        raise ValueError(f"band {codes[band]} was not measured at every temperature that {temp:g} C lies between")
    return curve


@lru_cache(maxsize=16)
def _spline_map(points):
    """Matrix from the values at the points to the cubic coefficients of every interval.

    Row 4 i + k gives the coefficient of (V - points[i]) ** k on interval i.
    The spline is not-a-knot, and with three points it is the parabola through them.
    """
    count = len(points) - 1
    width = np.diff(points)
    rows, values = [], []

    def condition(weights, value):
        row = np.zeros(4 * count)
        for index, weight in weights.items():
            row[index] = weight
        rows.append(row)
        values.append(value)

    # Pass through both ends of every interval
    for interval, h in enumerate(width):
        base = 4 * interval
        condition({base: 1.0}, interval)
        condition({base: 1.0, base + 1: h, base + 2: h ** 2, base + 3: h ** 3}, interval + 1)

    # Join slope and curvature at every inner point
    for interval, h in enumerate(width[:-1]):
        base, following = 4 * interval, 4 * (interval + 1)
        condition({base + 1: 1.0, base + 2: 2 * h, base + 3: 3 * h ** 2, following + 1: -1.0}, None)
        condition({base + 2: 2.0, base + 3: 6 * h, following + 2: -2.0}, None)

    # Close the ends: third derivative continuous at the second and the last but one point
    if count == 2:
        condition({3: 1.0}, None)
        condition({7: 1.0}, None)
    else:
        condition({3: 1.0, 7: -1.0}, None)
        condition({4 * (count - 2) + 3: 1.0, 4 * (count - 1) + 3: -1.0}, None)

    system = np.array(rows)
    data = np.zeros((4 * count, count + 1))
    for row, value in enumerate(values):
        if value is not None:
            data[row, value] = 1.0
    return np.linalg.solve(system, data)


def spline(points, values):
    """Cubic coefficients of every interval, shape (intervals, 4), lowest power first."""
    table = _spline_map(tuple(float(point) for point in points))
    return (table @ np.asarray(values, dtype=float)).reshape(-1, 4)


def _pieces(params, band, temp):
    points = np.asarray(params.vctrl_points, dtype=float)
    return points, spline(points, _curve(params, band, temp))


def _evaluate(points, coefficients, volts, order):
    """Spline value (order 0) or slope (order 1) at volts held inside the points."""
    inside = np.clip(volts, points[0], points[-1])
    interval = np.clip(np.searchsorted(points, inside, side="right") - 1, 0, points.size - 2)
    offset = inside - points[interval]
    a, b, c, d = (coefficients[interval, power] for power in range(4))
    if order == 0:
        return a + offset * (b + offset * (c + offset * d))
    return b + offset * (2 * c + offset * 3 * d)


def frequency(params, band, vctrl, temp=None):
    """Oscillator frequency in Hz at the osc node.

    Inside the measured points this is the cubic spline through them, and
    outside them the curve holds its end value.
    """
    points, coefficients = _pieces(params, band, temp)
    volts = np.asarray(vctrl, dtype=float)
    value = np.maximum(_evaluate(points, coefficients, volts, 0), 0.0)
    return value if value.ndim else float(value)


def kvco(params, band, vctrl, temp=None):
    """Local slope of f(V) in Hz/V at the oscillator, zero outside the measured points."""
    points, coefficients = _pieces(params, band, temp)
    volts = np.asarray(vctrl, dtype=float)
    inside = (volts >= points[0]) & (volts <= points[-1])
    value = np.where(inside, _evaluate(points, coefficients, volts, 1), 0.0)
    return value if value.ndim else float(value)


def lock_vctrl(params, band, target, temp=None, near=None):
    """Vctrl at which the band runs at target Hz, or None outside the measured points."""
    points = np.asarray(params.vctrl_points, dtype=float)
    fine = np.linspace(points[0], points[-1], 1201)
    error = frequency(params, band, fine, temp) - target
    where = np.flatnonzero(np.sign(error[:-1]) != np.sign(error[1:]))
    if error[-1] == 0:
        where = np.append(where, fine.size - 2)
    if where.size == 0:
        return None
    roots = []
    for index in where:
        low, high = fine[index], fine[index + 1]
        for _ in range(40):
            middle = (low + high) / 2
            if np.sign(frequency(params, band, middle, temp) - target) == np.sign(error[index]):
                low = middle
            else:
                high = middle
        roots.append((low + high) / 2)
    roots = np.array(roots)
    centre = 0.6 if near is None else near
    return float(roots[np.argmin(abs(roots - centre))])


def one_table(points, freq, temp, codes=None):
    """The fields of Parameters that the tuning functions read, for a table of one temperature, freq[band][point], whose
    rows hold the given band codes, 0 upwards by default."""
    codes = list(range(len(freq)) if codes is None else codes)
    return types.SimpleNamespace(vctrl_points=list(points), freq=[freq], temps=[float(temp)], temp=float(temp),
                                 band_codes=codes, codes=codes)


def serving_bands(params, target, temp=None, low=0.45, high=0.75):
    """Bands whose f(V) over low..high holds the target at the temperature."""
    found = []
    for band in params.codes:
        ends = frequency(params, band, np.array([low, high]), temp)
        if min(ends) <= target <= max(ends):
            found.append(band)
    return found
