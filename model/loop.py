"""Sampled loop, one reference cycle a step"""

import math

import numpy as np

from . import filter as loopfilter
from . import oscillator
from .openloop import vtoi_pole

SUBSTEPS = 16


class Loop:
    """The loop from the PFD round to the divider, with the logic's pins as inputs.

    State: vctrl and vzero (C1's node) in volts, phase (fb edge minus ref
    edge in seconds, positive when fb is late) and ring (the V-to-I pole's
    output, the Vctrl that the ring's current follows). All three stay
    between ground and the supply. outside_cycles counts the cycles with
    the PFD enabled in which vctrl or ring left the span that both the
    tuning table and the pump table measure, and outside_range holds the
    lowest and highest of vctrl and ring in those cycles.
    """

    def __init__(self, params, ratio, band, temp=None):
        self.params = params
        self.ratio = ratio
        self.band = band
        self.temp = params.temp if temp is None else temp
        self.period = 1 / params.fref
        start = params.vmid if math.isfinite(params.vmid) else float(np.mean(params.vctrl_points))
        self.vctrl = start
        self.vzero = start
        self.ring = start
        self.phase = 0.0
        self.hi = 0
        self.lo = 0
        self.outside_cycles = 0
        self.outside_range = None

    @property
    def phase(self):
        return self._phase

    @phase.setter
    def phase(self, value):
        """Set the phase error and place the oscillator's phase to match it."""
        self._phase = value
        self._osc = self.frequency(self.ring) * (self.params.divider_delay - value)
        self._launched = None

    def frequency(self, volts):
        return oscillator.frequency(self.params, self.band, volts, self.temp)

    def _currents(self):
        """Up and down pump currents at the present Vctrl."""
        params = self.params
        return (float(np.interp(self.vctrl, params.pump_vctrl, params.i_up)),
                float(np.interp(self.vctrl, params.pump_vctrl, params.i_dn)))

    def _pulses(self):
        """Pump intervals of this cycle as (duration, current), from the phase error and the reset overlap."""
        up, down = self._currents()
        reset = self.params.reset_pulse
        if self.phase >= self.period:
            return [(self.period, up)]
        lead = min(abs(self.phase), self.period - reset)
        if self.phase >= 0:
            return [(lead, up), (reset, up - down)]
        return [(lead, -down), (reset, up - down)]

    def _advance(self, current, duration, pole):
        """Move vctrl, vzero and ring exactly over one interval; return the ring's mean over it."""
        a, b, e, tau = loopfilter.trajectory(self.params, self.vctrl, self.vzero, current)
        tp = 1 / (2 * math.pi * pole)
        # Ring follows a + b t + e exp(-t/tau) through one pole
        hold = e / (1 - tp / tau) if abs(tau - tp) > 1e-6 * tau else None
        start = a - b * tp + (hold if hold is not None else 0.0)
        rest = self.ring - start
        if hold is None:
            # Equal time constants: the exponential's response is e t / tp exp(-t/tp)
            ring_end = a + b * (duration - tp) + (rest + e * duration / tp) * math.exp(-duration / tp)
            area = a * duration + b * (duration ** 2 / 2 - tp * duration) + rest * tp * (1 - math.exp(-duration / tp)) \
                + e * (tp - (tp + duration) * math.exp(-duration / tp))
        else:
            ring_end = a + b * (duration - tp) + hold * math.exp(-duration / tau) + rest * math.exp(-duration / tp)
            area = a * duration + b * (duration ** 2 / 2 - tp * duration) + hold * tau * (1 - math.exp(-duration / tau)) \
                + rest * tp * (1 - math.exp(-duration / tp))
        # Hold every node between the rails, where the pump and the V-to-I run out of headroom
        vctrl, vzero = loopfilter.advance(self.params, self.vctrl, self.vzero, current, duration)
        self.vctrl, self.vzero, self.ring = (self._rail(value) for value in (vctrl, vzero, ring_end))
        return self._rail(area / duration if duration > 0 else ring_end)

    def _rail(self, volts):
        return min(max(volts, 0.0), self.params.vdd)

    def measured_span(self):
        """Lowest and highest Vctrl that both the tuning table and the pump table cover."""
        params = self.params
        return (max(params.vctrl_points[0], params.pump_vctrl[0]), min(params.vctrl_points[-1], params.pump_vctrl[-1]))

    def _window(self):
        """Window comparators with their hysteresis."""
        params = self.params
        release_hi = params.trip_hi_release if math.isfinite(params.trip_hi_release) else params.trip_hi
        release_lo = params.trip_lo_release if math.isfinite(params.trip_lo_release) else params.trip_lo
        if self.vctrl > params.trip_hi:
            self.hi = 1
        elif self.vctrl < release_hi:
            self.hi = 0
        if self.vctrl < params.trip_lo:
            self.lo = 1
        elif self.vctrl > release_lo:
            self.lo = 0

    def cycle(self, pd=0, settle=0, preset=0, enable=1, ratio=None, band=None):
        """Advance one reference cycle; return the fb count, late, early, hi and lo of that cycle."""
        params = self.params
        if ratio is not None:
            self.ratio = ratio
        # The ring ran on the old band until this ref edge, so the edges in flight keep its frequency
        running = self.frequency(self.ring)
        if band is not None:
            self.band = band
        if preset and not (math.isfinite(params.preset_r) and math.isfinite(params.vmid)):
            raise ValueError("the parameters hold no preset source, so the loop cannot be preset")
        pole = vtoi_pole(params, self.vctrl)
        threshold = params.late_threshold if math.isfinite(params.late_threshold) else 0.8e-9
        pumping = enable and not preset and not pd
        late = int(pumping and self.phase > threshold)
        early = int(pumping and -self.phase > threshold)

        # Oscillator phase, in osc cycles since the edge that launched the fb edge paired with this ref edge
        start_frequency = 0.0 if pd else running
        theta = self._osc

        # Pump pulses, then the rest of the cycle in equal sub-steps
        intervals = self._pulses() if pumping else []
        used = sum(duration for duration, _ in intervals)
        intervals += [((self.period - used) / SUBSTEPS, 0.0)] * SUBSTEPS
        times, phases = [0.0], [theta]
        low, high = self.measured_span()
        seen = [self.vctrl, self.ring]
        for duration, current in intervals:
            if duration <= 0:
                continue
            if preset and not pd:
                ring = self._preset_step(duration, pole)
            else:
                ring = self._advance(current, duration, pole)
            theta += 0.0 if pd else self.frequency(ring) * duration
            times.append(times[-1] + duration)
            phases.append(theta)
            seen += [self.vctrl, self.ring, ring]
        times, phases = np.array(times), np.array(phases)

        # Count the cycle when the PFD runs the loop on figures that no table measured
        if pumping and not low <= min(seen) <= max(seen) <= high:
            self.outside_cycles += 1
            low, high = self.outside_range or (min(seen), max(seen))
            self.outside_range = (min(low, *seen), max(high, *seen))

        # Count fb edges: the divider launches one at each multiple of the ratio, one divider delay early
        count = 0
        if not pd:
            delay = params.divider_delay
            earliest = phases[0] - start_frequency * delay
            latest = float(np.interp(self.period - delay, times, phases))

            # Start where the last cycle's count ended. Its end was read on the ring's path through the cycle and the
            # start above runs straight back at the start frequency, so an edge within a few fs of the ref edge
            # would otherwise be counted in both cycles or in neither.
            if self._launched is not None:
                earliest = self._launched
            count = math.ceil(latest / self.ratio) - math.ceil(earliest / self.ratio)
            self._pair(times, phases, start_frequency, self.frequency(self.ring))
            self._launched = latest - (phases[-1] - self._osc)
        else:
            self._launched = None
        self._window()
        return {"count": count, "late": late, "early": early, "hi": self.hi, "lo": self.lo}

    def _pair(self, times, phases, start_frequency, end_frequency):
        """Pick the fb edge that the tri-state PFD pairs with the next ref edge.

        The paired edge stays paired while it has not arrived by the next ref
        edge, which the PFD then ignores. Otherwise the next pair is the first
        later fb edge that comes after this cycle's reset, because extra fb
        edges while dn is on are ignored.
        """
        delay = self.params.divider_delay

        def arrival(multiple):
            return self._edge_time(times, phases, multiple * self.ratio, start_frequency, end_frequency) + delay

        paired = arrival(0)
        if paired > self.period:
            chosen = 0
        else:
            chosen = 1
            while arrival(chosen) <= max(paired, 0.0):
                chosen += 1
        self._phase = arrival(chosen) - self.period
        self._osc = phases[-1] - chosen * self.ratio

    def _edge_time(self, times, phases, target, start_frequency, end_frequency):
        """Time at which the oscillator phase reaches target cycles, straight inside each sub-step and outside the cycle."""
        if target <= phases[0]:
            return times[0] - (phases[0] - target) / start_frequency if start_frequency > 0 else -math.inf
        if target > phases[-1]:
            return times[-1] + (target - phases[-1]) / end_frequency if end_frequency > 0 else math.inf
        index = int(np.searchsorted(phases, target))
        share = (target - phases[index - 1]) / (phases[index] - phases[index - 1])
        return times[index - 1] + share * (times[index] - times[index - 1])

    def _preset_step(self, duration, pole):
        """vctrl driven from vmid through the preset's source; ring follows through its pole."""
        begin = self.vctrl
        self.vctrl, self.vzero = loopfilter.preset_advance(self.params, self.vctrl, self.vzero, duration)
        tp = 1 / (2 * math.pi * pole)
        mean_drive = (begin + self.vctrl) / 2
        previous = self.ring
        self.ring = mean_drive + (previous - mean_drive) * math.exp(-duration / tp)
        return (previous + self.ring) / 2


