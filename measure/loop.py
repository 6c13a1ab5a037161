"""Loop lock, spur and phase figures"""

import numpy as np

from .checks import ascending, edges, number, same_length, vector, whole
from .edges import crossings


def _output_grid(ref_edges, out_edges, n, cycles):
    """Output edges of the last reference periods placed on the ideal n x f_ref grid.

    Returns the reference window, each kept edge's grid index (0 at the
    window start) and its deviation from that grid point in seconds.
    """
    n = whole("n", n, 1)
    cycles = whole("cycles", cycles, 1)
    reference = edges("ref_edges", ref_edges)
    output = edges("out_edges", out_edges)
    if reference.size < cycles + 1:
        raise ValueError(f"ref_edges: {cycles} cycles need {cycles + 1} edges, got {reference.size}")
    window = reference[-cycles - 1:]
    inside = (output >= window[0]) & (output < window[-1])
    if not inside.any():
        raise ValueError(f"out_edges: no edges between {window[0]} and {window[-1]} s")

    # place each edge in its reference period
    steps = np.diff(window) / n
    period = np.clip(np.searchsorted(window, output, side="right") - 1, 0, cycles - 1)
    phase = (output - window[period]) / steps[period]

    # Centre the grid on a common offset found on the circle, because with an
    # offset near half an output period the nearest grid point flips with jitter.
    centre = _circular_centre(phase[inside] - np.round(phase[inside]))
    index = np.round(phase - centre).astype(int) + period * n
    deviation = (phase - (index - period * n)) * steps[period]

    # keep the grid points of the window
    kept = (index >= 0) & (index < n * cycles)
    return window, index[kept], deviation[kept]


def _circular_centre(fraction):
    """Centre of the shortest arc holding every fraction of a cycle."""
    ordered = np.sort(fraction)
    gaps = np.append(np.diff(ordered), ordered[0] + 1 - ordered[-1])
    widest = int(np.argmax(gaps))
    if widest == ordered.size - 1:
        return (ordered[0] + ordered[-1]) / 2
    centre = (ordered[widest + 1] + ordered[widest] + 1) / 2
    return centre - np.round(centre)


def lock_error(ref_edges, out_edges, n, cycles=10):
    """Largest deviation in seconds of the output edges from the n x f_ref grid.

    Works over the last `cycles` reference periods, after removing the one
    offset common to every edge. Returns inf when the output does not put
    exactly one edge on each grid point (wrong ratio, missing or extra edges).
    """
    _, index, deviation = _output_grid(ref_edges, out_edges, n, cycles)
    if not np.array_equal(index, np.arange(int(n) * int(cycles))):
        return float("inf")
    return float((deviation.max() - deviation.min()) / 2)


# Degree of the polynomial that takes the window's slow phase out
# A quartic leaves under 1 dB of a 2 ps wander at 2 MHz, the loop's bandwidth, in a -80 dBc spur over ten cycles.
DRIFT_DEGREE = 4


def _ripple(index, deviation, n):
    """f_ref amplitude of the pattern that repeats every n edges, fitted beside a slow drift, and the fit's residuals.

    The least-squares fit holds one value for each of the n edges of a reference period and a polynomial in time of
    degree DRIFT_DEGREE without its constant, so the loop's wander over the window does not leak into the f_ref bin.
    """
    span = max(index.max() - index.min(), 1)
    time = (index - index.mean()) / span
    columns = [(index % n == k).astype(float) for k in range(n)]
    columns += [time ** power for power in range(1, DRIFT_DEGREE + 1)]
    basis = np.array(columns).T
    coefficients, *_ = np.linalg.lstsq(basis, deviation, rcond=None)
    pattern = coefficients[:n]
    amplitude = abs(2 / n * np.sum(pattern * np.exp(-2j * np.pi * np.arange(n) / n)))
    return float(amplitude), deviation - basis @ coefficients


def _sideband(amplitude, n, reference):
    """dBc of a phase modulation of the n x reference output by an edge-time amplitude, floored at -200 dBc."""
    beta = 2 * np.pi * n * reference * amplitude
    if not beta > 0:
        return -200.0
    return float(max(20 * np.log10(beta / 2), -200.0))


