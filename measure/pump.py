"""Charge pump current match"""

import numpy as np

from .checks import number, same_length, vector


def mismatch_pct(vctrl, i_up, i_dn, low=0.45, high=0.75):
    """Worst |Iup - Idn| over their mean, in percent, for low <= Vctrl <= high.

    Currents are taken as magnitudes, so either sign convention works.
    """
    voltage = vector("vctrl", vctrl)
    up = np.abs(vector("i_up", i_up))
    down = np.abs(vector("i_dn", i_dn))
    same_length(vctrl=voltage, i_up=up, i_dn=down)
    low = number("low", low)
    high = number("high", high)
    if high < low:
        raise ValueError(f"window: high {high} V lies below low {low} V")

    # select the window
    # Widen it by 1 nV because sweep points can be written with rounding error.
    inside = (voltage >= low - 1e-9) & (voltage <= high + 1e-9)
    if not inside.any():
        raise ValueError(f"no Vctrl points in the window {low}..{high} V (sweep {voltage.min()}..{voltage.max()} V)")
    voltage, up, down = voltage[inside], up[inside], down[inside]

    # reject dead currents
    dead = (up == 0) | (down == 0)
    if dead.any():
        name = "i_up" if up[dead][0] == 0 else "i_dn"
        raise ValueError(f"{name}: zero current at Vctrl {voltage[dead][0]} V")

    # take the worst point
    mismatch = np.abs(up - down) / ((up + down) / 2) * 100
    return float(mismatch.max())
