"""Logic cases around the loop model"""

import dataclasses
import json
import os

import cocotb
import numpy as np
from cocotb.triggers import First, RisingEdge, ValueChange
from cocotb.utils import get_sim_time

import model
from plant import (BAND, CTRL, STATUS, Plant, apb_read, apb_write, ctrl_word, divide_ratio, load_parameters,
                   release_reset)

LOCK_LIMIT = 1000
LOCK_WAIT_CYCLES = 400
PD_WAIT = 4
WATCHDOG_CYCLES = 8
STOP_NS = 2000


class Checks:
    """Counts each check of a case and records the case's result with the plant's cycles outside the tables."""

    def __init__(self, dut, name):
        self.dut, self.name = dut, name
        self.total, self.failed = 0, []
        self.plant = None
        self.claimed = 0

    def __call__(self, condition, message):
        # Fail the check when a logic output read X or Z since the check before it
        if self.plant is not None:
            unknown = self.plant.unknown_text(self.claimed)
            self.claimed = self.plant.unknown_count
            if unknown:
                condition, message = False, f"{message}, but {unknown}"
        self.total += 1
        self.dut._log.info(f"{'pass' if condition else 'FAIL'}: {message}")
        if not condition:
            self.failed.append(message)

    def finish(self, outside_expected=False):
        """Check the plant's cycles outside the measured tables, unless the case drives the loop there, and record."""
        outside = None if self.plant is None else self.plant.outside_cycles
        text = "no plant" if self.plant is None else self.plant.outside_text()
        if outside_expected:
            self.dut._log.info(f"{text}, as the band cannot reach the rate")
        else:
            self(outside == 0, f"no cycle outside the measured tables ({text})")
        self(True, "no logic output read X or Z")
        path = os.environ.get("CANLUME_LOGIC_RESULTS")
        if path:
            with open(path, "a") as handle:
                handle.write(json.dumps({"case": self.name, "checks": self.total, "failures": len(self.failed),
                                         "failed": self.failed, "outside": outside, "outside_text": text,
                                         "outside_expected": outside_expected}) + "\n")
        assert not self.failed, f"{len(self.failed)} of {self.total} checks failed: {'; '.join(self.failed)}"


def scaled(params, factor):
    """The parameters with every tuning frequency scaled, a band left unmeasured at a temperature staying NaN."""
    return dataclasses.replace(params, freq=(np.asarray(params.freq, dtype=float) * factor).tolist())


async def setup(dut, check, params, temp=27.0, discharge=False, word=None):
    """Reset the logic, start the plant under the case's checks and release reset."""
    dut.ref_run.value = 1
    dut.fb_free.value = 0
    dut.psel.value = 0
    dut.penable.value = 0
    dut.rst_n.value = 0
    plant = Plant(dut, params, temp)
    check.plant = plant
    if discharge:
        plant.discharge()
    plant.start()
    await release_reset(dut)
    if word is not None:
        await apb_write(dut, CTRL, word)
    return plant


async def wait_for(dut, predicate, limit):
    """Cycles until the predicate holds, or None."""
    for cycle in range(limit):
        await RisingEdge(dut.ref_clk)
        if predicate():
            return cycle
    return None


async def cycles(dut, count):
    for _ in range(count):
        await RisingEdge(dut.ref_clk)


def landing_checks(check, plant, params, rate, label):
    band = plant.read("band")
    serving = model.serving_bands(params, divide_ratio(rate) * params.fref, plant.loop.temp)
    check(band in serving, f"{label}: band {band} serves the rate (bands {serving})")
    vctrl = plant.loop.vctrl
    check(0.45 <= vctrl <= 0.75, f"{label}: Vctrl {vctrl:.3f} V lands in the window")