def _locked_grid(ref_edges, out_edges, n, cycles):
    """The window, grid indices and deviations of _output_grid(), failing unless every grid point holds one edge."""
    window, index, deviation = _output_grid(ref_edges, out_edges, n, cycles)
    if not np.array_equal(index, np.arange(n * int(cycles))):
        raise ValueError(f"out_edges: {index.size} edges on {n * int(cycles)} grid points, the output is not locked at n x f_ref")
    return window, index, deviation


def spur_dbc(ref_edges, out_edges, n, cycles=10):
    """Reference spur in dBc at the output from edge times, floored at -200 dBc.

    Takes the f_ref Fourier component of the edge deviations over the last
    `cycles` reference periods, with the window's slow drift fitted out, as a
    phase modulation of index beta and returns 20 log10(beta/2).
    """
    return _window_spur(ref_edges, out_edges, n, cycles)[0]


def _window_spur(ref_edges, out_edges, n, cycles):
    """spur_dbc() and the edge deviations that its fit leaves."""
    n = whole("n", n, 1)
    if n < 3:
        raise ValueError(f"n: {n} output edges a period cannot resolve the f_ref component, needs n >= 3")
    window, index, deviation = _locked_grid(ref_edges, out_edges, n, cycles)
    amplitude, residual = _ripple(index, deviation, n)
    return _sideband(amplitude, n, (window.size - 1) / (window[-1] - window[0])), residual


def spur_windows(ref_edges, out_edges, n, first, last, cycles=10):
    """Spur in dBc of every window of `cycles` reference periods that starts at or after ref edge `first` and ends at
    or before ref edge `last`, sliding by one period, and the rms of the edge deviations that the fits leave.
    """
    reference = edges("ref_edges", ref_edges, least=2)
    output = edges("out_edges", out_edges)
    first, last, cycles = whole("first", first, 0), whole("last", last, 0), whole("cycles", cycles, 1)
    if last >= reference.size or last - first < cycles:
        raise ValueError(f"ref edges {first} to {last} of {reference.size} hold no window of {cycles} cycles")
    spurs, residuals = [], []
    for end in range(first + cycles, last + 1):
        spur, residual = _window_spur(reference[:end + 1], output, n, cycles)
        spurs.append(spur)
        residuals.append(residual)
    return np.array(spurs), float(np.sqrt(np.mean(np.concatenate(residuals) ** 2)))


def spur_floor(ref_edges, n, first, last, noise, cycles=10, seed=1):
    """Worst spur in dBc that spur_windows() reads from edges with no spur and white edge noise of rms `noise`.

    The edges sit on the n x f_ref grid of the given reference edges, so the windows are those of the run.
    """
    reference = edges("ref_edges", ref_edges, least=2)
    noise = number("noise", noise)
    if noise < 0:
        raise ValueError(f"noise: must not be negative, got {noise}")
    n = whole("n", n, 1)
    steps = np.diff(reference) / n
    grid = (reference[:-1, None] + steps[:, None] * (np.arange(n) + 0.5)).ravel()
    synthetic = grid + np.random.default_rng(seed).normal(0.0, noise, grid.size)
    spurs, _ = spur_windows(reference, synthetic, n, first, last, cycles)
    return float(spurs.max())


