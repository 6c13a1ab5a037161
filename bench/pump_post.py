#!/usr/bin/env python3
"""Charge pump current match"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "pump_currents.txt"
    print(f"reading {path}")
    table = measure.read_table(path)
    vctrl = table["v(vctrl)"]
    i_up = table["i_up"]
    i_dn = table["i_dn"]

    # report the match over the locked range and the ladder window
    print(f"mismatch_pct = {measure.mismatch_pct(vctrl, i_up, i_dn, low=0.45, high=0.75):.4f}")
    print(f"mismatch_ladder_pct = {measure.mismatch_pct(vctrl, i_up, i_dn, low=0.43, high=0.79):.4f}")

    # report the pump current at mid range
    mean = (np.abs(i_up) + np.abs(i_dn)) / 2
    print(f"icp_ua = {np.interp(0.6, vctrl, mean) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
