#!/usr/bin/env python3
"""Preset level after clock good"""

import argparse
import json
import math
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTS = ROOT / "tests" / "logic"
FOLDER = ROOT / "build" / "preset_level"
PERIOD_US = 0.02
REST_MV = 0.1
REST_CYCLES = 10
LOCK_LIMIT = 2000
COUNTS = {"product": {}, "deck": {"BIAS_WAIT": 8, "LOCK_CYCLES": 16}}
RATES = {600: 0, 700: 1, 800: 2, 900: 3}
PLACE_NS = -0.627


def log(message):
    print(f"preset_level: {message}", flush=True)


# Loop from reset release, when the simulator imports this file
if __name__ != "__main__":
    import cocotb
    from cocotb.triggers import RisingEdge
    from plant import CTRL, Plant, apb_write, ctrl_word, load_parameters, release_reset, target_window

    class PlacedPlant(Plant):
        """The plant with fb moved to a set phase at the first comparison, as the whole deck places its reference."""

        place = None

        def step(self):
            # Place fb as the PFD first compares
            pins = [self.read(name) for name in ("preset", "enable", "pd")]
            if self.place is not None and pins == [0, 1, 0]:
                self.loop.phase = self.place
                self.place = None

            # Keep the phase, C1 and vctrl at this ref edge, before the cycle runs
            self.edge = {"phase": self.loop.phase, "c1": self.loop.vzero, "vctrl": self.loop.vctrl}
            super().step()

    @cocotb.test()
    async def preset_level(dut):
        params = load_parameters("tt")
        rate = int(os.environ["CANLUME_PRESET_RATE"])
        after = int(os.environ["CANLUME_PRESET_AFTER"])
        label = os.environ["CANLUME_PRESET_LABEL"]
        place = os.environ.get("CANLUME_PRESET_PLACE")
        records = []

        def watch(cycle, state):
            records.append(dict(plant.edge, cycle=cycle, clock_good=state["clock_good"], band=state["band"],
                                preset=state["preset"], enable=state["enable"]))
            if cycle % 200 == 0:
                dut._log.info(f"{label}: cycle {cycle}, preset {state['preset']}, enable {state['enable']}, "
                              f"clock good {state['clock_good']}, band {state['band']}, "
                              f"C1 {plant.loop.vzero * 1e3:.3f} mV, phase {state['phase'] * 1e12:+.1f} ps")

        dut.rst_n.value = 0
        plant = PlacedPlant(dut, params)
        plant.place = float(place) if place else None
        plant.watchers.append(watch)
        plant.start()
        await release_reset(dut)
        released = plant.cycles
        await apb_write(dut, CTRL, ctrl_word(rate=rate))

        # Wait for clock good, then run on a fixed count of cycles
        good = None
        for _ in range(LOCK_LIMIT):
            await RisingEdge(dut.ref_clk)
            if plant.read("clock_good"):
                good = plant.cycles
                break
        if good is not None:
            dut._log.info(f"{label}: clock good {good - 1 - released} cycles after release, running {after} cycles on")
            for _ in range(after):
                await RisingEdge(dut.ref_clk)
        await RisingEdge(dut.ref_clk)
        lock_vctrl = None if good is None else target_window(params, rate, plant.read("band"))
        with open(os.environ["CANLUME_PRESET_OUT"], "w") as handle:
            json.dump({"released": released, "records": records, "vmid": params.vmid,
                       "lock_vctrl": None if lock_vctrl is None or math.isnan(lock_vctrl) else lock_vctrl,
                       "outside": plant.outside_text(), "outside_cycles": plant.outside_cycles,
                       "unknown": plant.unknown_text()}, handle)


# Build the logic with one count set
def build(name, counts):
    import logic
    from cocotb_tools.runner import get_runner

    folder = FOLDER / name
    folder.mkdir(parents=True, exist_ok=True)

    # Set the counts by defparam from a second root, since plant_top passes no parameters to the logic
    extra, build_args = [], ["-g2012"]
    if counts:
        override = folder / "counts.sv"
        lines = "".join(f"  defparam plant_top.dut.{key} = {value};\n" for key, value in counts.items())
        override.write_text(f"module preset_counts;\n{lines}endmodule\n")
        extra, build_args = [override], build_args + ["-s", "preset_counts"]

    log(f"{name}: building the logic with {describe(counts)}")
    runner = get_runner("icarus")
    runner.build(sources=logic.sources() + extra, hdl_toplevel="plant_top", build_args=build_args, build_dir=folder,
                 always=True, timescale=("1ns", "1ps"))
    return runner, folder