def ripple_windows(t, values, ref_edges, first, last, cycles=10, points=64):
    """f_ref amplitude of a node's voltage over the same windows as spur_windows(), drift fitted out as there.

    The node is read at `points` instants a reference period, placed on each period's own edges.
    """
    time = ascending("t", t)
    level = vector("values", values)
    same_length(t=time, values=level)
    reference = edges("ref_edges", ref_edges, least=2)
    first, last, cycles = whole("first", first, 0), whole("last", last, 0), whole("cycles", cycles, 1)
    points = whole("points", points, 3)
    if last >= reference.size or last - first < cycles:
        raise ValueError(f"ref edges {first} to {last} of {reference.size} hold no window of {cycles} cycles")
    if reference[first] < time[0] or reference[last] > time[-1]:
        raise ValueError(f"t: the wave from {time[0]} to {time[-1]} s does not cover ref edges {first} to {last}")

    # read the node on each period's grid
    steps = np.diff(reference[first:last + 1]) / points
    instants = (reference[first:last, None] + steps[:, None] * np.arange(points)).ravel()
    samples = np.interp(instants, time, level)

    # fit each window
    amplitudes = []
    for start in range(last - first - cycles + 1):
        index = np.arange(start * points, (start + cycles) * points)
        amplitudes.append(_ripple(index, samples[index], points)[0])
    return np.array(amplitudes)


def _pairs(fixed, moving, period):
    """Nearest moving edge for each fixed edge, within the moving edges' reach.

    Fixed edges more than half a period outside the moving edges are dropped,
    because at the ends of a run their nearest partner belongs to another cycle.
    """
    reach = (fixed >= moving[0] - period / 2) & (fixed <= moving[-1] + period / 2)
    fixed = fixed[reach]
    after = np.clip(np.searchsorted(moving, fixed), 1, moving.size - 1)
    before = after - 1
    nearest = np.where(np.abs(moving[after] - fixed) < np.abs(moving[before] - fixed), after, before)
    return fixed, moving[nearest]


def static_phase(ref_edges, fb_edges, cycles=10):
    """Mean of fb edge minus nearest ref edge in seconds over the last `cycles`, positive when fb is late."""
    cycles = whole("cycles", cycles, 1)
    reference = edges("ref_edges", ref_edges, least=2)
    feedback = edges("fb_edges", fb_edges)

    # pair each fb edge with its ref edge
    feedback, reference = _pairs(feedback, reference, np.median(np.diff(reference)))
    if feedback.size < cycles:
        raise ValueError(f"fb_edges: {cycles} cycles need {cycles} fb edges beside ref edges, got {feedback.size}")
    return float(np.mean(feedback[-cycles:] - reference[-cycles:]))


def phase_error_series(ref_edges, fb_edges):
    """Times of the ref edges and fb minus ref at each, positive when fb is late.

    Each ref edge is paired with its nearest fb edge. Ref edges more than half
    a period outside the fb edges are left out.
    """
    reference = edges("ref_edges", ref_edges, least=2)
    feedback = edges("fb_edges", fb_edges, least=2)
    reference, feedback = _pairs(reference, feedback, np.median(np.diff(reference)))
    if reference.size == 0:
        raise ValueError("no ref edges lie beside the fb edges")
    return reference, feedback - reference


def settling(t, err, tolerance, start):
    """Peak |err| after start and the time after start from which |err| stays below tolerance.

    The time is counted from start, interpolated where |err| last falls
    through the tolerance, and None when the data ends outside it.
    """
    time = ascending("t", t)
    error = np.abs(vector("err", err))
    same_length(t=time, err=error)
    tolerance = number("tolerance", tolerance)
    start = number("start", start)
    if tolerance <= 0:
        raise ValueError(f"tolerance: must be positive, got {tolerance}")

    # keep the samples from start on
    after = time >= start
    if not after.any():
        raise ValueError(f"start: {start} s lies after the data, which ends at {time[-1]} s")
    time, error = time[after], error[after]
    peak = float(error.max())

    # find the last excursion
    outside = np.flatnonzero(error >= tolerance)
    if outside.size == 0:
        return peak, 0.0
    last = int(outside[-1])
    if last == error.size - 1:
        return peak, None
    fraction = (error[last] - tolerance) / (error[last] - error[last + 1])
    return peak, float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def count_faults(counts, fb_per_reference, ratio, cycles=10):
    """Faults in the feedback count of a short transistor run, an empty list when it is right.

    counts holds the osc edges in each feedback period, and fb_per_reference
    the fb edges within half a period of each reference edge.
    """
    ratio = whole("ratio", ratio, 1)
    cycles = whole("cycles", cycles, 1)
    periods = [whole(f"counts[{index}]", count, 0) for index, count in enumerate(vector("counts", counts, least=0))]
    edges_seen = [whole(f"fb_per_reference[{index}]", count, 0)
                  for index, count in enumerate(vector("fb_per_reference", fb_per_reference, least=0))]

    # check every feedback period and every reference cycle
    faults = []
    if len(periods) < cycles:
        faults.append(f"{len(periods)} feedback periods, {cycles} needed")
    wrong = sorted({count for count in periods if count != ratio})
    if wrong:
        faults.append(f"feedback periods of {wrong} osc edges, {ratio} expected")
    if len(edges_seen) < cycles:
        faults.append(f"{len(edges_seen)} reference cycles, {cycles} needed")
    missed = [index for index, count in enumerate(edges_seen) if count != 1]
    if missed:
        faults.append(f"reference cycles {missed} hold {[edges_seen[index] for index in missed]} fb edges, 1 expected")
    return faults


