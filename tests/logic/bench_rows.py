"""Lock time and drift of the logic around the model"""

import json
import os

import cocotb
import model
from cocotb.triggers import RisingEdge
from plant import CTRL, STATUS, Plant, apb_read, apb_write, ctrl_word, divide_ratio, release_reset

RAMP_CYCLES = 50000
LOCK_LIMIT = 2000


async def calibrate(dut, params, temp, word):
    """Reset, release and wait for clock good; return the plant and the cycles from release."""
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


async def ramp(dut, params, mode, end):
    """Losses and band steps through a 1 ms ramp from 27 C after a fresh calibration."""
    plant, found = await calibrate(dut, params, 27.0, ctrl_word(mode=mode))
    if found is None:
        dut._log.info(f"{mode} to {end} C: no lock at 27 C")
        return None
    before = (await apb_read(dut, STATUS)) >> 8 & 0xFF
    band = plant.read("band")
    steps = []
    plant.watchers.append(lambda cycle, state: steps.append(state["band"]) if state["band"] != (steps[-1] if steps else band) else None)
    origin = plant.cycles
    plant.ramp = lambda cycle: 27.0 + (end - 27.0) * min((cycle - origin) / RAMP_CYCLES, 1.0)
    plant.counting = True
    for _ in range(RAMP_CYCLES):
        await RisingEdge(dut.ref_clk)
    plant.counting = False
    after = (await apb_read(dut, STATUS)) >> 8 & 0xFF
    dut._log.info(f"{mode} to {end} C: {after - before} losses, {plant.slips} slips, bands {band} -> {steps}")
    return {"losses": after - before + plant.slips, "steps": len(steps), "band": band, "end_band": plant.read("band"),
            "vctrl": plant.loop.vctrl}


@cocotb.test()
async def model_rows(dut):
    params = model.Parameters.from_json(os.environ["CANLUME_ROWS_PARAMS"])
    rows = {"lock": {}}
    for rate in (0, 1, 2, 3):
        plant, found = await calibrate(dut, params, params.temp, ctrl_word(rate=rate))
        rows["lock"][divide_ratio(rate) * 50] = {"cycles": found, "band": plant.read("band"), "vctrl": plant.loop.vctrl}
        dut._log.info(f"{divide_ratio(rate) * 50} MHz: clock good after {found} cycles, band {plant.read('band')}, "
                      f"Vctrl {plant.loop.vctrl:.3f} V")
    for mode in ("track", "hold"):
        rows[mode] = {end: await ramp(dut, params, mode, end) for end in (-40.0, 125.0)}
    with open(os.environ["CANLUME_ROWS_OUT"], "w") as handle:
        json.dump(rows, handle)