# Run the tt plant from reset release
def simulate(runner, folder, label, rate, after, place):
    for entry in (str(ROOT), str(TESTS), str(Path(__file__).resolve().parent)):
        if entry not in sys.path:
            sys.path.insert(0, entry)
    out = folder / f"{label}.json"
    out.unlink(missing_ok=True)
    where = "where the search leaves fb" if place is None else f"with fb placed {place * 1e9:+.3f} ns at the first comparison"
    log(f"{label}: running the tt plant at {(12 + 2 * rate) * 50} MHz, {where}")
    environment = {"CANLUME_PRESET_OUT": str(out), "CANLUME_PRESET_RATE": str(rate),
                   "CANLUME_PRESET_AFTER": str(after), "CANLUME_PRESET_LABEL": label}
    if place is not None:
        environment["CANLUME_PRESET_PLACE"] = repr(place)
    runner.test(test_module="preset_level", hdl_toplevel="plant_top", build_dir=folder, test_dir=folder,
                extra_env=environment, seed=1, results_xml=f"{label}.xml")
    if not out.is_file():
        raise SystemExit(f"preset_level: the {label} run wrote no records")
    return json.loads(out.read_text())


def describe(counts):
    return f"bias wait {counts.get('BIAS_WAIT', 64)} and lock count {counts.get('LOCK_CYCLES', 64)}"


def lock_limit():
    """The lock row's limit in seconds."""
    rows = tomllib.loads((ROOT / "signoff" / "canlume.limits.toml").read_text())["spec"]
    row = next((item for item in rows if item["name"] == "lock"), None)
    if row is None or row.get("unit") != "ps":
        raise SystemExit("preset_level: no lock row in ps in signoff/canlume.limits.toml")
    return row["max"] * 1e-12


# Figures of one run
def figures(name, run, limit):
    records = run["records"]
    released = run["released"]
    if run["unknown"]:
        raise SystemExit(f"preset_level: {name}: {run['unknown']}")
    good = next((index for index, item in enumerate(records) if item["cycle"] >= released and item["clock_good"]), None)
    if good is None:
        raise SystemExit(f"preset_level: {name}: clock good never rose within {LOCK_LIMIT} cycles of reset release")
    if len(records) - good < 4 * REST_CYCLES:
        raise SystemExit(f"preset_level: {name}: the run stopped {len(records) - good} cycles after clock good")

    # Take C1's rest as the mean of the last ten edges
    rest = sum(item["c1"] for item in records[-REST_CYCLES:]) / REST_CYCLES
    spread = max(abs(item["c1"] - rest) for item in records[-REST_CYCLES:])
    if spread >= REST_MV / 10 * 1e-3:
        raise SystemExit(f"preset_level: {name}: C1 still moves {spread * 1e3:.3f} mV over the last ten cycles, "
                         "so the run is too short for a rest value")

    # Find the last edge on which C1 lay 0.1 mV or more from rest
    last_out = max((index for index, item in enumerate(records) if abs(item["c1"] - rest) >= REST_MV * 1e-3),
                   default=good - 1)
    if last_out >= len(records) - 2 * REST_CYCLES:
        raise SystemExit(f"preset_level: {name}: C1 never came within {REST_MV} mV of rest in the run")
    at_rest = max(last_out + 1, good)

    # Find the last edge on which the phase lay at the lock limit or past it
    last_wide = max((index for index, item in enumerate(records) if abs(item["phase"]) >= limit), default=good - 1)
    if last_wide >= len(records) - 2 * REST_CYCLES:
        raise SystemExit(f"preset_level: {name}: the phase never stayed inside {limit * 1e12:.0f} ps in the run")
    inside = max(last_wide + 1, good)
    window = records[good:good + REST_CYCLES]
    closing = next((item for item in records[released:good] if not item["preset"] and item["enable"]), None)
    if closing is None:
        raise SystemExit(f"preset_level: {name}: no comparison before clock good")
    return {
        "band": records[good]["band"],
        "lock_vctrl": run["lock_vctrl"],
        "vmid": run["vmid"],
        "closed_phase": closing["phase"],
        "good_after_closing_us": (records[good]["cycle"] - closing["cycle"]) * PERIOD_US,
        "good_us": (records[good]["cycle"] - released) * PERIOD_US,
        "phase": records[good]["phase"],
        "peak_ten": max(abs(item["phase"]) for item in window),
        "c1_offset": records[good]["c1"] - rest,
        "vctrl_offset": records[good]["vctrl"] - sum(item["vctrl"] for item in records[-REST_CYCLES:]) / REST_CYCLES,
        "rest": rest,
        "rest_after_us": (records[at_rest]["cycle"] - records[good]["cycle"]) * PERIOD_US,
        "inside_after_us": (records[inside]["cycle"] - records[good]["cycle"]) * PERIOD_US,
        "end_phase": records[-1]["phase"],
        "outside": run["outside"],
        "outside_cycles": run["outside_cycles"],
    }