def correction_faults(late_step, early_step):
    """Faults in the sign of the loop's correction, an empty list when it is right.

    late_step and early_step are the changes of the integrating capacitor's
    voltage with the reference late (fb leads, so it must fall) and early
    (it must rise).
    """
    late_step = number("late_step", late_step)
    early_step = number("early_step", early_step)
    faults = []
    if not late_step < 0:
        faults.append(f"C1 moved {late_step * 1e3:+.3f} mV with the reference late, so it must fall")
    if not early_step > 0:
        faults.append(f"C1 moved {early_step * 1e3:+.3f} mV with the reference early, so it must rise")
    return faults


def overshoot(err):
    """Largest excursion of err past zero, against the sign of its first sample.

    After a phase step the error starts at the step and decays through zero,
    so the peak of the opposite sign is the loop's overshoot. Returns 0 when
    err never crosses zero.
    """
    error = vector("err", err, least=2)
    if error[0] == 0:
        raise ValueError("err: the first sample is zero, so the step has no sign")

    # look past the first zero crossing
    beyond = -np.sign(error[0]) * error
    crossed = np.flatnonzero(beyond > 0)
    if crossed.size == 0:
        return 0.0
    return float(beyond[crossed[0]:].max())


def rest_point(samples, tolerance, span=10):
    """Index of the first sample at rest, or None when the data never comes to rest.

    samples holds one reading a reference cycle. Sample r is at rest when the
    `span` cycles before it and the `span` cycles after it each move less than
    tolerance, so a turning point of a slow swing, flat for one span only, is
    not taken for rest.
    """
    values = vector("samples", samples, least=1)
    span = whole("span", span, 1)
    tolerance = number("tolerance", tolerance)
    if tolerance <= 0:
        raise ValueError(f"tolerance: must be positive, got {tolerance}")

    # test each span before and after
    for index in range(span, values.size - span):
        before = abs(values[index] - values[index - span])
        after = abs(values[index + span] - values[index])
        if before < tolerance and after < tolerance:
            return index
    return None


def relaxation_fit(t, samples, tau):
    """End value, distance from it at the last sample and rms misfit of samples to end + a exp(-t/tau).

    A least-squares fit with the time constant given, so a swing that is
    not a single relaxation shows as a large misfit.
    """
    time = ascending("t", t, least=3)
    values = vector("samples", samples, least=3)
    same_length(t=time, samples=values)
    tau = number("tau", tau)
    if tau <= 0:
        raise ValueError(f"tau: must be positive, got {tau}")

    # solve for the end value and the amplitude at the last sample
    decay = np.exp(-(time - time[-1]) / tau)
    basis = np.column_stack([np.ones_like(decay), decay])
    (end, distance), *_ = np.linalg.lstsq(basis, values, rcond=None)
    misfit = float(np.sqrt(np.mean((basis @ np.array([end, distance]) - values) ** 2)))
    return float(end), float(distance), misfit


