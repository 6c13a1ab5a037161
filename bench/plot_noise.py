#!/usr/bin/env python3
"""Phase noise plot"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = {
    "ring": "ring",
    "filter_resistor": "filter resistor",
    "vtoi_amplifier": "V-to-I amplifier",
    "vtoi_sense": "V-to-I sense devices",
    "fixed_current": "fixed current mirror",
    "bias_cell": "bias cell",
    "other_input": "other at the input",
    "pump": "charge pump",
}


def main():
    parser = argparse.ArgumentParser(description="Plot the phase noise estimate by source.")
    parser.add_argument("data", help="estimate.json written by bench/jitter.py")
    parser.add_argument("png")
    parser.add_argument("--title", default="Phase noise at 900 MHz, estimate from the schematic")
    args = parser.parse_args()

    # Read the curves
    path = Path(args.data)
    if not path.is_file():
        print(f"plot_noise: no data file {path}", file=sys.stderr)
        return 1
    data = json.loads(path.read_text())
    curves = data["curves"]
    freq = np.asarray(curves["freq"], dtype=float)
    shares = data["sources_ps"]
    print(f"plot_noise: {len(shares)} sources, {data['jitter_ps']:.2f} ps in all", flush=True)

    # Draw each source, the total and the free-running ring
    figure, axes = plt.subplots(figsize=(7.5, 4.6), dpi=80)
    for name, share in sorted(shares.items(), key=lambda item: -item[1]):
        axes.semilogx(freq, curves[name], linewidth=1.2, label=f"{LABELS.get(name, name)}, {share:.2f} ps")
    axes.semilogx(freq, curves["total"], color="black", linewidth=2, label=f"total, {data['jitter_ps']:.2f} ps")
    axes.semilogx(freq, curves["ring_free"], color="grey", linestyle="--", linewidth=1, label="ring free-running")
    for edge in (10e3, 25e6):
        axes.axvline(edge, color="grey", linewidth=0.6, linestyle=":")

    # Label the axes
    top = np.ceil(np.max(curves["total"]) / 10) * 10 + 20
    axes.set_ylim(top - 110, top)
    axes.set_xlim(freq[0], freq[-1])
    axes.set_xlabel("Offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(args.title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"plot_noise: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