# Lock at each rate
@cocotb.test()
@cocotb.parametrize(rate=[0, 1, 2, 3])
async def lock_rate(dut, rate):
    check = Checks(dut, f"lock_rate/rate={rate}")
    params = load_parameters("tt")
    plant = await setup(dut, check, params, word=None if rate == 3 else ctrl_word(rate=rate))
    found = await wait_for(dut, lambda: plant.read("clock_good"), LOCK_LIMIT - plant.cycles)
    check(found is not None, f"clock good within 20 us at {divide_ratio(rate) * 50} MHz (cycle {plant.cycles})")
    landing_checks(check, plant, params, rate, f"{divide_ratio(rate) * 50} MHz")
    check(plant.read("ratio") == rate, f"ratio output {plant.read('ratio')} is {rate}")
    check.finish()


# Target out of reach
@cocotb.test()
async def calibration_fails(dut):
    check = Checks(dut, "calibration_fails")
    params = scaled(load_parameters("tt"), 0.5)
    plant = await setup(dut, check, params)
    seen = []
    plant.watchers.append(lambda cycle, state: seen.append(state["clock_good"]))
    await cycles(dut, 2500)
    status = await apb_read(dut, STATUS)
    check(status is not None and status >> 2 & 1, f"calibration failed set (STATUS {status})")
    check(status is not None and not status >> 17 & 1, f"reference lost clear with fb slow (STATUS {status})")
    check(not any(seen), "clock good never rises")
    check.finish(outside_expected=True)


# Target just inside the reach at each end code
@cocotb.test()
@cocotb.parametrize(end=["low", "high"])
async def end_code(dut, end):
    check = Checks(dut, f"end_code/end={end}")
    params = load_parameters("tt")
    rate, band, volts = (0, 0, 0.48) if end == "low" else (3, 31, 0.72)
    factor = divide_ratio(rate) * params.fref / model.frequency(params, band, volts)
    params = scaled(params, factor)
    plant = await setup(dut, check, params, word=None if rate == 3 else ctrl_word(rate=rate))
    found = await wait_for(dut, lambda: plant.read("clock_good"), 2 * LOCK_LIMIT)
    check(found is not None, f"clock good rises with the target at {volts} V of band {band}")
    check(plant.read("band") == band, f"band {plant.read('band')} is the end code {band}")
    status = await apb_read(dut, STATUS)
    check(status is not None and not status >> 2 & 1, f"calibration failed clear (STATUS {status})")
    check(status is not None and not status >> 17 & 1, f"reference lost clear (STATUS {status})")
    check.finish()


# Phase at the lock point and tracker steps at the hot corner
@cocotb.test()
async def tracker_hot(dut):
    check = Checks(dut, "tracker_hot")
    params = load_parameters("ff")
    plant = await setup(dut, check, params, temp=125.0, word=ctrl_word(mode="track"))
    found = await wait_for(dut, lambda: plant.read("clock_good"), LOCK_LIMIT)
    check(found is not None, "clock good at 125 C in track mode")
    drops = []
    plant.watchers.append(lambda cycle, state: drops.append(cycle) if not state["clock_good"] else None)
    losses = (await apb_read(dut, STATUS) or 0) >> 8 & 0xFF
    plant.counting = True
    for offset in (100e-12, -100e-12):
        plant.hold_phase = offset
        await cycles(dut, 300)
        plant.hold_phase = None
        check(not drops, f"no loss with fb {offset * 1e12:+.0f} ps from ref")
    for flag, step in (("hi", 1), ("lo", -1)):
        before = plant.read("band")
        plant.force = {flag: 1}
        await cycles(dut, 24)
        plant.force = {}
        await cycles(dut, 1500)
        after = plant.read("band")
        check(after == before + step, f"{flag} steps the band from {before} to {after}, expected {before + step}")
        check(not drops, f"no clock good drop after the {flag} step")
    status = await apb_read(dut, STATUS)
    check(status is not None and (status >> 8 & 0xFF) == losses, f"loss count unchanged (STATUS {status})")
    check(status is not None and not status >> 17 & 1, f"reference lost clear (STATUS {status})")
    check(plant.slips == 0, f"model slips {plant.slips}")
    check.finish()


