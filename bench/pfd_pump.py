#!/usr/bin/env python3
"""PFD into charge pump"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import rundeck  # noqa: E402
from measure.charge import mean_current, pair_edges, phase_curve, window_charge  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.table import read_table  # noqa: E402

DECK = Path(__file__).resolve().parent / "pfd_pump.sp"
PERIOD = 20e-9
FIRST = 10e-9
LONG = 4e-9
SWEEP = np.round(np.concatenate((np.arange(-200, -40, 40), np.arange(-40, 41, 10), np.arange(80, 201, 40))), 6) * 1e-12
LEVELS = (0.6, 0.45, 0.75)

# limits of the curve, in units of Icp
SLOPE_TOLERANCE = 0.2
LEAST_GAIN = 0.5


def schedule(sweep):
    """Phase error of each reference cycle, and the cycles to read.

    Zero phase comes first, then the sweep one cycle a point, then zero
    phase again, and one long up and one long down pulse for Icp last, so
    their recovery disturbs no cycle that is read.
    """
    phases = [0, 0, 0] + list(sweep) + [0, 0, LONG, 0, -LONG]
    last = len(phases)
    marks = {"zero": [2, last - 4], "up": last - 3, "down": last - 1}
    marks["sweep"] = list(range(3, 3 + len(sweep)))
    return phases, marks


def feedback_source(phases):
    """PWL source with one 9.5 ns pulse a reference cycle, at its phase error."""
    points = ["0 0"]
    for cycle, phase in enumerate(phases):
        edge = FIRST + cycle * PERIOD + phase
        points += [f"{edge:.6e} 0", f"{edge + 50e-12:.6e} {{vdd}}", f"{edge + 9.5e-9:.6e} {{vdd}}", f"{edge + 9.55e-9:.6e} 0"]
    return "vfb fbsource 0 pwl(" + " ".join(points) + ")\n"


def run_level(corner, folder, level, phases):
    """One transient with vctrl held at level. Returns the waveform columns."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fb_edges.inc").write_text(feedback_source(phases))
    stop = FIRST + len(phases) * PERIOD
    rundeck.run(DECK, corner, folder, params=[("vhold", level), ("stop", f"{stop:.6e}")])
    return read_table(folder / "pfd_pump.txt")


def cycles(wave, vdd, count):
    """Reference edges, phase errors, charge and reset pulse of every cycle."""
    t = wave["scale"]
    current = wave["i(vmeter)"]
    half = vdd / 2
    ref = crossings(t, wave["v(ref)"], half, "rise")
    fb = crossings(t, wave["v(fb)"], half, "rise")
    if ref.size != count or fb.size != count:
        raise RuntimeError(f"expected {count} reference and fb edges, found {ref.size} and {fb.size}")
    phase = pair_edges(ref, fb, PERIOD)
    charge = np.array([window_charge(t, current, edge - PERIOD / 2, edge + PERIOD / 2) for edge in ref])

    # take the width of the lagging output
    up_rise, up_fall = crossings(t, wave["v(up)"], half, "rise"), crossings(t, wave["v(up)"], half, "fall")
    dn_rise, dn_fall = crossings(t, wave["v(dn)"], half, "rise"), crossings(t, wave["v(dn)"], half, "fall")
    if not (up_rise.size == up_fall.size == dn_rise.size == dn_fall.size == count):
        raise RuntimeError(f"expected {count} up and dn pulses, found {up_rise.size} up and {dn_rise.size} dn")
    width = np.minimum(up_fall - up_rise, dn_fall - dn_rise)
    return ref, phase, charge, width


def main():
    parser = argparse.ArgumentParser(description="PFD driving the pump: charge a cycle against phase error.")
    parser.add_argument("--corner", default="tt", choices=sorted(rundeck.corners()))
    parser.add_argument("--folder")
    args = parser.parse_args()
    folder = Path(args.folder or rundeck.ROOT / "build" / "pfdpump" / args.corner)
    vdd = rundeck.corners()[args.corner]["vdd"]
    failed = []

    # run the sweep and Icp at each vctrl level
    for level in LEVELS:
        phases, marks = schedule(SWEEP)
        print(f"pfdpump: {args.corner}, vctrl {level} V, {len(phases)} cycles", flush=True)
        wave = run_level(args.corner, folder / f"vctrl_{level:.2f}", level, phases)
        ref, phase, charge, width = cycles(wave, vdd, len(phases))
        t, current = wave["scale"], wave["i(vmeter)"]
        tag = f"{round(level * 100):03d}"

        # take Icp from the long pulses
        up_edge, down_edge = ref[marks["up"]], ref[marks["down"]] - LONG
        icp_up = mean_current(t, current, up_edge + 1.5e-9, up_edge + 3.5e-9)
        icp_down = -mean_current(t, current, down_edge + 1.5e-9, down_edge + 3.5e-9)
        icp = (icp_up + icp_down) / 2
        print(f"icp_up_ua_{tag} = {icp_up * 1e6:.3f}")
        print(f"icp_dn_ua_{tag} = {icp_down * 1e6:.3f}")
        print(f"icp_ua_{tag} = {icp * 1e6:.3f}")
        if min(icp_up, icp_down) <= 0:
            failed.append(f"pump current not positive at {level} V")
            continue

        # read zero phase twice
        first, again = marks["zero"]
        zero = charge[first]
        reset = width[first]
        print(f"q_zero_fc_{tag} = {zero * 1e15:.3f}")
        print(f"q_zero_repeat_fc_{tag} = {charge[again] * 1e15:.3f}")
        print(f"phase_zero_ps_{tag} = {phase[first] * 1e12:.2f}")
        print(f"reset_ps_{tag} = {reset * 1e12:.1f}")
        print(f"offset_ps_{tag} = {-zero / icp * 1e12:.2f}")
        print(f"charge_mismatch_pct_{tag} = {zero / (icp * reset) * 100:.2f}")

        # read the sweep
        read = marks["sweep"]
        for nominal, value in zip(SWEEP, charge[read]):
            print(f"q_fc_{tag}_at_{'m' if nominal < 0 else 'p'}{abs(nominal) * 1e12:03.0f}ps = {value * 1e15:.3f}")
        figures = phase_curve(phase[read], charge[read], icp)
        print(f"slope_ua_{tag} = {figures['slope'] * 1e6:.3f}")
        print(f"slope_ratio_{tag} = {figures['slope_ratio']:.4f}")
        print(f"least_gain_{tag} = {figures['least_gain']:.4f}")
        print(f"greatest_gain_{tag} = {figures['greatest_gain']:.4f}")
        print(f"monotonic_{tag} = {int(figures['monotonic'])}")
        if not figures["monotonic"]:
            failed.append(f"charge does not rise with phase error everywhere at {level} V")
        if figures["least_gain"] < LEAST_GAIN:
            failed.append(f"dead zone at {level} V: least local slope {figures['least_gain']:.3f} of Icp")
        if abs(figures["slope_ratio"] - 1) > SLOPE_TOLERANCE:
            failed.append(f"slope through zero {figures['slope_ratio']:.3f} of Icp at {level} V")

    for reason in failed:
        print(f"pfdpump: FAIL {reason}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
