"""Wake figure tests"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
WAKE = 200e-9
STEP = 20e-12


def write_copy(folder, name, copy, frequency, stop=2.2e-6):
    """Wave of one copy, flat in power-down, then a sine whose frequency follows frequency(time after the wake)."""
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(0, stop + STEP / 2, STEP)
    rate = np.where(time >= WAKE, frequency(np.maximum(time - WAKE, 0)), 0.0)
    phase = np.concatenate(([0.0], np.cumsum(2 * np.pi * rate[:-1] * STEP)))
    wave = np.where(time >= WAKE, 0.6 - 0.6 * np.cos(phase), 0.0)
    header = f"time v(osc_{copy}) v(xvco_{copy}.fix)"
    np.savetxt(folder / name, np.column_stack([time, wave, np.full(time.size, 0.5)]), header=header, comments="", fmt="%.12e")


def bypassed(after):
    """900 MHz, 5 % slow at the wake, settling in 100 ns."""
    return 900e6 * (1 - 0.05 * np.exp(-after / 100e-9))


def run_post(*arguments):
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "vco_wake_post.py"), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done, {name: float(value) for name, value in figures.items()}


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wake")
    write_copy(folder / "a", "vco_wake.txt", "a", bypassed)
    write_copy(folder / "b", "vco_wake_nobypass.txt", "b", lambda after: np.full_like(after, 0.58 * 900e6))
    write_copy(folder / "short", "vco_wake_nobypass.txt", "b", lambda after: np.full_like(after, 0.58 * 900e6), stop=2.0e-6)
    return folder


def test_bypassed_copy_alone(waves):
    print("wake post: copy A alone gives the _a figures only")
    done, figures = run_post(waves / "a")
    assert done.returncode == 0, done.stderr
    assert figures["final_mhz_a"] == pytest.approx(900.0, abs=0.01)
    assert figures["settled_pct_wait_a"] == pytest.approx(100.0, abs=0.01)
    assert figures["settled_pct_0p5us_a"] == pytest.approx(100 * (1 - 0.05 * (np.exp(-4) - np.exp(-5))), abs=0.01)
    assert not [name for name in figures if name.endswith("_b")]


def test_both_copies_take_a_as_the_reference(waves):
    print("wake post: copy B read against copy A's final frequency")
    done, figures = run_post(waves / "a", "--nobypass", waves / "b")
    assert done.returncode == 0, done.stderr
    assert figures["settled_pct_wait_a"] == pytest.approx(100.0, abs=0.01)
    assert figures["settled_pct_wait_b"] == pytest.approx(58.0, abs=0.01)
    assert figures["end_mhz_b"] == pytest.approx(522.0, abs=0.01)


def test_swapped_folders_fail(waves):
    print("wake post: copy A's folder given for copy B")
    done, figures = run_post(waves / "b", "--nobypass", waves / "a")
    assert done.returncode != 0 and not figures


@pytest.mark.parametrize("copy,wave", [("a", "vco_wake.txt"), ("b", "vco_wake_nobypass.txt")])
def test_missing_copy_fails(waves, tmp_path, copy, wave):
    print(f"wake post: copy {copy} asked for but not there")
    arguments = [tmp_path] if copy == "a" else [waves / "a", "--nobypass", tmp_path]
    done, figures = run_post(*arguments)
    assert done.returncode != 0 and wave in done.stderr and not figures


def test_copies_of_unequal_length_fail(waves):
    print("wake post: copy B ends early")
    done, figures = run_post(waves / "a", "--nobypass", waves / "short")
    assert done.returncode != 0 and "copy B ends at" in done.stderr
    assert not figures