# Reference stopped while locked, once low and once high
@cocotb.test()
async def reference_lost(dut):
    check = Checks(dut, "reference_lost")
    params = load_parameters("tt")
    plant = await setup(dut, check, params)
    found = await wait_for(dut, lambda: plant.read("clock_good"), LOCK_LIMIT)
    check(found is not None, "clock good before the stops")
    status = await apb_read(dut, STATUS)
    check(status is not None and not status >> 17 & 1, f"reference lost clear while the reference runs (STATUS {status})")
    for level in (0, 1):
        await stop_and_return(dut, check, plant, level)
    check.finish()


async def stop_and_return(dut, check, plant, level):
    """Stop the reference at a level, measure the fall of clock good and the gate, and check the recovery."""
    label = f"stopped {'high' if level else 'low'}"

    # Record every fb rise and every change of clock good and the gate through the stop
    fb_edges, outputs = [], []

    async def watch_fb():
        while True:
            await RisingEdge(dut.fb)
            fb_edges.append(get_sim_time("ps"))

    async def watch_outputs():
        while True:
            await First(ValueChange(dut.clock_good), ValueChange(dut.gate_enable))
            outputs.append((get_sim_time("ps"), plant.read("clock_good"), plant.read("gate_enable")))

    watchers = [cocotb.start_soon(watch_fb()), cocotb.start_soon(watch_outputs())]
    await plant.stop_reference(STOP_NS, level)
    back = get_sim_time("ps")
    held = {name: plant.read(name) for name in ("settle", "preset", "enable", "core_rst_n")}
    for watcher in watchers:
        watcher.cancel()

    # Measure from the last ref edge to the fall of both outputs
    last = plant.last_reference
    fall = next((time for time, good, gate in outputs if time >= last and not good and not gate), None)
    check(fall is not None, f"{label}: clock good and gate_enable fall")
    if fall is not None:
        edges = sum(1 for time in fb_edges if last < time <= fall)
        periods = (fall - last) / plant.free_period
        check(edges <= WATCHDOG_CYCLES, f"{label}: clock good and gate_enable fall on fb edge {edges} after the last "
                                        f"ref edge ({(fall - last) / 1000:.1f} ns, {periods:.2f} fb periods)")
        check(periods <= WATCHDOG_CYCLES, f"{label}: fall {periods:.2f} fb periods after the last ref edge")
        rises = [time for time, good, gate in outputs if fall < time <= back and (good or gate)]
        check(not rises, f"{label}: clock good and gate_enable stay low until the reference returns (rises at {rises} ps)")
    check(held == {"settle": 1, "preset": 1, "enable": 0, "core_rst_n": 0},
          f"{label}: sequence held in reset at the end of the stop ({held})")

    # Recover when the reference returns
    returned = plant.cycles
    log = []
    plant.watchers.append(lambda cycle, state: log.append(state))
    await cycles(dut, 8)
    status = await apb_read(dut, STATUS)
    check(status is not None and status >> 17 & 1, f"{label}: reference lost flagged after the return (STATUS {status})")
    found = await wait_for(dut, lambda: plant.read("clock_good"), LOCK_LIMIT)
    check(found is not None, f"{label}: clock good again {plant.cycles - returned} cycles after the reference returns")
    check(any(state["settle"] for state in log), f"{label}: the sequence starts again from the bias wait")
    drops = []
    plant.watchers[:] = [lambda cycle, state: drops.append(cycle) if not state["clock_good"] else None]
    await cycles(dut, 300)
    plant.watchers.clear()
    check(not drops, f"{label}: clock good holds for 300 cycles after the return")


