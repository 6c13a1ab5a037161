"""Pump bench post-processing"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

POST = Path(__file__).resolve().parent.parent / "bench" / "pump_post.py"


def write_sweep(folder, names, up=20e-6, down=20e-6, vr=19e-6):
    vctrl = np.round(np.arange(0.40, 0.8201, 0.01), 2)
    columns = {"v-sweep": vctrl, "v(vctrl)": vctrl, "i_up": np.full(vctrl.size, up), "i_dn": np.full(vctrl.size, down),
               "i_supply": np.full(vctrl.size, 160e-6), "i_vr": np.full(vctrl.size, vr)}
    lines = [" ".join(names)]
    lines += [" ".join(f"{columns[name][index]:.10e}" for name in names) for index in range(vctrl.size)]
    (folder / "pump_currents.txt").write_text("\n".join(lines) + "\n")


def run_post(folder):
    print(f"running pump_post on {folder}")
    environment = os.environ | {"SIGNOFF_DIR": str(folder)}
    done = subprocess.run([sys.executable, str(POST)], env=environment, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return done.returncode, figures


NAMES = ["v-sweep", "v(vctrl)", "i_up", "i_dn", "i_supply", "i_vr"]


def test_post_prints_reference_and_ratio(tmp_path):
    write_sweep(tmp_path, NAMES, up=21e-6, down=19e-6, vr=16e-6)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["icp_ua"] == 20.0
    assert figures["ivr_ua"] == 16.0
    assert figures["icp_ratio"] == 1.25
    assert figures["mismatch_pct"] == 10.0


def test_post_fails_without_reference(tmp_path):
    write_sweep(tmp_path, [name for name in NAMES if name != "i_vr"])
    code, figures = run_post(tmp_path)
    assert code != 0
    assert "icp_ratio" not in figures and "ivr_ua" not in figures


def test_post_fails_on_dead_reference(tmp_path):
    write_sweep(tmp_path, NAMES, vr=0.0)
    code, figures = run_post(tmp_path)
    assert code != 0
    assert "icp_ratio" not in figures


def test_post_fails_on_swapped_pump(tmp_path):
    write_sweep(tmp_path, NAMES, up=-20e-6, down=-20e-6)
    code, figures = run_post(tmp_path)
    assert code != 0
    assert "mismatch_pct" not in figures


def test_post_fails_without_file(tmp_path):
    code, figures = run_post(tmp_path)
    assert code != 0
    assert figures == {}
