"""Loop release at every fb phase"""

import json
import os

import cocotb
from cocotb.triggers import RisingEdge

from plant import CTRL, PERIOD_PS, Plant, apb_write, ctrl_word, divide_ratio, load_parameters, release_reset

LOCK_LIMIT = 1000
WINDOW = (0.40, 0.80)

# Vctrl's reach over the sweep, listed in signoff/pending as release_vctrl_window: a first pulse of nearly half a
# period moves vctrl by about 0.2 V, so releases near the falling reference edge leave the window. A reach beyond
# these figures is a failure.
LISTED_REACH = (0.365, 0.875)

# Sixteen phases over the period, and both sides of the rising and the falling reference edge
PHASES = sorted([round((index + 0.5) * PERIOD_PS / 16) for index in range(16)] + [200, 9800, 10200, 19800])


def record(name, checks, failed, listed, outside, outside_text):
    """Append the case's result where the logic bench reads it."""
    path = os.environ.get("CANLUME_LOGIC_RESULTS")
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps({"case": name, "checks": checks, "failures": len(failed), "failed": failed,
                                     "listed": listed, "outside": outside, "outside_text": outside_text,
                                     "outside_expected": False}) + "\n")


def wrong_way(first):
    """Whether the PFD's first comparison paired fb with a reference edge other than its nearest.

    An enable that rises half a period before the compared reference edge
    lets through fb edges up to half a period early, and up to half a
    period late plus the amount by which the fb period exceeds the
    reference period, since the first fb edge after enable can come no
    sooner.
    """
    period = PERIOD_PS * 1e-12
    late_bound = period / 2 + max(first["fb_period"] - period, 0.0)
    return not -period / 2 <= first["compared"] <= late_bound


async def release(dut, params, rate, phase, previous):
    """Calibrate at the rate with fb placed phase ps after the reference edge before the first comparison.

    Return the plant, its first release and the cycles from that release to clock good, or None.
    """
    if previous is not None:
        previous.stop()
    dut.rst_n.value = 0
    dut.psel.value = 0
    dut.penable.value = 0
    plant = Plant(dut, params)
    plant.release_phase = phase
    plant.start()
    await release_reset(dut)
    if rate != 3:
        await apb_write(dut, CTRL, ctrl_word(rate=rate))
    for _ in range(LOCK_LIMIT):
        await RisingEdge(dut.ref_clk)
        if plant.releases:
            plant.release_phase = None
        if plant.read("clock_good"):
            break
    if not plant.releases:
        return plant, None, None
    first = plant.releases[0]
    good = plant.cycles - first["cycle"] if plant.read("clock_good") else None
    return plant, first, good


# Release at every fb phase, every rate and every corner's plant
@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss", "ff"])
async def release_sweep(dut, corner):
    name = f"release_sweep/corner={corner}"
    params = load_parameters(corner)
    checks, failed, listed = 0, [], []
    plant = None
    outside = 0
    lowest, highest, slowest, longest = 1.0, 0.0, 0, 0.0
    for rate in range(4):
        for phase in PHASES:
            plant, first, good = await release(dut, params, rate, phase, plant)
            label = f"{divide_ratio(rate) * 50} MHz, fb {phase / 1000:.2f} ns after the reference"
            checks += 4
            if first is None:
                failed.append(f"{label}: the PFD was never enabled")
                continue
            compared, nearest = first["compared"], first["nearest"]
            low, high = plant.loop.extremes
            lowest, highest = min(lowest, low), max(highest, high)
            longest = max(longest, abs(compared))
            direction = "up" if compared > 0 else "down"
            text = (f"{label}: enable at {first['enable_ps'] / 1000:.2f} ns, first pulse {direction} "
                    f"{abs(compared) * 1e9:.2f} ns, Vctrl {low:.3f} to {high:.3f} V, clock good after {good} cycles")
            dut._log.info(text)

            # Judge the first pulse, Vctrl up to clock good and the tables
            if wrong_way(first):
                failed.append(f"{label}: first pulse {direction} for {abs(compared) * 1e9:.2f} ns, where the nearest "
                              f"fb edge is {nearest * 1e9:+.2f} ns from the reference")
            if not WINDOW[0] <= low <= high <= WINDOW[1]:
                miss = (f"{label}: Vctrl {low:.3f} to {high:.3f} V before clock good, outside "
                        f"{WINDOW[0]:.2f} to {WINDOW[1]:.2f} V")
                inside_listed = LISTED_REACH[0] <= low <= high <= LISTED_REACH[1]
                (listed if inside_listed else failed).append(miss)
            if good is None:
                failed.append(f"{label}: no clock good within {LOCK_LIMIT} cycles of reset")
            else:
                slowest = max(slowest, good)
            outside += plant.outside_cycles
            if plant.outside_cycles or plant.unknown_count:
                failed.append(f"{label}: {plant.outside_text()}, {plant.unknown_text() or 'no X or Z read'}")
    if plant is not None:
        plant.stop()
    summary = (f"{len(PHASES)} phases at 4 rates, Vctrl {lowest:.3f} to {highest:.3f} V, first pulse up to "
               f"{longest * 1e9:.2f} ns, clock good at most {slowest} cycles after release")
    dut._log.info(f"{name}: {summary}, {len(failed)} of {checks} checks failed, {len(listed)} listed misses")
    for line in failed:
        dut._log.info(f"FAIL: {line}")
    for line in listed:
        dut._log.info(f"listed miss (release_vctrl_window): {line}")
    record(name, checks, failed, listed, outside, summary)
    assert not failed, f"{len(failed)} of {checks} checks failed: {'; '.join(failed[:5])}"
