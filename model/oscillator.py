"""Oscillator tuning curves"""

import numpy as np


def _curve(params, band, temp):
    """Five-point f(V) of one band at a temperature, interpolated linearly between the table's temperatures."""
    table = np.asarray(params.freq, dtype=float)
    if not 0 <= band < table.shape[1]:
        raise ValueError(f"band {band} is outside 0..{table.shape[1] - 1}")
    temps = np.asarray(params.temps, dtype=float)
    temp = params.temp if temp is None else temp
    if temps.size == 1:
        if temp != temps[0]:
            raise ValueError(f"the frequency table holds {temps[0]} C only, not {temp} C")
        return table[0, band]
    if not temps[0] <= temp <= temps[-1]:
        raise ValueError(f"temperature {temp} C lies outside the table's {temps[0]}..{temps[-1]} C")
    upper = int(np.clip(np.searchsorted(temps, temp), 1, temps.size - 1))
    share = (temp - temps[upper - 1]) / (temps[upper] - temps[upper - 1])
    return (1 - share) * table[upper - 1, band] + share * table[upper, band]


def _polynomial(params, band, temp):
    """Interpolating polynomial through every Vctrl point, and its slope."""
    points = np.asarray(params.vctrl_points, dtype=float)
    curve = _curve(params, band, temp)
    coefficients = np.polyfit(points - points.mean(), curve, points.size - 1)
    return points, coefficients, np.polyder(coefficients)


def frequency(params, band, vctrl, temp=None):
    """Oscillator frequency in Hz at the osc node.

    Inside the sweep this is the polynomial through the five points; outside
    it the curve goes on straight with the end slope.
    """
    points, coefficients, slope = _polynomial(params, band, temp)
    centre = points.mean()
    volts = np.asarray(vctrl, dtype=float)
    inside = np.clip(volts, points[0], points[-1])
    value = np.polyval(coefficients, inside - centre) + np.polyval(slope, inside - centre) * (volts - inside)
    return np.maximum(value, 0.0) if value.ndim else max(float(value), 0.0)


def kvco(params, band, vctrl, temp=None):
    """Local slope of f(V) in Hz/V at the oscillator."""
    points, _, slope = _polynomial(params, band, temp)
    inside = np.clip(np.asarray(vctrl, dtype=float), points[0], points[-1])
    value = np.polyval(slope, inside - points.mean())
    return value if np.ndim(value) else float(value)


def lock_vctrl(params, band, target, temp=None, near=None):
    """Vctrl at which the band runs at target Hz, or None outside the sweep."""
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
    centre = points.mean() if near is None else near
    return float(roots[np.argmin(abs(roots - centre))])


def serving_bands(params, target, temp=None, low=0.45, high=0.75):
    """Bands whose f(V) over low..high holds the target at the temperature."""
    found = []
    for band in range(params.bands):
        ends = frequency(params, band, np.array([low, high]), temp)
        if min(ends) <= target <= max(ends):
            found.append(band)
    return found
