#!/usr/bin/env python3
"""Tuning curve plot"""

import argparse
import csv
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plot f(Vctrl) of every band from an osc_table.csv.")
    parser.add_argument("table", help="osc_table.csv of an osc_model.sp run (make tuning)")
    parser.add_argument("png")
    parser.add_argument("--title", default="Tuning curves")
    args = parser.parse_args()

    # Read the table
    curves = defaultdict(list)
    with open(args.table) as handle:
        for row in csv.DictReader(handle):
            curves[int(row["band"])].append((float(row["vctrl"]), float(row["mhz"])))
    if len(curves) < 2:
        raise SystemExit(f"plot_tuning: {args.table} holds fewer than two bands")

    # refuse the row bench's two-point table, whose straight lines would pass for curves
    points = min(len(curve) for curve in curves.values())
    if points < 3:
        raise SystemExit(f"plot_tuning: {args.table} has {points} Vctrl points a band, draw from osc_model.sp's table (make tuning)")

    # Draw one curve a band, with the four rates
    figure, axes = plt.subplots(figsize=(7, 5), dpi=80)
    colours = plt.cm.viridis([band / (len(curves) - 1) for band in sorted(curves)])
    for colour, band in zip(colours, sorted(curves)):
        points = sorted(curves[band])
        axes.plot([volt for volt, _ in points], [mhz for _, mhz in points], color=colour, linewidth=1)
    for rate in (600, 700, 800, 900):
        axes.axhline(rate, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("Vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(args.title)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"plot_tuning: wrote {args.png} ({len(curves)} bands)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
