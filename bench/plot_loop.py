#!/usr/bin/env python3
"""Lock transient plot"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plot Vctrl and the phase error of a whole-loop run.")
    parser.add_argument("wave", help="loop_wave.txt of a loop run")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--title", default="Lock transient")
    parser.add_argument("--step", help="step_response.txt of the same run, to draw the model beside it")
    args = parser.parse_args()

    # Read the run
    table = measure.read_table(args.wave)
    t = table["scale"]
    ref = measure.crossings(t, table["v(ref)"], args.vdd / 2)
    fb = measure.crossings(t, table["v(fb)"], args.vdd / 2)
    times, errors = measure.phase_error_series(ref, fb)

    # Draw Vctrl over the phase error
    panels = 3 if args.step else 2
    figure, axes = plt.subplots(panels, 1, figsize=(7, 2.5 * panels), dpi=80)
    top, bottom = axes[0], axes[1]
    bottom.sharex(top)
    step = max(1, len(t) // 20000)
    top.plot(t[::step] * 1e6, table["v(vctrl)"][::step], linewidth=0.8)
    top.set_ylabel("Vctrl (V)")
    top.set_title(args.title)
    top.grid(True, alpha=0.3)
    bottom.plot(times * 1e6, errors * 1e12, marker=".", markersize=3, linewidth=0.8)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)

    # Draw the step response beside the model's
    if args.step:
        response = measure.read_table(args.step)
        names = [name for name in response if name != "scale"]
        run, model = names[1], names[3]
        axes[2].plot(response[names[0]] * 1e9, response[run] * 1e12, marker=".", markersize=3, linewidth=0.8,
                     label=run.removesuffix("_s").replace("_", " "))
        axes[2].plot(response[names[2]] * 1e9, response[model] * 1e12, marker=".", markersize=3, linewidth=0.8, label="model")
        axes[2].axhspan(-20, 20, color="grey", alpha=0.2)
        axes[2].set_ylabel("error from static (ps)")
        axes[2].set_xlabel("time after the 1 ns step (ns)")
        axes[2].legend()
        axes[2].grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"plot_loop: wrote {args.png} ({len(times)} reference cycles, last error {np.mean(errors[-10:]) * 1e12:.1f} ps)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
