#!/usr/bin/env python3
"""Oscillator tuning table"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import band_figures, crossings, read_table  # noqa: E402
from measure.edges import paired_frequency  # noqa: E402
from measure.vco import band_codes, tuning_table  # noqa: E402
from osc_deck import BANDS, BITS, DECKS  # noqa: E402


def supply_current(columns):
    """Current drawn from the oscillator's own supply, positive, in A."""
    for name in ("i(vvco)", "vvco#branch"):
        if name in columns:
            return -columns[name]
    return None


def average(time, value, start, stop):
    """Mean of value over [start, stop], interpolated at both ends."""
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return np.trapezoid(values, times) / (stop - start)


def main():
    parser = argparse.ArgumentParser(description="Read the tuning table from an oscillator bench's osc_wave.txt in $SIGNOFF_DIR.")
    parser.add_argument("--model", action="store_true", help="the wave comes from osc_model.sp, not osc.sp")
    parser.add_argument("--codes", help="comma list of the band codes that the deck steps through, all by default")
    parser.add_argument("--points", help="comma list of the deck's Vctrl points, its own by default")
    args = parser.parse_args()
    deck = "osc_model.sp" if args.model else "osc.sp"
    _, points, _ = DECKS[deck]
    points = [float(value) for value in args.points.split(",")] if args.points else list(points)
    codes = [int(value) for value in args.codes.split(",")] if args.codes else list(range(BANDS))
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "osc_wave.txt"
    print(f"reading {path}")
    columns = read_table(path)
    time = columns["scale"]
    osc = columns["v(osc)"]
    window = columns["v(window)"]
    current = supply_current(columns)

    # find the measurement windows
    starts = crossings(time, window, 0.5, "rise")
    stops = crossings(time, window, 0.5, "fall")
    count = len(points) * len(codes)
    if len(starts) != count or len(stops) != count or (stops <= starts).any():
        raise SystemExit(f"osc_post: found {len(starts)} window starts and {len(stops)} stops, expected the {count} windows of {deck}")
    print(f"found {count} segments")

    # read the band code and Vctrl in the middle of each window
    middle = 0.5 * (starts + stops)
    levels = [columns[f"v(band{index})"] for index in range(BITS)]
    bits = [np.interp(middle, time, level) for level in levels]
    read = band_codes(bits, min(level.min() for level in levels), max(level.max() for level in levels))
    stray = sorted(set(read.tolist()) - set(codes))
    if stray:
        raise SystemExit(f"osc_post: the wave steps through codes {stray}, which the deck does not list")
    rows = np.array([codes.index(code) for code in read])
    vctrl = np.interp(middle, time, columns["v(vctrl)"])

    # measure each window
    level = 0.5 * (osc.max() + osc.min())
    rises = crossings(time, osc, level, "rise")
    falls = crossings(time, osc, level, "fall")
    frequency = np.zeros(count)
    drawn = np.zeros(count)
    for index, (start, stop) in enumerate(zip(starts, stops)):
        frequency[index] = paired_frequency(rises, falls, start, stop) / 1e6
        if current is not None:
            # average the supply current over whole periods only
            inside = rises[(rises >= start) & (rises <= stop)]
            drawn[index] = average(time, current, inside[0], inside[-1]) * 1e3
    table = tuning_table(frequency, rows, vctrl, points, len(codes))
    supply = tuning_table(drawn, rows, vctrl, points, len(codes))

    # write the tuning table
    with open(folder / "osc_table.csv", "w") as handle:
        handle.write("band,vctrl,mhz,ma\n")
        for row, band in enumerate(codes):
            for point, voltage in enumerate(points):
                handle.write(f"{band},{voltage},{table[row, point]:.2f},{supply[row, point]:.3f}\n")
    print(f"wrote {folder / 'osc_table.csv'}")
    if len(codes) < BANDS or not {0.45, 0.75} <= set(points):
        print(f"osc_post: {len(codes)} of {BANDS} bands read at {len(points)} points, so the range figures are left out")
        return 0

    # report the range over the Vctrl window, the band step over every point read
    ends = [points.index(0.45), points.index(0.75)]
    figures = band_figures(table[:, ends])
    steps = table[1:] / table[:-1] - 1
    print(f"low_mhz = {figures['low_mhz']:.2f}")
    print(f"high_mhz = {figures['high_mhz']:.2f}")
    print(f"overlap_pct = {figures['overlap_pct']:.2f}")
    print(f"worst_pair = {figures['worst_pair']}")
    print(f"step_max_pct = {steps.max() * 100:.2f}")

    # report Kvco over frequency where the deck reads 0.6 V
    if 0.6 in points:
        middle = points.index(0.6)
        span = (table[:, ends[1]] - table[:, ends[0]]) / table[:, middle] / 0.3
        print(f"kvco_per_f_min = {span.min():.3f}")
        print(f"kvco_per_f_max = {span.max():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
