"""Clock gate power-on figures"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "bench" / "clkgate_power_on.py"
SPEC = importlib.util.spec_from_file_location("clkgate_power_on", SCRIPT)
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

SUPPLY = 1.2
PERIOD = 1e-9
STEP = 5e-12


def square(time, start, stop, high=SUPPLY):
    """A 1 GHz clock with 50 ps edges between start and stop."""
    phase = np.mod(time, PERIOD) / PERIOD
    wave = np.clip(np.minimum(phase, 0.5 - phase) * PERIOD / 50e-12 + 0.5, 0, 1) * high
    return np.where((time >= start) & (time < stop), wave, 0.0)


def step(time, at, rising=True):
    """A control input with a 100 ps edge."""
    level = np.clip((time - at) / 100e-12, 0, 1) * SUPPLY
    return level if rising else SUPPLY - level


def table(extra=None, first=33e-9):
    """Waveforms of one gate: reset released at 10 ns, settle low at 20 ns, enable high at 30 ns."""
    time = np.arange(0, 60e-9, STEP)
    out = square(time, first, 60e-9)
    if extra is not None:
        out = np.maximum(out, extra(time))
    return {
        "scale": time,
        "v(osc)": square(time, 2e-9, 60e-9),
        "v(rst_n)": step(time, 10e-9),
        "v(settle)": step(time, 20e-9, rising=False),
        "v(enable)": step(time, 30e-9),
        "v(clk_out0)": out,
        "v(gated0)": out,
        "v(xgate0.hold)": np.zeros_like(time),
    }


def test_clean_start_gives_whole_pulses():
    print("power-on figures: a gate that opens three periods after enable")
    found = bench.figures(table(), SUPPLY, 0)
    assert found["pulses_before_enable"] == 0
    assert found["pulses_under_reset"] == 0
    assert found["peak_before_enable_share"] == pytest.approx(0.0)
    assert found["period_ps"] == pytest.approx(1000, rel=1e-3)
    assert found["first_pulse_share"] == pytest.approx(0.5, abs=0.02)
    assert found["shortest_pulse_share"] == pytest.approx(0.5, abs=0.02)
    assert found["latency_ns"] == pytest.approx(3.0, abs=0.05)


def test_pulses_under_reset_and_settle_are_counted_apart():
    print("power-on figures: a half-swing pulse under reset and a whole one under settle")
    runt = lambda time: square(time, 5e-9, 6e-9, high=0.5)
    whole = lambda time: square(time, 15e-9, 16e-9)
    found = bench.figures(table(lambda time: np.maximum(runt(time), whole(time))), SUPPLY, 0)
    assert found["pulses_under_reset"] == 1
    assert found["pulses_under_settle"] == 2
    assert found["pulses_before_enable"] == 2
    assert found["peak_before_enable_share"] == pytest.approx(1.0)


def test_cut_first_pulse_is_short():
    print("power-on figures: a first pulse cut to a fifth of a period")
    cut = table(first=34e-9)
    time = cut["scale"]
    sliver = (time >= 33.15e-9) & (time < 33.35e-9)
    cut["v(clk_out0)"] = np.where(sliver, SUPPLY, cut["v(clk_out0)"])
    found = bench.figures(cut, SUPPLY, 0)
    assert found["first_pulse_share"] == pytest.approx(0.2, abs=0.03)
    assert found["shortest_pulse_share"] == pytest.approx(0.2, abs=0.03)


def test_missing_gate_column_fails():
    with pytest.raises(KeyError):
        bench.figures(table(), SUPPLY, 1)


def test_enable_that_never_rises_fails():
    flat = table()
    flat["v(enable)"] = np.zeros_like(flat["scale"])
    with pytest.raises(SystemExit):
        bench.figures(flat, SUPPLY, 0)


def test_stopped_output_fails():
    quiet = table()
    quiet["v(clk_out0)"] = np.zeros_like(quiet["scale"])
    with pytest.raises(SystemExit):
        bench.figures(quiet, SUPPLY, 0)
