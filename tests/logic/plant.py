"""Loop model as the logic's plant"""

import bisect
import math
import sys
from pathlib import Path

import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import model  # noqa: E402
from model import loop as loopmodel  # noqa: E402

PERIOD_PS = 20000
EDGES = 8
UNKNOWN_KEPT = 100
CTRL, STATUS, BAND = 0x0, 0x4, 0x8
MODES = {"normal": 0, "hold": 1, "track": 2, "power_down": 3}


def divide_ratio(code):
    """Divide ratio N of a rate code (0..3 for 600..900 MHz)."""
    return 12 + 2 * code


def ctrl_word(mode="normal", rate=3, start=1, output=1):
    return MODES[mode] | rate << 2 | start << 4 | output << 5


class ModelLoop(loopmodel.Loop):
    """model.loop.Loop with its tuning splines fitted once.

    The spline through the table is linear in the data, so blending the
    fitted coefficients between table temperatures gives the model's own
    curve without a fit in every sub-step.
    """

    def __init__(self, params, ratio, band, temp=None):
        points = np.asarray(params.vctrl_points, dtype=float)
        table = np.asarray(params.freq, dtype=float)
        self._points = [float(point) for point in points]
        self._table_temps = [float(value) for value in params.temps]
        self._fits = [{code: model.oscillator.spline(points, table[row, index]) for index, code in enumerate(params.codes)}
                      for row in range(table.shape[0])]
        self._curve_key = None
        self.extremes = None
        super().__init__(params, ratio, band, temp)

    def _curve(self):
        key = (self.band, self.temp)
        if key != self._curve_key:
            if self.band not in self._fits[0]:
                raise ValueError(f"band {self.band} is outside the table")
            temps = self._table_temps
            if len(temps) == 1:
                fit = self._fits[0][self.band]
            elif self.temp in temps:
                fit = self._fits[temps.index(self.temp)][self.band]
            else:
                if not temps[0] <= self.temp <= temps[-1]:
                    raise ValueError(f"temperature {self.temp} C lies outside the table's {temps[0]}..{temps[-1]} C")
                upper = min(max(int(np.searchsorted(temps, self.temp)), 1), len(temps) - 1)
                share = (self.temp - temps[upper - 1]) / (temps[upper] - temps[upper - 1])
                fit = (1 - share) * self._fits[upper - 1][self.band] + share * self._fits[upper][self.band]
            if not np.isfinite(fit).all():
                raise ValueError(f"band {self.band} was not measured at every temperature that {self.temp:g} C lies between")
            self._curve_key = key
            self._pieces = [[float(value) for value in row] for row in fit]
        return self._pieces

    def _advance(self, current, duration, pole):
        ring = super()._advance(current, duration, pole)
        if self.extremes is not None:
            low, high = self.extremes
            self.extremes = (min(low, self.vctrl), max(high, self.vctrl))
        return ring

    def frequency(self, volts):
        pieces = self._curve()
        points = self._points
        inside = min(max(volts, points[0]), points[-1])
        interval = min(bisect.bisect_right(points, inside) - 1, len(pieces) - 1)
        offset = inside - points[interval]
        a, b, c, d = pieces[interval]
        return max(a + offset * (b + offset * (c + offset * d)), 0.0)


def edge_times(count, phase_before, phase_after, period=PERIOD_PS):
    """fb edge times in ps after the ref edge for one cycle.

    A lone edge sits at the phase of its ref edge, after this one or
    before the next, and two edges sit at both phases when both fall in
    the cycle. Other edges are spread evenly, because the model's pairing
    holds no meaning when fb runs far off the rate.
    """
    after_this = 0 <= phase_before < period
    before_next = -period < phase_after <= 0
    if count <= 0:
        return []
    if count == 1:
        if after_this:
            time = phase_before
        elif before_next:
            time = period + phase_after
        else:
            time = period / 2
        return [min(max(int(round(time)), 0), period - 1)]
    if count == 2 and after_this and before_next and phase_before < period + phase_after:
        return [int(round(phase_before)), min(int(round(period + phase_after)), period - 1)]
    return [int(round((index + 0.5) * period / count)) for index in range(count)]