def launching_edges(fb_edges, path):
    """Time of the edge that launched each fb edge, traced back along the divider path.

    path lists, from fb back to the oscillator, the crossing times of each
    node in the direction that carries the fb edge. Each step takes the last
    crossing of the next node before the present one. Tracing through the
    latches' clocks ties each fb edge to its own osc edge, whatever the total
    delay, because a latch's node moves only in the clock phase that opened it.
    """
    times = edges("fb_edges", fb_edges)
    for index, node in enumerate(path):
        crossings = edges(f"path[{index}]", node, least=0)
        before = np.searchsorted(crossings, times, side="left") - 1
        missing = times[before < 0]
        if missing.size:
            raise ValueError(f"path[{index}]: no crossing before the edge at {missing[0]} s")
        times = crossings[before]
    return times


# One down pulse on vctrl: where its start, lowest point, step back and level are read
PULSE_START = 1e-9
PULSE_WINDOW = 2e-9
STEP_BEFORE = 20e-12
STEP_AFTER = 150e-12
LEVEL_AFTER = 0.5e-9


def pulse_readings(t, vctrl, up, dn, fb_edge, ref_edge, half):
    """Start, dip, step back and level of vctrl over one down pulse, fb leading the reference.

    The start is vctrl 1 ns before the fb edge and the dip its fall to the
    lowest point up to 2 ns after the reference edge. The reset ends where
    the later of up and dn falls after the reference edge, and the step back
    is vctrl's rise from 20 ps before that to 150 ps after it. The level is
    vctrl's fall from the start to 0.5 ns after the reset's end, once the
    step back and the charge sharing after it are over, and level_at is that
    time from the fb edge.
    """
    time = ascending("t", t, least=3)
    waves = {"vctrl": vector("vctrl", vctrl, least=3), "up": vector("up", up, least=3), "dn": vector("dn", dn, least=3)}
    same_length(t=time, **waves)
    fb_edge, ref_edge, half = number("fb_edge", fb_edge), number("ref_edge", ref_edge), number("half", half)
    if not 0 < ref_edge - fb_edge < PULSE_WINDOW:
        raise ValueError(f"fb_edge: must lead ref_edge by under {PULSE_WINDOW * 1e9:g} ns, "
                         f"got {(ref_edge - fb_edge) * 1e9:.3f} ns")

    # Find the pulse's lowest point and the reset's end
    inside = (time >= fb_edge) & (time <= ref_edge + PULSE_WINDOW)
    if not inside.any():
        raise ValueError("t: no time point lies inside the pulse")
    falls = [crossings(time, waves[name], half, edge="fall") for name in ("up", "dn")]
    falls = [found[found > ref_edge] for found in falls]
    if not all(found.size for found in falls):
        raise ValueError("up, dn: no fall of both after the reference edge, so the reset never ends")
    end = max(float(found[0]) for found in falls)
    if time[-1] < end + LEVEL_AFTER or time[0] > fb_edge - PULSE_START:
        raise ValueError("t: does not span the pulse from its start to its level")

    # Read the four figures
    wave = waves["vctrl"]
    start = float(np.interp(fb_edge - PULSE_START, time, wave))
    step = float(np.interp(end + STEP_AFTER, time, wave) - np.interp(end - STEP_BEFORE, time, wave))
    level = start - float(np.interp(end + LEVEL_AFTER, time, wave))
    return {"start": start, "dip": start - float(wave[inside].min()), "step": step, "level": level, "end": end,
            "level_at": end + LEVEL_AFTER - fb_edge}


def cycle_charges(zero, vctrl, c1, c_vctrl):
    """Net charge into the filter between successive readings of C1's node and vctrl, read at the same instants.

    The charge is C1 times the step of its node plus the capacitance on vctrl times the step of vctrl. A pulse's
    charge lands on vctrl and reaches C1 through R over tens of nanoseconds, so C1's step alone counts part of one
    cycle's charge in the next.
    """
    level = vector("zero", zero, least=2)
    control = vector("vctrl", vctrl, least=2)
    same_length(zero=level, vctrl=control)
    c1, c_vctrl = number("c1", c1), number("c_vctrl", c_vctrl)
    if not c1 > 0:
        raise ValueError(f"c1: must be positive, got {c1}")
    if c_vctrl < 0:
        raise ValueError(f"c_vctrl: must not be negative, got {c_vctrl}")
    return c1 * np.diff(level) + c_vctrl * np.diff(control)