# Search from a discharged filter
@cocotb.test()
async def discharged_search(dut):
    check = Checks(dut, "discharged_search")
    params = load_parameters("tt")
    plant = await setup(dut, check, params, discharge=True)
    found = await wait_for(dut, lambda: plant.read("clock_good"), LOCK_LIMIT)
    check(found is not None, "clock good within 20 us from 0 V")
    target = 18 * params.fref
    band = plant.read("band")
    errors = [abs(model.frequency(params, code, params.vmid) - target) for code in params.codes]
    best = int(np.argmin(errors))
    step = abs(model.frequency(params, min(band + 1, 31), params.vmid) - model.frequency(params, max(band - 1, 0), params.vmid)) / 2
    check(errors[band] <= step / 2 + target / 64, f"band {band} within half a band of the target (nearest {best})")
    check.finish()


# Power-down and wake
@cocotb.test()
async def power_down(dut):
    check = Checks(dut, "power_down")
    params = load_parameters("tt")
    plant = await setup(dut, check, params)
    found = await wait_for(dut, lambda: plant.read("clock_good"), LOCK_LIMIT)
    check(found is not None, "clock good before power-down")
    log = []
    plant.watchers.append(lambda cycle, state: log.append((cycle, state["gate_enable"], state["pd"], state["settle"])))
    await apb_write(dut, CTRL, ctrl_word(mode="power_down"))
    await cycles(dut, 40)
    closed = next((cycle for cycle, gate, pd, settle in log if not gate), None)
    down = next((cycle for cycle, gate, pd, settle in log if pd), None)
    check(closed is not None and down is not None and down - closed >= PD_WAIT,
          f"gate closes at {closed}, pd rises at {down}, at least {PD_WAIT} cycles apart")
    check(not any(gate and (pd or settle) for _, gate, pd, settle in log), "pd and settle never high with the gate open")
    log.clear()
    await apb_write(dut, CTRL, ctrl_word())
    found = await wait_for(dut, lambda: plant.read("clock_good"), 2 * LOCK_LIMIT)
    woke = next((index for index, entry in enumerate(log) if not entry[2]), None)
    check(woke is not None and all(entry[3] for entry in log[woke:woke + 32]), "settle high in the wait after exit")
    check(found is not None, "clock good again after wake")
    check(not any(gate and (pd or settle) for _, gate, pd, settle in log), "pd and settle never high with the gate open")
    check.finish()


# Rate change in mid-search
@cocotb.test()
async def rate_change(dut):
    check = Checks(dut, "rate_change")
    params = load_parameters("tt")
    plant = await setup(dut, check, params)
    await cycles(dut, 200)
    await apb_write(dut, CTRL, ctrl_word(rate=0))
    found = await wait_for(dut, lambda: plant.read("clock_good"), 2 * LOCK_LIMIT)
    check(found is not None, "clock good after the rate change")
    check(plant.read("ratio") == 0, "ratio is 600 MHz")
    landing_checks(check, plant, params, 0, "600 MHz after the change")
    check.finish()


# Hold and track while locked
@cocotb.test()
@cocotb.parametrize(mode=["hold", "track"])
async def mode_entry(dut, mode):
    check = Checks(dut, f"mode_entry/mode={mode}")
    params = load_parameters("tt")
    plant = await setup(dut, check, params)
    found = await wait_for(dut, lambda: plant.read("clock_good"), LOCK_LIMIT)
    check(found is not None, "clock good in normal mode")
    band = plant.read("band")
    drops = []
    plant.watchers.append(lambda cycle, state: drops.append(cycle) if not state["clock_good"] else None)
    await apb_write(dut, CTRL, ctrl_word(mode=mode))
    await cycles(dut, 500)
    check(not drops, f"clock good stays high in {mode}")
    check(plant.read("band") == band, f"band stays {band}")
    check.finish()