class Plant:
    """Runs one model cycle at every ref rise with the logic's pins as they stand and drives fb and the flags.

    The pins are read before the edge's own updates land, so a pin
    registered on the rising edge reaches the model one cycle late. The
    logic releases preset on a rising edge and raises enable on the falling
    edge after it, so the cycle in which preset falls runs under preset
    with nothing pumping, and vctrl rests at vmid through it. The cycle in
    which enable is first read high starts with the PFD's first
    comparison, timed from enable's rise (release).
    """

    def __init__(self, dut, params, temp=None, band=16, ratio_code=3):
        self.dut = dut
        self.params = params
        self.loop = ModelLoop(params, divide_ratio(ratio_code), band, temp)
        self.pins = {name: getattr(dut, name) for name in
                     ("pd", "settle", "preset", "enable", "ratio", "band", "clock_good", "gate_enable", "core_rst_n")}
        self.ramp = None
        self.cycles = 0
        self.slips = 0
        self.counting = False
        self.paired = None
        self.watchers = []
        self.last = None
        self.task = None
        self.edge_tasks = []
        self.force = {}
        self.hold_phase = None
        self.unknown = []
        self.unknown_count = 0
        self.driven = {}
        self.enabled = 0
        self.enable_rise = None
        self.preset_fall = None
        self.release_phase = None
        self.releases = []

    def discharge(self):
        """Start the filter and the ring's input at 0 V."""
        self.loop.vctrl = self.loop.vzero = self.loop.ring = 0.0
        self.loop.phase = 0.0

    def place_phase(self, result, held):
        """Hold fb at hold_phase from the next ref edge on, as a loop in balance at that offset.

        A static offset lasts only while some leak or mismatch cancels the
        pump's charge, so the filter and the ring go back to their state at
        the start of the cycle and the frequency stays where it was. The
        edge paired with the next ref edge moves with the phase, so the
        cycle gains it when the phase turns early and loses it when it
        turns late, and every fb edge is still driven exactly once.
        """
        loop = self.loop
        natural = loop.phase
        loop.vctrl, loop.vzero, loop.ring = held
        loop.phase = self.hold_phase
        result["count"] = max(result["count"] + int(self.hold_phase < 0) - int(natural < 0), 0)

    def read(self, name):
        """A logic output as an integer, or None when it is X or Z.

        Each X or Z read is kept in unknown, so that the check after it
        fails and names the pin.
        """
        handle = self.pins[name] if name in self.pins else getattr(self.dut, name)
        value = handle.value
        if value.is_resolvable:
            return int(value)
        self.unknown_count += 1
        if len(self.unknown) < UNKNOWN_KEPT:
            self.unknown.append((self.cycles, name, str(value)))
        return None

    def unknown_text(self, start=0):
        """The X or Z reads from the start-th on, each pin once with its first cycle, or an empty string."""
        count = self.unknown_count - start
        if count <= 0:
            return ""
        first = {}
        for cycle, name, value in self.unknown[start:]:
            first.setdefault(name, (cycle, value))
        named = ", ".join(f"{name} read {value} at cycle {cycle}" for name, (cycle, value) in first.items())
        return f"{named or 'a logic output read X or Z'} ({count} X or Z reads)"

    @property
    def outside_cycles(self):
        return self.loop.outside_cycles

    def outside_text(self):
        """The cycles outside the measured tables with the Vctrl they reached, for a log line."""
        span = self.loop.outside_range
        reach = f", Vctrl {span[0]:.3f} to {span[1]:.3f} V" if span else ""
        low, high = self.loop.measured_span()
        return f"{self.loop.outside_cycles} cycles outside {low:.2f} to {high:.2f} V{reach}"

    def retune(self, params):
        """Go on from the loop's present state with other parameters, as a ring that has changed under the logic."""
        old = self.loop
        self.params = params
        self.loop = ModelLoop(params, old.ratio, old.band, old.temp)
        for name in ("vctrl", "vzero", "ring", "hi", "lo", "outside_cycles", "outside_range", "extremes"):
            setattr(self.loop, name, getattr(old, name))
        self.loop.phase = old.phase

    def step(self):
        loop = self.loop
        if self.ramp is not None:
            loop.temp = self.ramp(self.cycles)
        state = {name: self.read(name) for name in self.pins}

        # Drive the model with the last resolved level of a pin that reads X or Z
        for name, value in state.items():
            if value is not None:
                self.driven[name] = value
        pins = {name: self.driven.get(name, 0) for name in state}
        if pins["enable"] and not self.enabled:
            self.release(pins["preset"])
        self.enabled = pins["enable"]
        before = loop.phase * 1e12
        held = (loop.vctrl, loop.vzero, loop.ring)
        result = loop.cycle(pd=pins["pd"], settle=pins["settle"], preset=pins["preset"], enable=pins["enable"],
                            ratio=divide_ratio(pins["ratio"]), band=pins["band"])
        result.update(self.force)
        if self.hold_phase is not None:
            self.place_phase(result, held)
        times = edge_times(result["count"], before, loop.phase * 1e12)[:EDGES]
        packed = 0
        for slot, time in enumerate(times):
            packed |= time << (16 * slot)
        dut = self.dut
        dut.fb_count.value = len(times)
        dut.fb_times.value = packed
        dut.fb_high.value = min(4000, int(0.4 * PERIOD_PS / (len(times) + 1)))
        dut.fb_strobe.value = self.cycles & 1
        dut.late.value = result["late"]
        dut.early.value = result["early"]
        dut.hi.value = result["hi"]
        dut.lo.value = result["lo"]
        if self.counting and state["clock_good"]:
            self.pair(times)
        else:
            self.paired = None
        self.last = dict(state, **result, vctrl=loop.vctrl, phase=loop.phase)
        for watcher in self.watchers:
            watcher(self.cycles, self.last)
        self.cycles += 1

    def release(self, preset=0):
        """Pick the fb edge that the PFD compares first after its enable rose in the cycle that has just ended.

        The PFD compares the first reference edge and the first fb edge
        after enable rises. The reference edge is the one this cycle starts
        on, since enable is launched by an edge of the cycle before. The
        fb edge that the model pairs with it is the first after the previous
        reference edge, so when that edge came before enable, the PFD
        takes the one after it. release_phase, when set, first places fb
        that many ps after the previous reference edge.

        The comparison's pulse reaches the loop only when preset has
        fallen before the pulse starts, at the compared fb edge when fb
        is early and at the reference edge otherwise. preset is its level
        read at this edge. Each release is kept in releases with the edge
        compared and the nearest edge, both in s from this reference
        edge, the fb period, preset's fall in ps from this reference edge
        (None when no fall was seen) and whether preset was still high
        when the pulse started.
        """
        loop = self.loop
        now = get_sim_time("ps")
        if self.enable_rise is None or not now - PERIOD_PS <= self.enable_rise < now:
            raise RuntimeError(f"enable reads high at {now} ps, but its rise was not seen in the cycle before")
        if self.release_phase is not None:
            loop.phase = (self.release_phase - PERIOD_PS) * 1e-12
        frequency = loop.frequency(loop.ring)
        fb_period = loop.ratio / frequency if frequency > 0 else float("inf")
        first = loop.phase
        following = first + fb_period
        nearest = first if abs(first) <= abs(following) else following
        compared = first
        if (PERIOD_PS + first * 1e12) < self.enable_rise - (now - PERIOD_PS):
            compared = following
        loop.phase = compared

        # Judge preset at the start of the first pulse
        start = now + min(compared, 0.0) * 1e12
        fall = None if self.preset_fall is None else self.preset_fall - now
        held = bool(preset) or (self.preset_fall is not None and self.preset_fall >= start)

        loop.extremes = (loop.vctrl, loop.vctrl)
        self.releases.append({"cycle": self.cycles, "enable_ps": self.enable_rise - (now - PERIOD_PS),
                              "compared": compared, "nearest": nearest, "fb_period": fb_period, "vctrl": loop.vctrl,
                              "preset_ps": fall, "preset_held": held})

    async def watch_enable(self):
        while True:
            await RisingEdge(self.dut.enable)
            self.enable_rise = get_sim_time("ps")

    async def watch_preset(self):
        while True:
            await FallingEdge(self.dut.preset)
            self.preset_fall = get_sim_time("ps")

    def pair(self, times):
        """Pair each fb edge with a ref edge and count a slip whenever the pairing moves by a whole cycle.

        This is the running difference of fb and ref edges read with the
        place of each fb edge in its cycle. An edge that drifts across the
        ref edge changes nothing, while a cycle lost or gained moves the
        pairing for good.
        """
        for time in times:
            # Pair the first edge with the nearer ref edge
            if self.paired is None:
                self.paired = self.cycles + (1 if time > PERIOD_PS // 2 else 0)

            # Move the pairing while the edge is a whole period off its ref edge
            lag = (self.cycles - self.paired) * PERIOD_PS + time
            while lag >= PERIOD_PS:
                self.paired += 1
                self.slips += 1
                lag -= PERIOD_PS
            while lag <= -PERIOD_PS:
                self.paired -= 1
                self.slips += 1
                lag += PERIOD_PS
            self.paired += 1

        # Count the next ref edge as lost when its fb edge has not come by then
        while self.paired is not None and self.paired <= self.cycles:
            self.paired += 1
            self.slips += 1

    async def run(self):
        while True:
            await RisingEdge(self.dut.ref_clk)
            self.step()

    def start(self):
        import cocotb
        self.edge_tasks = [cocotb.start_soon(self.watch_enable()), cocotb.start_soon(self.watch_preset())]
        self.task = cocotb.start_soon(self.run())
        return self.task

    def stop(self):
        """Stop driving, so that the next plant alone writes the pins."""
        for task in (self.task, *self.edge_tasks):
            if task is not None:
                task.cancel()

    async def stop_reference(self, nanoseconds, level=0):
        """Hold the reference at a level for a while with fb running free at the ring's present rate.

        The time of the last ref edge and the free fb period, both in ps,
        are kept in last_reference and free_period.
        """
        dut = self.dut
        await RisingEdge(dut.ref_clk)
        if not level:
            await FallingEdge(dut.ref_clk)
        self.last_reference = get_sim_time("ps")
        frequency = self.loop.frequency(self.loop.ring)
        half = self.loop.ratio / frequency / 2 * 1e9 if frequency > 0 else 10.0
        self.free_period = 2000 * half
        dut.fb_free_half.value = half
        dut.ref_run.value = 0
        dut.fb_free.value = 1
        await Timer(nanoseconds, unit="ns")
        dut.fb_free.value = 0
        dut.ref_run.value = 1


# APB access on the reference clock
async def apb_write(dut, address, data):
    await FallingEdge(dut.ref_clk)
    dut.psel.value = 1
    dut.pwrite.value = 1
    dut.paddr.value = address
    dut.pwdata.value = data
    await FallingEdge(dut.ref_clk)
    dut.penable.value = 1
    await FallingEdge(dut.ref_clk)
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0


async def apb_read(dut, address):
    await FallingEdge(dut.ref_clk)
    dut.psel.value = 1
    dut.pwrite.value = 0
    dut.paddr.value = address
    await FallingEdge(dut.ref_clk)
    dut.penable.value = 1
    await RisingEdge(dut.ref_clk)
    value = dut.prdata.value
    data = int(value) if value.is_resolvable else None
    await FallingEdge(dut.ref_clk)
    dut.psel.value = 0
    dut.penable.value = 0
    return data


async def release_reset(dut, cycles=4):
    """Hold rst_n low a few cycles, then release it at a falling edge."""
    dut.rst_n.value = 0
    for _ in range(cycles):
        await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1


def load_parameters(corner):
    """Parameters of a corner from tests/cases, or from the run folder named by CANLUME_PARAMS_<CORNER>."""
    import os
    named = os.environ.get(f"CANLUME_PARAMS_{corner.upper()}")
    path = Path(named) if named else ROOT / "tests" / "cases" / f"plant_{corner}.json"
    return model.Parameters.from_json(path)


def target_window(params, ratio_code, band, temp=None):
    """Vctrl at which the band runs the rate, or NaN outside its sweep."""
    found = model.lock_vctrl(params, band, divide_ratio(ratio_code) * params.fref, temp)
    return math.nan if found is None else found