def static_phase(params, vctrl):
    """Phase error (fb minus ref, s) at which the pump's net charge is zero, from its mismatch at vctrl."""
    up = float(np.interp(vctrl, params.pump_vctrl, params.i_up))
    down = float(np.interp(vctrl, params.pump_vctrl, params.i_dn))
    # up (phase + reset) = down reset for a late fb; down (|phase| + reset) = up reset for an early one
    if down >= up:
        return params.reset_pulse * (down / up - 1)
    return -params.reset_pulse * (up / down - 1)


def pulse_dip(params, vctrl, lead):
    """Fall of vctrl from rest at vctrl to its lowest point over a down pulse of lead seconds and the reset overlap.

    A pulse this short reaches c_pulse, not c_vctrl, since part of the
    capacitance on vctrl sits behind resistors. By the time up joins dn, the
    switches' edges have drawn q_edge from vctrl, chiefly the charge of the
    pump's switched nodes as dn and then up cross over. The lowest point
    therefore comes when up turns on,

        dip = (Idn lead + q_edge) / c_pulse,

    or at the end of the overlap when Idn exceeds Iup, in each case less the
    charge that has left for C1 through R.
    """
    _pulse_figures(params, "c_pulse", "q_edge")
    up, down = _pump(params, vctrl)
    joined, zero = loopfilter.advance(params, vctrl, vctrl, -down, lead, params.c_pulse)
    joined -= params.q_edge / params.c_pulse
    ended, _ = loopfilter.advance(params, joined, zero, up - down, params.reset_pulse, params.c_pulse)
    return vctrl - min(joined, ended)