# Registers
@cocotb.test()
async def registers(dut):
    check = Checks(dut, "registers")
    params = load_parameters("tt")
    plant = await setup(dut, check, params)
    check(plant.read("pready") == 1 and plant.read("pslverr") == 0, "pready 1, pslverr 0")
    ctrl = await apb_read(dut, CTRL)
    check(ctrl is not None and ctrl & 0x3F == 0x3C, f"CTRL resets to 0x3c, read {ctrl}")
    band = await apb_read(dut, BAND)
    check(band is not None and band >> 8 & 0x11F == 0, f"BAND override fields reset to 0, read {band}")
    await apb_write(dut, CTRL, ctrl_word(rate=2))
    ctrl = await apb_read(dut, CTRL)
    check(ctrl is not None and ctrl & 0x3F == ctrl_word(rate=2), f"CTRL reads back its write, read {ctrl}")
    await apb_write(dut, CTRL, ctrl_word(start=0))
    await apb_write(dut, BAND, 1 << 16 | 26 << 8)
    await apb_write(dut, CTRL, ctrl_word())
    found = await wait_for(dut, lambda: plant.read("clock_good"), LOCK_LIMIT)
    check(found is not None, "clock good with the band override")
    check(plant.read("band") == 26, f"band output {plant.read('band')} is the override 26")
    band = await apb_read(dut, BAND)
    check(band is not None and band & 0x1F == 26 and band >> 8 & 0x1F == 26 and band >> 16 & 1, f"BAND reads back 26, read {band}")
    check.finish()


async def failed_lock_wait(dut, check, plant, label, since):
    """Check that a lock wait begun near cycle since fails after its 8 us, and that clock good stays low from there on."""
    await cycles(dut, since + LOCK_WAIT_CYCLES - 20 - plant.cycles)
    status = await apb_read(dut, STATUS)
    check(status is not None and not status >> 2 & 1, f"{label}: calibration failed still clear 7.6 us into the wait "
                                                       f"(STATUS {status}, Vctrl {plant.loop.vctrl:.3f} V)")
    await cycles(dut, since + LOCK_WAIT_CYCLES + 10 - plant.cycles)
    status = await apb_read(dut, STATUS)
    check(status is not None and status >> 2 & 1, f"{label}: calibration failed set 8.2 us after the wait began "
                                                  f"(STATUS {status})")
    await cycles(dut, 500)
    status = await apb_read(dut, STATUS)
    check(status is not None and status >> 2 & 1 and not status & 1,
          f"{label}: calibration failed kept and clock good low 10 us later (STATUS {status})")


# Band override on a band that cannot reach 900 MHz
@cocotb.test()
async def override_out_of_reach(dut):
    check = Checks(dut, "override_out_of_reach")
    params = load_parameters("tt")
    plant = await setup(dut, check, params, word=ctrl_word(start=0))
    seen = []
    plant.watchers.append(lambda cycle, state: seen.append(state["clock_good"]))
    band = 24
    reach = model.frequency(params, band, params.vctrl_points[-1]) / 1e6
    await apb_write(dut, BAND, 1 << 16 | band << 8)
    await apb_write(dut, CTRL, ctrl_word())
    began = await wait_for(dut, lambda: plant.read("enable") == 1, 2 * LOCK_LIMIT)
    check(began is not None, "the lock wait begins")
    await failed_lock_wait(dut, check, plant, f"override on band {band} ({reach:.0f} MHz at the table's top)",
                           plant.cycles)
    check(plant.read("band") == band, f"band output {plant.read('band')} is the override {band}")
    check(not any(seen), "clock good never rises")
    check.finish(outside_expected=True)