def zero_charge_phase(late_phases, late_charges, early_phases, early_charges):
    """Phase at which the pump's net charge a cycle is zero, and the charge a second of phase there.

    Each side holds the measured phase (fb edge minus ref edge) and the net charge of its cycles, the reference late
    on one side and early on the other. The phase is interpolated on the straight line through the two sides' means,
    which must lie on either side of zero charge.
    """
    sides = {}
    for side, phases, charges in (("late", late_phases, late_charges), ("early", early_phases, early_charges)):
        phase = vector(f"{side}_phases", phases)
        charge = vector(f"{side}_charges", charges)
        same_length(**{f"{side}_phases": phase, f"{side}_charges": charge})
        sides[side] = (float(np.mean(phase)), float(np.mean(charge)))
    (late_phase, late_charge), (early_phase, early_charge) = sides["late"], sides["early"]

    # Interpolate only between the two sides
    if not late_phase < early_phase:
        raise ValueError(f"phases: fb must come later with the reference early, got {late_phase:.4g} s late and "
                         f"{early_phase:.4g} s early")
    if not late_charge < 0 < early_charge:
        raise ValueError(f"charges: must be negative with the reference late and positive early, got {late_charge:.4g} "
                         f"and {early_charge:.4g} C a cycle")
    gain = (early_charge - late_charge) / (early_phase - late_phase)
    return late_phase - late_charge / gain, float(gain)


def drift_corrected_phase(phase, charge, cycles, current):
    """Phase at zero net charge from the mean phase over `cycles` in which the pump put `charge` into the filter.

    A net charge Q over n cycles is Q / n a cycle, which a pump of current Icp delivers Q / (n Icp) from its
    zero-charge phase, fb late for positive charge.
    """
    phase, charge, current = number("phase", phase), number("charge", charge), number("current", current)
    cycles = whole("cycles", cycles, 1)
    if not current > 0:
        raise ValueError(f"current: must be positive, got {current}")
    return phase - charge / (cycles * current)


# Shares of a cycle's charge still on vctrl at the next reading that spill_fit() tries
SPILLS = np.arange(0.0, 0.9 + 1e-9, 0.005)


def spill_fit(phases, steps):
    """Zero-charge phase, step a second of phase and spill from C1's steps alone over cycles that start from rest.

    A pulse's charge lands on vctrl and reaches C1 through R, so a share r of it is still on vctrl at the next reading
    and reaches C1 as r, r^2 and so on in the later cycles. C1's step in cycle k is then s_k = r s_(k-1) + (1 - r) q_k.
    For each r of SPILLS the charges q_k are recovered from the steps and fitted by a straight line in the cycle's phase,
    and the r of least misfit is taken. Fails when that r is the largest tried or the line does not rise.
    """
    phase = vector("phases", phases, least=3)
    step = vector("steps", steps, least=3)
    same_length(phases=phase, steps=step)
    if np.ptp(phase) == 0:
        raise ValueError("phases: all equal, so no line can be fitted")
    basis = np.column_stack([np.ones_like(phase), phase])

    # Fit the line at every spill
    fits = []
    for spill in SPILLS:
        charge = (step - spill * np.concatenate([[0.0], step[:-1]])) / (1 - spill)
        coefficients, *_ = np.linalg.lstsq(basis, charge, rcond=None)
        fits.append((float(np.sum((basis @ coefficients - charge) ** 2)), spill, *coefficients))
    _, spill, offset, gain = min(fits)
    if spill == SPILLS[-1]:
        raise ValueError(f"steps: the least misfit lies at the largest spill tried, {spill:.3f}")
    if not gain > 0:
        raise ValueError(f"steps: the charge does not rise with the phase, {gain:.4g} a second")
    return float(-offset / gain), float(gain), float(spill)
