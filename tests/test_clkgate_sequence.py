"""Clock gate sequence figures"""

import importlib.util
import math
from pathlib import Path

import numpy as np

SCRIPT = Path(__file__).resolve().parent.parent / "bench" / "clkgate_sequence.py"
SPEC = importlib.util.spec_from_file_location("clkgate_sequence", SCRIPT)
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

SUPPLY = 1.2
STEP = 2e-12
EDGE = 40e-12


def clock(time, stop=None):
    """The bench's oscillator with 40 ps edges, cut low at stop."""
    phase = np.mod(time - 0.5e-9, bench.PERIOD) / bench.PERIOD
    ramp = bench.PERIOD / EDGE
    wave = np.clip(np.minimum(phase, 0.5 - phase) * ramp + 0.5, 0, 1) * SUPPLY
    if stop is not None:
        wave = np.where(time < stop, wave, 0.0)
    return wave


def test_gate_closing_on_a_falling_edge_gives_whole_pulses():
    print("sequence figures: a gate that closes after a whole pulse")
    time = np.arange(0, bench.STOP, STEP)
    close = 0.5e-9 + 7.5 * bench.PERIOD
    found = bench.judge_sequence(time, clock(time, close), SUPPLY, bench.EVENT)
    assert found["runts"] == 0
    assert math.isclose(found["high"], bench.PERIOD / 2, rel_tol=0.02)
    assert math.isclose(found["low"], bench.PERIOD / 2, rel_tol=0.02)
    assert math.isclose(found["close"], close - bench.EVENT, abs_tol=30e-12)


def test_full_swing_cut_pulse_is_short():
    print("sequence figures: a pulse cut to 200 ps with a full swing")
    time = np.arange(0, bench.STOP, STEP)
    rise = 0.5e-9 + 6 * bench.PERIOD
    wave = clock(time, rise + 200e-12)
    found = bench.judge_sequence(time, wave, SUPPLY, bench.EVENT)
    assert found["runts"] == 0
    assert math.isclose(found["high"], 200e-12, abs_tol=10e-12)


def test_runt_is_counted():
    print("sequence figures: a half-swing runt after the gate closed")
    time = np.arange(0, bench.STOP, STEP)
    wave = clock(time, 0.5e-9 + 6 * bench.PERIOD)
    bump = np.clip(1 - np.abs(time - 8.5e-9) / 100e-12, 0, None) * 0.5 * SUPPLY
    found = bench.judge_sequence(time, np.maximum(wave, bump), SUPPLY, bench.EVENT)
    assert found["runts"] == 1


def test_gate_that_stays_open_has_no_close():
    time = np.arange(0, bench.STOP, STEP)
    found = bench.judge_sequence(time, clock(time), SUPPLY, bench.EVENT)
    assert math.isnan(found["close"])


def test_free_running_pulse_is_the_half_period():
    time = np.arange(0, bench.STOP, STEP)
    assert math.isclose(bench.free_running(time, clock(time), SUPPLY), bench.PERIOD / 2, rel_tol=0.02)


def test_pwl_steps_with_the_logic_edge():
    text = bench.pwl([(0.0, 1), (1e-9, 0), (2e-9, 0)], SUPPLY)
    assert text == f"pwl(0 1.2 1.000000e-09 1.2 {1e-9 + bench.EDGE:.6e} 0)"