def pulse_step(params):
    """Rise of vctrl as the reset ends, when the switches' edges give q_return back onto c_pulse,

        step = q_return / c_pulse.

    q_return is less than q_edge. The rest of the edges' charge and the
    pump's own charge then spread over c_vctrl within about 0.4 ns.
    """
    _pulse_figures(params, "c_pulse", "q_return")
    return params.q_return / params.c_pulse


def pulse_level(params, vctrl, lead, after):
    """Fall of vctrl from rest at vctrl to its level `after` seconds past the fb edge of a down pulse of lead seconds.

    Once the charge has spread, only the pump's own charge is left, and it
    sits on c_vctrl,

        level = (Idn lead + (Idn - Iup) reset) / c_vctrl,

    less the charge that has left for C1 through R by then.
    """
    rest = after - lead - params.reset_pulse
    if rest < 0:
        raise ValueError(f"the level is read {after * 1e9:g} ns after the fb edge, before the reset ends")
    up, down = _pump(params, vctrl)
    joined, zero = loopfilter.advance(params, vctrl, vctrl, -down, lead)
    ended, zero = loopfilter.advance(params, joined, zero, up - down, params.reset_pulse)
    settled, _ = loopfilter.advance(params, ended, zero, 0.0, rest)
    return vctrl - settled


def _pump(params, vctrl):
    """Up and down currents at vctrl."""
    return (float(np.interp(vctrl, params.pump_vctrl, params.i_up)),
            float(np.interp(vctrl, params.pump_vctrl, params.i_dn)))


def _pulse_figures(params, *names):
    """Fail by name when a pulse figure was left unmeasured."""
    missing = [name for name in names if not math.isfinite(getattr(params, name))]
    if missing:
        raise ValueError(f"the parameters hold no {' or '.join(missing)}, so the pulse cannot be modelled")


def step_response(params, ratio, band, vctrl, vzero, phase, step, cycles, temp=None):
    """Phase error (fb minus ref, s) at each reference edge after the reference is delayed by step at time 0.

    The loop starts in lock at the model's own Vctrl for the rate, because
    f(V) bows off any interpolation by 0.1 to 0.4 %, which would otherwise
    start the model off frequency. The given vctrl - vzero is kept.
    """
    loop = Loop(params, ratio, band, temp)
    target = ratio * params.fref
    locked = oscillator.lock_vctrl(params, band, target, loop.temp, near=vzero)
    if locked is None:
        raise ValueError(f"band {band} does not reach {target / 1e6:.1f} MHz inside the Vctrl sweep")
    loop.vzero = locked
    loop.vctrl = locked + (vctrl - vzero)
    loop.ring = locked
    loop.phase = phase - step
    times, errors = [], []
    for index in range(cycles):
        times.append(index * loop.period + step)
        errors.append(loop.phase)
        loop.cycle()
    return np.array(times), np.array(errors)