# Band override on band 26, then a rate change from 900 to 600 MHz
@cocotb.test()
async def override_rate_change(dut):
    check = Checks(dut, "override_rate_change")
    params = load_parameters("tt")
    plant = await setup(dut, check, params, word=ctrl_word(start=0))
    await apb_write(dut, BAND, 1 << 16 | 26 << 8)
    await apb_write(dut, CTRL, ctrl_word())
    found = await wait_for(dut, lambda: plant.read("clock_good"), LOCK_LIMIT)
    check(found is not None, f"clock good on band 26 at 900 MHz (Vctrl {plant.loop.vctrl:.3f} V)")
    seen = []
    plant.watchers.append(lambda cycle, state: seen.append(state["clock_good"]))
    await apb_write(dut, CTRL, ctrl_word(rate=0))
    fell = await wait_for(dut, lambda: plant.read("clock_good") == 0, 10)
    check(fell is not None, "clock good falls within 10 cycles of the rate change")
    falls = len(seen)
    await failed_lock_wait(dut, check, plant, "band 26 at 600 MHz", plant.cycles)
    check(plant.read("ratio") == 0 and plant.read("band") == 26,
          f"ratio {plant.read('ratio')} is 600 MHz and band {plant.read('band')} is the override 26")
    check(not any(seen[falls:]), "clock good never rises after the change")
    check.finish(outside_expected=True)


async def locked(dut, check, mode):
    """Lock at 900 MHz in a mode with the tt plant; return the parameters, the plant, the band and the loss count."""
    params = load_parameters("tt")
    plant = await setup(dut, check, params, word=ctrl_word(mode=mode))
    found = await wait_for(dut, lambda: plant.read("clock_good"), LOCK_LIMIT)
    check(found is not None, f"clock good in {mode} mode")
    band = plant.read("band")
    losses = (await apb_read(dut, STATUS) or 0) >> 8 & 0xFF
    return params, plant, band, losses


# Loss in hold mode with the band out of reach
@cocotb.test()
async def hold_loss_out_of_reach(dut):
    check = Checks(dut, "hold_loss_out_of_reach")
    params, plant, band, losses = await locked(dut, check, "hold")

    # Slow the ring by 35 %, so that no Vctrl up to the supply brings the held band back to 900 MHz
    slow = scaled(params, 0.65)
    reach = model.frequency(slow, band, params.vdd) / 1e6
    plant.retune(slow)
    seen = []
    plant.watchers.append(lambda cycle, state: seen.append(state["clock_good"]))
    fell = await wait_for(dut, lambda: plant.read("clock_good") == 0, 200)
    check(fell is not None, f"loss of lock on band {band} within 200 cycles ({reach:.0f} MHz at {params.vdd} V, "
                            f"fell after {fell} cycles)")
    lost = plant.cycles
    falls = len(seen)
    status = await apb_read(dut, STATUS)
    check(status is not None and (status >> 8 & 0xFF) == losses + 1, f"loss counted (STATUS {status})")
    await failed_lock_wait(dut, check, plant, f"hold on band {band}", lost)
    check(plant.read("band") == band, f"band {plant.read('band')} held at {band}")
    check(not any(seen[falls:]), "clock good never rises after the loss")
    check.finish(outside_expected=True)


def record(plant):
    """A list that gathers the state of every cycle from now on."""
    log = []
    plant.watchers.append(lambda cycle, state: log.append(state))
    return log


def search_codes(log):
    """Band codes in the order they were set with the loop under preset."""
    codes = []
    for state in log:
        if state["preset"] and (not codes or codes[-1] != state["band"]):
            codes.append(state["band"])
    return codes


async def holds_good(dut, check, plant, label, count=500):
    drops = []

    def watcher(cycle, state):
        if not state["clock_good"]:
            drops.append(cycle)

    plant.watchers.append(watcher)
    await cycles(dut, count)
    plant.watchers.remove(watcher)
    check(not drops, f"{label}: clock good holds for {count} cycles (drops at cycles {drops[:5]})")


