"""Phase noise and jitter estimate"""

import math

import numpy as np


def _vector(name, values, least=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a numeric array") from None
    if array.ndim != 1 or array.size < least:
        raise ValueError(f"{name}: expected a 1-D array of at least {least} points, got shape {array.shape}")
    if not np.isfinite(array).all():
        raise ValueError(f"{name}: holds a value that is not finite")
    return array


def _array(name, values, shape):
    """Finite array of the given shape, where None in the shape matches any length."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a numeric array") from None
    if array.ndim != len(shape) or any(want is not None and have != want for have, want in zip(array.shape, shape)):
        raise ValueError(f"{name}: expected shape {tuple('any' if want is None else want for want in shape)}, got {array.shape}")
    if array.size == 0 or not np.isfinite(array).all():
        raise ValueError(f"{name}: empty or holds a value that is not finite")
    return array


def _positive(name, value):
    if isinstance(value, bool) or np.ndim(value) != 0:
        raise ValueError(f"{name}: expected a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name}: must be a positive number, got {value!r}")
    return value


def _grid(freq):
    frequency = _vector("freq", freq, 2)
    if (frequency <= 0).any() or (np.diff(frequency) <= 0).any():
        raise ValueError("freq: must be positive and rising")
    return frequency


# Impulse sensitivity from kicked edges
def kick_shifts(edges, kicks, settle=2, drift=2):
    """Lasting edge shift of each kick, in s, and the period.

    edges are the rising edge times of one waveform over the whole run, kicks
    the kick times. Edges within `settle` periods after a kick are left out.
    The settled edges are fitted as a polynomial of the edge count (order
    `drift`, for the slow settling of the bias) plus one step at each kick. A
    positive shift means the edges came later. Returns (shifts, period,
    residual rms).
    """
    times = _vector("edges", edges, 4)
    if (np.diff(times) <= 0).any():
        raise ValueError("edges: must rise")
    moments = _vector("kicks", kicks, 1)
    if (np.diff(moments) <= 0).any():
        raise ValueError("kicks: must rise")
    if moments[0] <= times[0] or moments[-1] >= times[-1]:
        raise ValueError("kicks: every kick must fall between the first and the last edge")
    period = float(np.median(np.diff(times)))

    # keep edges that are settled
    count = np.arange(times.size, dtype=float)
    keep = np.ones(times.size, dtype=bool)
    for moment in moments:
        keep &= ~((times > moment) & (times <= moment + settle * period))
    after = times[:, None] > moments[None, :]
    for index in range(moments.size):
        before_next = moments[index + 1] if index + 1 < moments.size else np.inf
        settled = keep & after[:, index] & (times < before_next)
        if not settled.any():
            raise ValueError(f"kicks: no settled edge follows kick {index} at {moments[index]:.4e} s")

    # fit the drift and the steps
    scaled = (count - count.mean()) / max(float(np.ptp(count)), 1.0)
    columns = [scaled ** power for power in range(drift + 1)] + [after[:, index].astype(float) for index in range(moments.size)]
    matrix = np.column_stack(columns)[keep]
    solution, *_ = np.linalg.lstsq(matrix, times[keep], rcond=None)
    residual = times[keep] - matrix @ solution
    slope = solution[1] / max(float(np.ptp(count)), 1.0) if drift >= 1 else period
    return solution[drift + 1:], float(slope), float(np.sqrt(np.mean(residual ** 2)))


def kick_phases(kicks, node_edges, period):
    """Phase of each kick as a fraction of the cycle after the node's last rising edge."""
    moments = _vector("kicks", kicks, 1)
    times = _vector("node_edges", node_edges, 2)
    period = _positive("period", period)
    index = np.searchsorted(times, moments) - 1
    if (index < 0).any():
        raise ValueError("kicks: a kick comes before the node's first edge")
    return ((moments - times[index]) / period) % 1.0


def isf(shifts, charge, period):
    """h in rad/C from edge shifts: positive when added charge advances the phase."""
    return -2 * math.pi * _vector("shifts", shifts) / (_positive("period", period) * _positive("charge", charge))


def periodic_interp(phases, values, at):
    """Linear interpolation on a cycle of phases in [0, 1)."""
    x = _vector("phases", phases, 2)
    y = _vector("values", values, 2)
    if x.size != y.size:
        raise ValueError(f"phases and values differ in length ({x.size} and {y.size})")
    if (x < 0).any() or (x >= 1).any():
        raise ValueError("phases: must lie in [0, 1)")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if (np.diff(x) <= 0).any():
        raise ValueError("phases: repeated phase")
    wrapped = np.concatenate([[x[-1] - 1], x, [x[0] + 1]])
    looped = np.concatenate([[y[-1]], y, [y[0]]])
    return np.interp(np.asarray(at, dtype=float) % 1.0, wrapped, looped)


# Free-running ring
def _ring_inputs(freq, h, flicker):
    frequency = _grid(freq)
    sensitivity = np.asarray(h, dtype=float)
    if sensitivity.ndim != 2:
        raise ValueError(f"h: expected [node][point], got shape {sensitivity.shape}")
    sensitivity = _array("h", sensitivity, sensitivity.shape)
    flicker = _array("flicker", flicker, (sensitivity.shape[0], None, sensitivity.shape[1], frequency.size))
    if (flicker < 0).any():
        raise ValueError("flicker densities cannot be negative")
    return frequency, sensitivity, flicker


def device_flicker(freq, h, flicker):
    """One-sided flicker S_phi(f) of the free-running ring in rad^2/Hz, one row for each device.

    h[node][point] is the impulse sensitivity (rad/C) at the bias points,
    which must be spread evenly over the cycle, and flicker[node][device][point][f]
    each device's flicker density (A^2/Hz) into the node at each offset frequency.
    """
    frequency, sensitivity, flicker = _ring_inputs(freq, h, flicker)

    # Upconvert each device's flicker through the ISF's mean on its own, then add in power.
    # A node's total density would let devices that conduct in opposite halves of the cycle cancel.
    upconverted = np.mean(sensitivity[:, None, :, None] * np.sqrt(flicker), axis=2) ** 2
    return upconverted.sum(axis=0) / (2 * math.pi * frequency) ** 2


def ring_phase_noise(freq, h, white, flicker):
    """One-sided S_phi(f) of the free-running ring in rad^2/Hz, as (white part, flicker part).

    h and flicker are as in device_flicker, and white[node][point] is the
    white current density (A^2/Hz) at the bias points.
    """
    frequency, sensitivity, _ = _ring_inputs(freq, h, flicker)
    white = _array("white", white, sensitivity.shape)
    if (white < 0).any():
        raise ValueError("white densities cannot be negative")

    # fold white noise through the whole ISF
    folded = np.sum(np.mean(sensitivity ** 2 * white, axis=1))
    return folded / (2 * math.pi * frequency) ** 2, device_flicker(frequency, sensitivity, flicker).sum(axis=0)


# Sources at the oscillator input and the pump
def input_phase_noise(freq, density, kvco):
    """Free-running S_phi(f) in rad^2/Hz from a voltage density (V^2/Hz) at the oscillator input."""
    frequency = _grid(freq)
    density = _array("density", density, (frequency.size,))
    if (density < 0).any():
        raise ValueError("density cannot be negative")
    return _positive("kvco", kvco) ** 2 * density / frequency ** 2


def pump_phase_noise(density, duty, icp):
    """S_phi at the phase detector in rad^2/Hz from the pump's noise while it is on."""
    density = np.asarray(density, dtype=float)
    density = _array("density", density, density.shape)
    if (density < 0).any():
        raise ValueError("density cannot be negative")
    if isinstance(duty, bool) or not 0 < float(duty) <= 1:
        raise ValueError(f"duty: must lie in (0, 1], got {duty!r}")
    return density * float(duty) * (2 * math.pi / _positive("icp", icp)) ** 2


# Loop shaping
def _loop(gain):
    try:
        array = np.asarray(gain, dtype=complex)
    except (TypeError, ValueError):
        raise ValueError("loop gain: not a numeric array") from None
    if array.ndim != 1 or array.size == 0 or not np.isfinite(array).all():
        raise ValueError("loop gain: expected a finite 1-D array")
    return array


def oscillator_shaping(gain):
    """|1/(1+T)|^2, for the ring and every source at the oscillator input."""
    loop = _loop(gain)
    return np.abs(1 / (1 + loop)) ** 2


def pump_shaping(gain, ratio):
    """|N T/(1+T)|^2, from phase at the detector to output phase."""
    loop = _loop(gain)
    return np.abs(_positive("ratio", ratio) * loop / (1 + loop)) ** 2


# Integration
def integrate(freq, density, low, high):
    """Integral of a density from low to high, exact for a power law between grid points."""
    frequency = _grid(freq)
    value = _array("density", density, (frequency.size,))
    if (value <= 0).any():
        raise ValueError("density: must be positive to integrate on a log grid")
    low, high = _positive("low", low), _positive("high", high)
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ValueError(f"limits {low:g}..{high:g} Hz must lie inside the grid {frequency[0]:g}..{frequency[-1]:g} Hz")

    # interpolate the limits in log-log
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[inside], [high]])
    levels = np.exp(np.interp(np.log(points), np.log(frequency), np.log(value)))

    # sum power-law segments
    total = 0.0
    for f1, f2, s1, s2 in zip(points[:-1], points[1:], levels[:-1], levels[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def jitter(freq, ssb, f_out, low=10e3, high=25e6):
    """Integrated jitter in s from a one-sided L(f) (1/Hz): sqrt(2 x integral of L) / (2 pi f_out)."""
    return math.sqrt(2 * integrate(freq, ssb, low, high)) / (2 * math.pi * _positive("f_out", f_out))


def dbc(ssb):
    """L(f) in dBc/Hz."""
    return 10 * np.log10(np.asarray(ssb, dtype=float))
