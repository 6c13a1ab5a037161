#!/usr/bin/env python3
"""PFD into pump with fb from the divider"""

import argparse
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import rundeck  # noqa: E402
from measure.charge import pair_edges, window_charge  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.table import read_table  # noqa: E402

DECK = Path(__file__).resolve().parent / "pfd_divider.sp"
PERIOD = 20e-9
FIRST_FB = 85e-9
PRE_REF = 30e-9
FIT = 80e-12
SETTLE = 4

LOADS = {
    "filter": "xfilter vctrl 0 canlume_filter\nxcwvctrl vctrl 0 cparasitic c=40f\n",
    "held": "rhold vctrl held 10\nvctrlhold held 0 {vhold}\n.param vhold=0.6\n",
}


def run(corner, folder, divider, load, params):
    """One transient of the deck with its divider and vctrl load. Returns the waveform columns."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(divider, folder / "canlume_divn.spice")
    (folder / "divider.inc").write_text(".include canlume_divn.spice\n")
    (folder / "load.inc").write_text(LOADS[load])
    rundeck.run(DECK, corner, folder, params=params)
    return read_table(folder / "pfd_divider.txt")


def edge_time(t, v, vdd, low, high):
    """Mean 20 to 80 % time of the rising edges of v."""
    start = crossings(t, v, low * vdd, "rise")
    stop = crossings(t, v, high * vdd, "rise")
    stop = stop[stop > start[0]]
    before = start[np.searchsorted(start, stop) - 1]
    return float(np.mean(stop - before))


def main():
    parser = argparse.ArgumentParser(description="Charge a cycle against phase error, fb from the divider.")
    parser.add_argument("--corner", default="tt", choices=sorted(rundeck.corners()))
    parser.add_argument("--divider", default=str(rundeck.ROOT / "netlist" / "canlume_divn.spice"))
    parser.add_argument("--load", default="filter", choices=sorted(LOADS))
    parser.add_argument("--cycles", type=int, default=15)
    parser.add_argument("--step", type=float, default=10e-12, help="phase step a cycle, s")
    parser.add_argument("--start", type=float, default=-100e-12, help="phase of the first compared cycle, s")
    parser.add_argument("--folder", required=True)
    args = parser.parse_args()
    folder = Path(args.folder)
    vdd = rundeck.corners()[args.corner]["vdd"]

    # find the divider's fb edges and the reference chain's delay
    print(f"pfd_divider: {args.corner}, {args.load}, placement run", flush=True)
    wave = run(args.corner, folder / "place", args.divider, args.load, [("tref", PRE_REF), ("stop", 95e-9)])
    t = wave["scale"]
    fb = crossings(t, wave["v(fb)"], vdd / 2, "rise")
    ref = crossings(t, wave["v(ref)"], vdd / 2, "rise")
    first = fb[fb > FIRST_FB][0]
    tref = PRE_REF + (first - args.start) - ref[0]

    # sweep the phase one step a cycle
    stop = tref + (args.cycles + 0.5) * PERIOD
    print(f"pfd_divider: {args.corner}, {args.load}, {args.cycles} cycles from {args.start * 1e12:.0f} ps", flush=True)
    params = [("tref", f"{tref:.6e}"), ("step", f"{args.step:.6e}"), ("stop", f"{stop:.6e}")]
    wave = run(args.corner, folder / "sweep", args.divider, args.load, params)
    t, current = wave["scale"], wave["i(vmeter)"]
    ref = crossings(t, wave["v(ref)"], vdd / 2, "rise")
    fb = crossings(t, wave["v(fb)"], vdd / 2, "rise")
    ref = ref[ref > tref - 1e-9]
    if ref.size < args.cycles:
        raise SystemExit(f"pfd_divider: expected {args.cycles} reference edges, found {ref.size}")
    phase = pair_edges(ref, fb, PERIOD)
    charge = np.array([window_charge(t, current, edge - PERIOD / 2, min(edge + PERIOD / 2, t[-1])) for edge in ref])

    # fit the charge through zero, leaving out the cycles in which the pump settles after enable
    for index, (value, amount) in enumerate(zip(phase, charge)):
        print(f"cycle {index}: phase {value * 1e12:8.2f} ps, charge {amount * 1e15:8.3f} fC")
    near = (np.abs(phase) <= FIT) & (np.arange(phase.size) >= SETTLE)
    if near.sum() < 4:
        raise SystemExit(f"pfd_divider: only {near.sum()} cycles within {FIT * 1e12:.0f} ps of zero")
    slope, intercept = np.polyfit(phase[near], charge[near], 1)
    print(f"fit_points = {near.sum()}")
    print(f"slope_ua = {slope * 1e6:.3f}")
    print(f"zero_charge_phase_ps = {-intercept / slope * 1e12:.2f}")
    print(f"ref_edge_2080_ps = {edge_time(t, wave['v(ref)'], vdd, 0.2, 0.8) * 1e12:.1f}")
    print(f"fb_edge_2080_ps = {edge_time(t, wave['v(fb)'], vdd, 0.2, 0.8) * 1e12:.1f}")
    print(f"vctrl_min_mv = {wave['v(vctrl)'][t > tref].min() * 1e3:.2f}")
    print(f"vctrl_max_mv = {wave['v(vctrl)'][t > tref].max() * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