async def loss_counted(dut, check, plant, losses, label):
    """Wait for clock good to fall after a retune and check the loss count; return the cycles to the fall or None."""
    start = plant.cycles
    fell = await wait_for(dut, lambda: plant.read("clock_good") == 0, 200)
    fell = None if fell is None else plant.cycles - start
    check(fell is not None, f"{label}: clock good falls within 200 cycles (after {fell} cycles, "
                            f"Vctrl {plant.loop.vctrl:.3f} V)")
    status = await apb_read(dut, STATUS)
    check(status is not None and (status >> 8 & 0xFF) == losses + 1, f"{label}: loss counted (STATUS {status})")
    return fell


async def loss_search(dut, check, mode, factor, reason):
    """Retune the ring under a locked loop, and check the loss, the new search and the lock that follows."""
    params, plant, band, losses = await locked(dut, check, mode)

    # Retune and wait for the loss
    retuned = scaled(params, factor)
    label = f"{mode}, band {band} at {factor:g} times its frequency ({reason(retuned, band)})"
    plant.retune(retuned)
    start = plant.cycles
    log = record(plant)
    fell = await loss_counted(dut, check, plant, losses, label)
    lost = plant.cycles
    outside = plant.outside_cycles

    # Search again and lock on a band that serves the rate
    found = await wait_for(dut, lambda: plant.read("clock_good"), LOCK_LIMIT)
    check(found is not None, f"{label}: clock good again within {LOCK_LIMIT} cycles of the loss "
                             f"(after {None if found is None else plant.cycles - lost} cycles)")
    codes = search_codes(log)
    check(len(codes) >= 5 and codes[0] == 16, f"{label}: preset rises and the search starts at band 16 and sets a "
                                               f"code for each bit (codes {codes})")
    check(plant.read("band") != band, f"{label}: band {plant.read('band')} after the search, not the kept band {band}")
    landing_checks(check, plant, retuned, 3, f"{label}, after the search")
    dut._log.info(f"{label}: loss {fell} cycles after the retune, clock good {plant.cycles - start} cycles after it "
                  f"on band {plant.read('band')}")
    await holds_good(dut, check, plant, label)
    status = await apb_read(dut, STATUS)
    check(status is not None and (status >> 8 & 0xFF) == losses + 1 and not status >> 2 & 1,
          f"{label}: one loss in all and calibration failed clear (STATUS {status})")
    check(plant.outside_cycles == outside, f"{label}: no cycle outside the measured tables from the loss on "
                                           f"({plant.outside_cycles - outside} after it, {outside} before it while "
                                           f"band {band} could not hold the rate)")


# Loss in normal mode and a new search
@cocotb.test()
async def normal_loss_search(dut):
    check = Checks(dut, "normal_loss_search")

    # Slow the ring by 15 %, so that the kept band needs Vctrl above the window and fb stays late for over 32 cycles
    def reason(params, band):
        needed = model.lock_vctrl(params, band, divide_ratio(3) * params.fref)
        return "out of the table" if needed is None else f"needs {needed:.3f} V for 900 MHz"

    await loss_search(dut, check, "normal", 0.85, reason)
    check.finish()


# Loss in track mode and a new search
@cocotb.test()
async def track_loss_search(dut):
    check = Checks(dut, "track_loss_search")

    # Speed the ring up by half, so that the kept band runs above 900 MHz at every Vctrl of the table and fb slips
    # A step of 15 or 20 % either way leaves clock good high in track mode, because the tracker steps the band before
    # the late or early run reaches 32 cycles and its step holds that test off for 256 cycles.
    def reason(params, band):
        return f"{model.frequency(params, band, params.vctrl_points[0]) / 1e6:.0f} MHz at {params.vctrl_points[0]} V"

    await loss_search(dut, check, "track", 1.5, reason)
    check.finish(outside_expected=True)


