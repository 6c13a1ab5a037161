#!/usr/bin/env python3
"""Charge pump current match"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
from measure.checks import vector  # noqa: E402

# Vctrl step of the sweeps in bench/pump.sp
STEP = 0.01


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "pump_currents.txt"
    print(f"reading {path}")
    table = measure.read_table(path)
    missing = [name for name in ("v(vctrl)", "i_up", "i_dn", "i_vr") if name not in table]
    if missing:
        raise SystemExit(f"pump_post: {path} has no column {missing}")
    vctrl = table["v(vctrl)"]
    i_up = table["i_up"]
    i_dn = table["i_dn"]
    i_vr = vector("i_vr", table["i_vr"])

    # report the match over the locked range and the ladder window
    print(f"mismatch_pct = {measure.mismatch_pct(vctrl, i_up, i_dn, low=0.45, high=0.75, step=STEP):.4f}")
    print(f"mismatch_ladder_pct = {measure.mismatch_pct(vctrl, i_up, i_dn, low=0.43, high=0.79, step=STEP):.4f}")

    # report the pump current at mid range against its V/R reference
    if (i_vr <= 0).any():
        raise SystemExit(f"pump_post: V/R reference current {i_vr.min()} A is not positive")
    icp = np.interp(0.6, vctrl, (i_up + i_dn) / 2)
    ivr = np.interp(0.6, vctrl, i_vr)
    print(f"icp_ua = {icp * 1e6:.3f}")
    print(f"ivr_ua = {ivr * 1e6:.3f}")
    print(f"icp_ratio = {icp / ivr:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
