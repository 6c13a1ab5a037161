#!/usr/bin/env python3
"""Oscillator tuning table"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import band_figures, crossings, read_table, window_frequency  # noqa: E402

VCTRL = (0.45, 0.525, 0.6, 0.675, 0.75)
BANDS = 32


def supply_current(columns):
    """Current drawn from the oscillator's own supply, positive, in A."""
    for name in ("i(vvco)", "vvco#branch"):
        if name in columns:
            return -columns[name]
    return None


def main():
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
    count = len(VCTRL) * BANDS
    if len(starts) < count or len(stops) < count:
        raise SystemExit(f"osc_post: found {len(starts)} windows, expected {count}")
    print(f"found {count} segments")

    # measure each segment
    edges = crossings(time, osc, 0.5 * (osc.max() + osc.min()), "rise")
    table = np.zeros((BANDS, len(VCTRL)))
    drawn = np.zeros((BANDS, len(VCTRL)))
    for index in range(count):
        point, band = divmod(index, BANDS)
        table[band, point] = window_frequency(edges, starts[index], stops[index]) / 1e6
        if current is not None:
            inside = (time >= starts[index]) & (time <= stops[index])
            drawn[band, point] = np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]) * 1e3

    # write the tuning table
    with open(folder / "osc_table.csv", "w") as handle:
        handle.write("band,vctrl,mhz,ma\n")
        for band in range(BANDS):
            for point, vctrl in enumerate(VCTRL):
                handle.write(f"{band},{vctrl},{table[band, point]:.2f},{drawn[band, point]:.3f}\n")
    print(f"wrote {folder / 'osc_table.csv'}")

    # report the figures
    figures = band_figures(table)
    middle = VCTRL.index(0.6)
    steps = table[1:, middle] / table[:-1, middle] - 1
    span = (table[:, -1] - table[:, 0]) / table[:, middle] / (VCTRL[-1] - VCTRL[0])
    print(f"low_mhz = {figures['low_mhz']:.2f}")
    print(f"high_mhz = {figures['high_mhz']:.2f}")
    print(f"overlap_pct = {figures['overlap_pct']:.2f}")
    print(f"worst_pair = {figures['worst_pair']}")
    print(f"step_max_pct = {steps.max() * 100:.2f}")
    print(f"kvco_per_f_min = {span.min():.3f}")
    print(f"kvco_per_f_max = {span.max():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