# Loss in hold mode and a relock on the kept band
@cocotb.test()
async def hold_loss_relock(dut):
    check = Checks(dut, "hold_loss_relock")
    params, plant, band, losses = await locked(dut, check, "hold")

    # Slow the ring by 5 %, which the kept band still reaches inside the window, while fb stays late for over 32 cycles
    slow = scaled(params, 0.95)
    needed = model.lock_vctrl(slow, band, divide_ratio(3) * params.fref)
    label = f"hold, band {band} at 0.95 times its frequency (needs {needed:.3f} V for 900 MHz)"
    plant.retune(slow)
    start = plant.cycles
    log = record(plant)
    fell = await loss_counted(dut, check, plant, losses, label)
    lost = plant.cycles

    # Relock on the kept band without a search
    found = await wait_for(dut, lambda: plant.read("clock_good"), LOCK_WAIT_CYCLES)
    check(found is not None, f"{label}: clock good again within {LOCK_WAIT_CYCLES} cycles of the loss "
                             f"(after {None if found is None else plant.cycles - lost} cycles)")
    check(not any(state["preset"] for state in log), f"{label}: preset stays low, so no search runs")
    bands = sorted({state["band"] for state in log})
    check(bands == [band], f"{label}: band output stays {band} (bands {bands})")
    landing_checks(check, plant, slow, 3, f"{label}, after the relock")
    dut._log.info(f"{label}: loss {fell} cycles after the retune, clock good {plant.cycles - start} cycles after it")
    await holds_good(dut, check, plant, label)
    status = await apb_read(dut, STATUS)
    check(status is not None and (status >> 8 & 0xFF) == losses + 1 and not status >> 2 & 1,
          f"{label}: one loss in all and calibration failed clear (STATUS {status})")
    check.finish()


# Rate change from clock good, from 900 to 600 MHz and back
@cocotb.test()
@cocotb.parametrize(rate=[0, 3])
async def locked_rate_change(dut, rate):
    check = Checks(dut, f"locked_rate_change/rate={rate}")
    params = load_parameters("tt")
    first = 3 - rate
    label = f"{divide_ratio(first) * 50} to {divide_ratio(rate) * 50} MHz"
    plant = await setup(dut, check, params, word=None if first == 3 else ctrl_word(rate=first))
    found = await wait_for(dut, lambda: plant.read("clock_good"), LOCK_LIMIT)
    check(found is not None, f"clock good at {divide_ratio(first) * 50} MHz")
    band = plant.read("band")
    losses = (await apb_read(dut, STATUS) or 0) >> 8 & 0xFF
    log = record(plant)
    await apb_write(dut, CTRL, ctrl_word(rate=rate))
    written = plant.cycles

    # Close, search at the new rate and open again
    fell = await wait_for(dut, lambda: plant.read("clock_good") == 0, 10)
    check(fell is not None, f"{label}: clock good falls within 10 cycles of the write "
                            f"(after {None if fell is None else plant.cycles - written} cycles)")
    changed = await wait_for(dut, lambda: plant.read("ratio") == rate, 10)
    check(changed is not None, f"{label}: ratio output {plant.read('ratio')} is {rate} within 20 cycles of the write")
    found = await wait_for(dut, lambda: plant.read("clock_good"), LOCK_LIMIT)
    check(found is not None, f"{label}: clock good again within {LOCK_LIMIT} cycles of the write "
                             f"(after {None if found is None else plant.cycles - written} cycles)")
    codes = search_codes(log)
    check(len(codes) >= 5 and codes[0] == 16, f"{label}: preset rises and the search starts at band 16 and sets a "
                                               f"code for each bit (codes {codes})")
    landing_checks(check, plant, params, rate, label)
    check(plant.read("ratio") == rate, f"{label}: ratio output {plant.read('ratio')} is {rate}")
    dut._log.info(f"{label}: clock good again {plant.cycles - written} cycles after the write, band {band} to "
                  f"{plant.read('band')}")
    await holds_good(dut, check, plant, label)
    status = await apb_read(dut, STATUS)
    check(status is not None and (status >> 8 & 0xFF) == losses and not status >> 2 & 1,
          f"{label}: no loss counted and calibration failed clear (STATUS {status})")
    check.finish()
