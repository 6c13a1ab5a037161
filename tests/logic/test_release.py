"""Loop release at every fb phase"""

import json
import os
from pathlib import Path

import cocotb
import model
from cocotb.triggers import RisingEdge

from plant import CTRL, PERIOD_PS, ROOT, Plant, apb_write, ctrl_word, divide_ratio, load_parameters, release_reset

LOCK_LIMIT = 1000
WINDOW = (0.40, 0.80)
OUTSIDE_LIST = Path(os.environ.get("CANLUME_RELEASE_LIST", ROOT / "tests" / "cases" / "release_outside.json"))

# A listed release that takes vctrl beyond these figures still fails
LISTED_REACH = (0.365, 0.875)

# Sixteen phases over the period, and both sides of the rising and the falling reference edge
PHASES = sorted([round((index + 0.5) * PERIOD_PS / 16) for index in range(16)] + [200, 9800, 10200, 19800])

# Run one corner on the model bench's own parameters, or every committed plant
MODEL_PARAMS = os.environ.get("CANLUME_RELEASE_PARAMS")
CORNERS = [os.environ.get("CANLUME_RELEASE_CORNER", "tt")] if MODEL_PARAMS else ["tt", "ss", "ff"]
SOURCE = "model_bench" if MODEL_PARAMS else "logic_bench"


def record(name, checks, failed, listed, outside, outside_text, sweep):
    """Append the case's result where the logic bench reads it."""
    path = os.environ.get("CANLUME_LOGIC_RESULTS")
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps({"case": name, "checks": checks, "failures": len(failed), "failed": failed,
                                     "listed": listed, "outside": outside, "outside_text": outside_text,
                                     "outside_expected": False, "sweep": sweep}) + "\n")


def case_key(rate_mhz, phase_ps):
    return f"{rate_mhz} MHz, fb {phase_ps / 1000:.2f} ns"


def listed_releases(path, source, corner):
    """The releases known to leave the window for one source and corner, keyed by case_key.

    A missing file, source or corner raises, so that the sweep cannot
    pass on an empty list.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"release list {path} is missing")
    entries = json.loads(path.read_text())[source][corner]
    return {case_key(entry["rate_mhz"], entry["phase_ps"]): entry for entry in entries}


def wrong_way(first):
    """Whether the PFD's first comparison paired fb with a reference edge other than its nearest.

    An enable that rises half a period before the compared reference edge
    lets through fb edges up to half a period early, and up to half a
    period late plus the amount by which the fb period exceeds the
    reference period, since the first fb edge after enable can come no
    sooner. Preset falls half a period before enable, so its order leaves
    the bound as it is.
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
@cocotb.parametrize(corner=CORNERS)
async def release_sweep(dut, corner):
    name = f"release_sweep/corner={corner}"
    params = model.Parameters.from_json(MODEL_PARAMS) if MODEL_PARAMS else load_parameters(corner)
    known = listed_releases(OUTSIDE_LIST, SOURCE, corner)
    checks, failed, listed, leaving = 0, [], [], []
    plant = None
    outside = 0
    lowest, highest, longest = (1.0, ""), (0.0, ""), (0.0, "")
    slowest = 0
    for rate in range(4):
        rate_mhz = divide_ratio(rate) * 50
        for phase in PHASES:
            plant, first, good = await release(dut, params, rate, phase, plant)
            key = case_key(rate_mhz, phase)
            label = f"{key} after the reference"
            checks += 4
            if first is None:
                failed.append(f"{label}: the PFD was never enabled")
                continue
            compared, nearest = first["compared"], first["nearest"]
            low, high = plant.loop.extremes
            lowest = min(lowest, (low, key))
            highest = max(highest, (high, key))
            longest = max(longest, (abs(compared), key))
            direction = "up" if compared > 0 else "down"
            fall = ("no fall of preset seen before the comparison" if first["preset_ps"] is None
                    else f"preset fell {-first['preset_ps'] / 1000:.2f} ns before the comparison")
            text = (f"{label}: {fall}, enable at {first['enable_ps'] / 1000:.2f} ns, first pulse {direction} "
                    f"{abs(compared) * 1e9:.2f} ns, Vctrl {low:.3f} to {high:.3f} V, clock good after {good} cycles")
            dut._log.info(text)

            # Judge the first pulse, Vctrl up to clock good and the tables
            if first["preset_held"]:
                failed.append(f"{label}: preset was still high when the first pulse started, so the pulse never "
                              f"reached the loop ({fall})")
            elif wrong_way(first):
                failed.append(f"{label}: first pulse {direction} for {abs(compared) * 1e9:.2f} ns, where the nearest "
                              f"fb edge is {nearest * 1e9:+.2f} ns from the reference")
            if not WINDOW[0] <= low <= high <= WINDOW[1]:
                leaving.append({"rate_mhz": rate_mhz, "phase_ps": phase, "vctrl_v": [round(low, 4), round(high, 4)]})
                miss = (f"{label}: Vctrl {low:.3f} to {high:.3f} V before clock good, outside "
                        f"{WINDOW[0]:.2f} to {WINDOW[1]:.2f} V")
                if key not in known:
                    failed.append(f"{miss}, not in {OUTSIDE_LIST.name}")
                elif not LISTED_REACH[0] <= low <= high <= LISTED_REACH[1]:
                    failed.append(f"{miss}, listed but beyond {LISTED_REACH[0]:.3f} to {LISTED_REACH[1]:.3f} V")
                else:
                    listed.append(miss)
            if good is None:
                failed.append(f"{label}: no clock good within {LOCK_LIMIT} cycles of reset")
            else:
                slowest = max(slowest, good)
            outside += plant.outside_cycles
            if plant.outside_cycles or plant.unknown_count:
                failed.append(f"{label}: {plant.outside_text()}, {plant.unknown_text() or 'no X or Z read'}")
    if plant is not None:
        plant.stop()

    # Name the listed releases that stayed inside
    inside = sorted(set(known) - {case_key(entry["rate_mhz"], entry["phase_ps"]) for entry in leaving})
    summary = (f"{len(PHASES)} phases at 4 rates, Vctrl {lowest[0]:.3f} to {highest[0]:.3f} V, first pulse up to "
               f"{longest[0] * 1e9:.2f} ns, clock good at most {slowest} cycles after release, "
               f"{len(leaving)} of {4 * len(PHASES)} releases outside {WINDOW[0]:.2f} to {WINDOW[1]:.2f} V")
    dut._log.info(f"{name} ({SOURCE}): {summary}, {len(failed)} of {checks} checks failed, {len(listed)} listed misses")
    dut._log.info(f"lowest Vctrl at {lowest[1]}, highest at {highest[1]}, longest first pulse at {longest[1]}")
    for line in failed:
        dut._log.info(f"FAIL: {line}")
    for line in listed:
        dut._log.info(f"listed miss (release_vctrl_window): {line}")
    for key in inside:
        dut._log.info(f"listed release now inside the window: {key}")
    sweep = {"source": SOURCE, "corner": corner, "releases": 4 * len(PHASES), "leaving": leaving,
             "inside_listed": inside, "vctrl_low": list(lowest), "vctrl_high": list(highest),
             "first_pulse": [longest[0], longest[1]], "clock_good_cycles": slowest}
    record(name, checks, failed, listed, outside, summary, sweep)
    assert not failed, f"{len(failed)} of {checks} checks failed: {'; '.join(failed[:5])}"
