#!/usr/bin/env python3
"""Oscillator wake figures"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import crossings, read_table, window_frequency  # noqa: E402

WAKE = 200e-9
WAIT = 1.28e-6
WINDOW = 100e-9

# The decide window ends 1.48 us after the wake, 200 ns into the band search.
POINTS = (
    ("0p5us", WAKE + 0.5e-6),
    ("1p0us", WAKE + 1.0e-6),
    ("wait", WAKE + WAIT),
    ("decide", WAKE + 1.48e-6),
)


def rising_edges(time, wave):
    """Rising edges of one output at half its swing after the wake."""
    awake = time >= WAKE
    level = 0.5 * (wave[awake].max() + wave[awake].min())
    return crossings(time, wave, level, "rise")


def main():
    parser = argparse.ArgumentParser(description="Wake figures of vco_wake.sp, and of vco_wake_nobypass.sp against them.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder of vco_wake.sp")
    parser.add_argument("--nobypass", metavar="FOLDER", help="run folder of vco_wake_nobypass.sp")
    args = parser.parse_args()

    # read copy A, and copy B where asked for
    waves = {"a": Path(args.folder) / "vco_wake.txt"}
    if args.nobypass:
        waves["b"] = Path(args.nobypass) / "vco_wake_nobypass.txt"
    edges = {}
    for copy, path in waves.items():
        print(f"reading {path}")
        columns = read_table(path)
        time = columns["scale"]
        if copy == "a":
            end = time[-1]
            print(f"run ends at {end * 1e6:.3f} us, wake at {WAKE * 1e6:.3f} us, settle released on copy A at {(WAKE + WAIT) * 1e6:.3f} us")
        elif abs(time[-1] - end) > 1e-12:
            raise SystemExit(f"vco_wake_post: copy B ends at {time[-1] * 1e6:.4f} us, copy A at {end * 1e6:.4f} us")
        edges[copy] = rising_edges(time, columns[f"v(osc_{copy})"])
        print(f"copy {copy}: {len(edges[copy])} rising edges")

    # take the final frequency of copy A
    final = window_frequency(edges["a"], end - WINDOW, end)
    print(f"final_mhz_a = {final / 1e6:.2f}")

    # compare each window with it
    for copy in edges:
        for name, stop in POINTS + (("end", end),):
            frequency = window_frequency(edges[copy], stop - WINDOW, stop)
            print(f"settled_pct_{name}_{copy} = {frequency / final * 100:.2f}")
    if "b" in edges:
        print(f"end_mhz_b = {window_frequency(edges['b'], end - WINDOW, end) / 1e6:.2f}")
        print("note that copy B is still settling at the end of the run, because its filter time constant is near 5 us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
