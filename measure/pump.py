"""Charge pump current match"""

import numpy as np

from .checks import number, same_length, vector


def mismatch_pct(vctrl, i_up, i_dn, low=0.45, high=0.75, step=0.05):
    """Worst |Iup - Idn| over their mean, in percent, for low <= Vctrl <= high.

    Both currents must be positive as bench/pump.sp writes them: i_up is the
    current that the pump sources into vctrl, and i_dn the current that it
    sinks from vctrl. A zero or negative current (a dead or swapped pump)
    raises. The sweep must reach low and high, and no two neighbouring points
    from the last one at or below low to the first one at or above high may lie
    more than step volts apart.
    """
    voltage = vector("vctrl", vctrl)
    up = vector("i_up", i_up)
    down = vector("i_dn", i_dn)
    same_length(vctrl=voltage, i_up=up, i_dn=down)
    low = number("low", low)
    high = number("high", high)
    step = number("step", step)
    if high < low:
        raise ValueError(f"window: high {high} V lies below low {low} V")
    if step <= 0:
        raise ValueError(f"step: must be positive, got {step} V")

    # sort the sweep
    order = np.argsort(voltage, kind="stable")
    voltage, up, down = voltage[order], up[order], down[order]

    # check that the sweep covers the window
    # Allow 1 nV because sweep points can be written with rounding error.
    slack = 1e-9
    if voltage[0] > low + slack or voltage[-1] < high - slack:
        raise ValueError(f"sweep {voltage[0]}..{voltage[-1]} V does not cover the window {low}..{high} V")
    first = int(np.flatnonzero(voltage <= low + slack)[-1])
    last = int(np.flatnonzero(voltage >= high - slack)[0])
    gaps = np.diff(voltage[first:last + 1])
    if (gaps > step + slack).any():
        index = first + int(np.argmax(gaps > step + slack))
        raise ValueError(f"sweep gap from {voltage[index]} to {voltage[index + 1]} V is over the {step} V step")

    # select the window
    inside = (voltage >= low - slack) & (voltage <= high + slack)
    if not inside.any():
        raise ValueError(f"no Vctrl points in the window {low}..{high} V (sweep {voltage.min()}..{voltage.max()} V)")
    voltage, up, down = voltage[inside], up[inside], down[inside]

    # reject dead or reversed currents
    for name, current in (("i_up", up), ("i_dn", down)):
        zero = current == 0
        if zero.any():
            raise ValueError(f"{name}: zero current at Vctrl {voltage[zero][0]} V")
        backward = current < 0
        if backward.any():
            where = voltage[backward][0]
            raise ValueError(f"{name}: negative current {current[backward][0]} A at Vctrl {where} V, the pump runs backwards")

    # take the worst point
    mismatch = np.abs(up - down) / ((up + down) / 2) * 100
    return float(mismatch.max())
