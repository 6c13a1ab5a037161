"""Open loop at the phase detector"""

import math

import numpy as np

from . import oscillator


def pump_current(params, vctrl):
    """Pump current at vctrl, the mean of the up and down magnitudes."""
    up = np.interp(vctrl, params.pump_vctrl, params.i_up)
    down = np.interp(vctrl, params.pump_vctrl, params.i_dn)
    return float(up + down) / 2


def vtoi_pole(params, vctrl):
    """The V-to-I's closed-loop pole in Hz, interpolated between its measured Vctrl points."""
    return float(np.interp(vctrl, params.vtoi_vctrl, params.vtoi_pole))


def _parts(params, ratio, band, vctrl, temp):
    icp = pump_current(params, vctrl)
    gain = oscillator.kvco(params, band, vctrl, temp)
    if gain <= 0:
        raise ValueError(f"band {band} does not tune up at {vctrl:.3f} V")
    delay = params.divider_delay + 0.5 / params.fref
    return icp, gain, delay, vtoi_pole(params, vctrl)


def loop_gain(params, ratio, band, vctrl, freq, temp=None):
    """Open-loop gain T(j 2 pi f) at the PFD, with the divider and sampling delays and the V-to-I pole."""
    icp, gain, delay, pole = _parts(params, ratio, band, vctrl, temp)
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    c, c1, r = params.c_vctrl, params.c1, params.r_filter
    impedance = 1 / (s * c + 1 / (r + 1 / (s * c1)))
    return icp / (2 * math.pi) * impedance * 2 * math.pi * gain / (s * ratio) / (1 + s / (2 * math.pi * pole)) * np.exp(-s * delay)


def phase_deg(params, ratio, band, vctrl, freq, temp=None):
    """Unwrapped phase of the open loop in degrees, from its factors."""
    _, _, delay, pole = _parts(params, ratio, band, vctrl, temp)
    w = 2 * math.pi * np.asarray(freq, dtype=float)
    c, c1, r = params.c_vctrl, params.c1, params.r_filter
    series = c * c1 / (c + c1)
    radians = -math.pi + np.arctan(w * r * c1) - np.arctan(w * r * series) - np.arctan(w / (2 * math.pi * pole)) - w * delay
    return np.degrees(radians)


def margin(params, ratio, band, vctrl, temp=None):
    """Unity-gain frequency in Hz and the phase margin there in degrees."""
    grid = np.logspace(3, 10, 1401)
    magnitude = np.abs(loop_gain(params, ratio, band, vctrl, grid, temp))
    below = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if below.size == 0:
        raise ValueError(f"the open loop never crosses unity between {grid[0]:g} and {grid[-1]:g} Hz")
    low, high = grid[below[0]], grid[below[0] + 1]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(loop_gain(params, ratio, band, vctrl, middle, temp)) >= 1:
            low = middle
        else:
            high = middle
    crossing = math.sqrt(low * high)
    return crossing, 180 + float(phase_deg(params, ratio, band, vctrl, crossing, temp))
