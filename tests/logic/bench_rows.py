"""Lock time and drift of the logic around the model"""

import json
import os

import cocotb
import model
from cocotb.triggers import Event, RisingEdge
from plant import CTRL, STATUS, Plant, apb_read, apb_write, ctrl_word, divide_ratio, release_reset

RAMP_CYCLES = 50000
LOCK_LIMIT = 2000


async def calibrate(dut, params, temp, word, previous=None):
    """Reset, release and wait for clock good; return the plant and the cycles from release."""
    # Stop the last plant, because its writes would race the new one's every cycle
    if previous is not None:
        previous.stop()

    dut.rst_n.value = 0
    plant = Plant(dut, params, temp)
    plant.start()
    await release_reset(dut)
    start = plant.cycles
    if word != ctrl_word():
        await apb_write(dut, CTRL, word)
    for _ in range(LOCK_LIMIT):
        await RisingEdge(dut.ref_clk)
        if plant.read("clock_good"):
            return plant, plant.cycles - start
    return plant, None


async def loss_count(dut):
    return (await apb_read(dut, STATUS)) >> 8 & 0xFF


def trust(plant):
    """The plant's cycles outside the measured tables and its X or Z reads, which void a row's figure."""
    return {"outside": plant.outside_cycles, "outside_text": plant.outside_text(), "unknown": plant.unknown_text()}


async def ramp(dut, params, mode, end, previous=None):
    """Losses, slips and band steps through a 1 ms ramp from 27 C after a fresh calibration."""
    plant, found = await calibrate(dut, params, 27.0, ctrl_word(mode=mode), previous)
    if found is None:
        dut._log.info(f"{mode} to {end} C: no lock at 27 C (band {plant.read('band')}, Vctrl {plant.loop.vctrl:.3f} V, "
                      f"{plant.outside_text()})")
        return plant, dict(trust(plant), losses=None)
    before = await loss_count(dut)
    band = plant.read("band")

    # Log band steps, clock-good drops and the largest phase error in lock
    steps, drops = [], []
    last = {"band": band, "clock_good": 1, "phase": 0.0}

    def watch(cycle, state):
        if state["band"] != last["band"]:
            steps.append((cycle - origin, state["band"]))
        if last["clock_good"] and not state["clock_good"]:
            drops.append(cycle - origin)
        if state["clock_good"]:
            last["phase"] = max(last["phase"], abs(state["phase"]))
        last.update(band=state["band"], clock_good=state["clock_good"])
        if cycle + 1 == origin + RAMP_CYCLES:
            done.set()

    # Ramp the temperature and wait for the plant to run the whole ramp
    done = Event()
    origin = plant.cycles
    plant.watchers.append(watch)
    plant.ramp = lambda cycle: 27.0 + (end - 27.0) * min((cycle - origin) / RAMP_CYCLES, 1.0)
    plant.counting = True
    await done.wait()
    plant.counting = False

    # Take the drops when the register's count has saturated
    after = await loss_count(dut)
    flags = len(drops) if after == 0xFF else after - before
    peak = last["phase"] * 1e12
    dut._log.info(f"{mode} to {end} C: {flags} losses (clock good fell at {drops[:8]}), {plant.slips} slips, "
                  f"band {band} then {steps[:8]}, peak phase {peak:.0f} ps, end Vctrl {plant.loop.vctrl:.3f} V, "
                  f"{plant.outside_text()}")
    return plant, dict(trust(plant), losses=flags + plant.slips, flags=flags, slips=plant.slips, steps=len(steps),
                       band=band, end_band=plant.read("band"), vctrl=plant.loop.vctrl, peak_phase_ps=peak)


@cocotb.test()
async def model_rows(dut):
    params = model.Parameters.from_json(os.environ["CANLUME_ROWS_PARAMS"])
    rows = {"lock": {}}
    plant = None

    # Lock at each rate
    for rate in (0, 1, 2, 3):
        plant, found = await calibrate(dut, params, params.temp, ctrl_word(rate=rate), plant)
        rows["lock"][divide_ratio(rate) * 50] = dict(trust(plant), cycles=found, band=plant.read("band"),
                                                     vctrl=plant.loop.vctrl)
        dut._log.info(f"{divide_ratio(rate) * 50} MHz: clock good after {found} cycles, band {plant.read('band')}, "
                      f"Vctrl {plant.loop.vctrl:.3f} V, {plant.outside_text()}")

    # Ramp in each mode
    for mode in ("track", "hold"):
        rows[mode] = {}
        for end in (-40.0, 125.0):
            plant, rows[mode][end] = await ramp(dut, params, mode, end, plant)
    with open(os.environ["CANLUME_ROWS_OUT"], "w") as handle:
        json.dump(rows, handle)