def main():
    parser = argparse.ArgumentParser(description="C1 and the phase at clock good with the product's and the deck's counts.")
    parser.add_argument("--rate", type=int, default=600, choices=sorted(RATES), help="output rate in MHz")
    parser.add_argument("--after", type=int, default=500, help="reference cycles run after clock good")
    parser.add_argument("--counts", choices=["both", *COUNTS], default="both")
    parser.add_argument("--place", type=float, action="append",
                        help="fb phase at the first comparison in ns, negative when early; repeat for more runs "
                             f"(default {PLACE_NS}, the whole deck's at 600 MHz)")
    args = parser.parse_args()
    limit = lock_limit()
    places = [None] + [value * 1e-9 for value in (args.place or [PLACE_NS])]

    # Run each count set where the search leaves fb and at each placement
    results = {}
    for name, counts in COUNTS.items():
        if args.counts not in ("both", name):
            continue
        runner, folder = build(name, counts)
        for place in places:
            label = name if place is None else f"{name}_fb{place * 1e9:+.3f}ns"
            found = figures(label, simulate(runner, folder, label, RATES[args.rate], args.after, place), limit)
            results[label] = dict(found, counts=describe(counts))
            log(f"{label}: band {found['band']}, fb {found['closed_phase'] * 1e9:+.3f} ns at the first comparison, "
                f"clock good {found['good_after_closing_us']:.3f} us after it, "
                f"C1 at rest {found['rest_after_us']:.3f} us after clock good, {found['outside']}")
            if found["outside_cycles"]:
                raise SystemExit(f"preset_level: {label}: the plant ran outside its measured tables")

    # Print the figures of every run
    print(f"rate_mhz = {args.rate}")
    for label, found in results.items():
        print(f"{label}_counts = {found['counts']}")
        print(f"{label}_band = {found['band']}")
        if found["lock_vctrl"] is not None:
            print(f"{label}_lock_above_vmid_mv = {(found['lock_vctrl'] - found['vmid']) * 1e3:.2f}")
        print(f"{label}_first_phase_ns = {found['closed_phase'] * 1e9:+.3f}")
        print(f"{label}_clock_good_after_closing_us = {found['good_after_closing_us']:.3f}")
        print(f"{label}_clock_good_after_release_us = {found['good_us']:.3f}")
        print(f"{label}_phase_at_clock_good_ps = {found['phase'] * 1e12:+.1f}")
        print(f"{label}_peak_phase_ten_cycles_ps = {found['peak_ten'] * 1e12:.1f}")
        print(f"{label}_c1_from_rest_mv = {found['c1_offset'] * 1e3:+.3f}")
        print(f"{label}_vctrl_from_rest_mv = {found['vctrl_offset'] * 1e3:+.3f}")
        print(f"{label}_c1_rest_v = {found['rest']:.5f}")
        print(f"{label}_rest_after_clock_good_us = {found['rest_after_us']:.3f}")
        print(f"{label}_phase_inside_{limit * 1e12:.0f}ps_after_clock_good_us = {found['inside_after_us']:.3f}")
        print(f"{label}_phase_at_end_ps = {found['end_phase'] * 1e12:+.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
