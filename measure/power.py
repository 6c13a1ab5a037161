"""Supply power"""

import numpy as np

from .checks import ascending, number, same_length, vector, window


def average_power(t, i, vdd, start, stop):
    """Time average in watts of vdd*|i| over [start, stop], by trapezoids.

    vdd is a scalar or a waveform on the same time points as i.
    """
    time = ascending("t", t, least=2)
    current = vector("i", i, least=2)
    same_length(t=time, i=current)
    if np.ndim(vdd) == 0:
        supply = number("vdd", vdd)
    else:
        supply = vector("vdd", vdd)
        same_length(t=time, vdd=supply)
    start, stop = window(start, stop, time)

    # cut the window at its ends
    power = supply * np.abs(current)
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]))

    # integrate and average
    energy = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)
    return float(energy / (stop - start))
