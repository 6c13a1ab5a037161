"""Whole deck end tests"""

import importlib.util
import math
import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from measure import loop

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 20e-9


def loop_bench():
    """bench/loop.py as a module, apart from measure.loop."""
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "bench" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# window_checks and window_control

def test_window_checks_fall_on_the_source_corners():
    print("window_checks: one pause a reference edge, on the corner where its source starts to fall")
    bench = loop_bench()
    rises = bench.reference_edges(12.3456789e-9, 1e-6, math.inf, 0.0)
    checks, starts = bench.window_checks(rises, 1e-6)
    source = bench.reference_source(rises, 1e-6, 1.2)
    corners = source.split("pwl(")[1].rstrip(")").split()[0::2]
    assert checks.size == starts.size == rises.size - 1
    assert all(f"{check:.5e}" in corners for check in checks)
    assert np.allclose(checks - rises[:-1], 9.95e-9, rtol=0, atol=5.1e-12)
    assert np.allclose(rises[:-1] - starts, 0.5e-9, rtol=0, atol=1e-18)


def test_window_control_lists_the_pauses_and_the_rule():
    print("window_control: pause and search times, the rest rule and the end after the window")
    bench = loop_bench()
    rises = bench.reference_edges(12e-9, 0.5e-6, math.inf, 0.0)
    text = bench.window_control(rises, 0.5e-6, "tran 1p 5.0000e-07 0 1p", 0.6)
    checks, starts = bench.window_checks(rises, 0.5e-6)
    lines = [line.strip() for line in text.split("\n")]
    assert lines[0] == f"stop when time > {checks[0]:.5e}" and lines[1].startswith("tran ")
    listed = {line.split()[1]: [float(value) for value in line.split()[3:]] for line in lines if line.startswith("compose")}
    assert listed["window_checks"] == [float(f"{check:.5e}") for check in checks]
    assert np.allclose(listed["window_starts"], starts, rtol=1e-9, atol=0)
    assert "if (moved_before lt 0.0001) & (moved_after lt 0.0001)" in lines
    assert "if window_count gt 20" in lines and "let middle = window_count - 11" in lines
    assert "let read = edge - 2.000e-09" in lines
    assert "let window_end = edge + 1.5000e-08" in lines
    openers = sum(line.split()[0] in ("if", "dowhile") for line in lines if line)
    assert openers == lines.count("end")
    assert not any(line.lower().startswith(("error", "meas")) for line in lines)


def test_window_control_without_an_edge():
    bench = loop_bench()
    with pytest.raises(SystemExit, match="no reference edge"):
        bench.window_control([2e-6], 1e-6, "tran 1p 1e-6", 0.6)


# window_reach

def test_window_reach_past_the_fb_edges():
    bench = loop_bench()
    edges = np.arange(40) * PERIOD
    assert bench.window_reach(edges[30] + 15e-9, edges, 30) == pytest.approx(15e-9)


def test_window_reach_fails_short_of_the_window():
    print("window_reach: a wave that stops before the lock window's last edge, or before its fb edges")
    bench = loop_bench()
    edges = np.arange(25) * PERIOD
    with pytest.raises(SystemExit, match="6 reference edges before its lock window's end"):
        bench.window_reach(edges[-1] + 5e-9, edges, 30)
    with pytest.raises(SystemExit, match="short of the 10 ns"):
        bench.window_reach(edges[20] + 5e-9, edges, 20)


# whole_figures on a wave cut short

def square(t, rises, high_for, vdd=1.2, edge=50e-12):
    """A wave that rises at each time in rises and stays high for high_for, with linear edges."""
    wave = np.zeros_like(t)
    for rise in rises:
        wave = np.maximum(wave, vdd * np.clip(np.minimum(t - rise, rise + high_for - t) / edge + 0.5, 0, 1))
    return wave


def write_wave(folder, end, good_at=0.3e-6, tau=0.1e-6):
    """A locked loop's wave to end: reference and fb on the grid, clk_out at 18 times it, and C1 relaxing."""
    t = np.arange(0, end, 20e-12)
    ref = np.arange(12e-9, end, PERIOD)
    out = np.arange(12e-9, end, PERIOD / 18)
    zero = 0.6 + 5e-3 * np.exp(-t / tau)
    columns = {
        "v(ref)": square(t, ref, PERIOD / 2), "v(fb)": square(t, ref + 5e-12, PERIOD / 2),
        "v(clk_out)": square(t, out, PERIOD / 36), "v(vctrl)": zero, "v(xcore.xfilter.zero)": zero,
        "v(xcore.xvco.sense)": zero,
        "v(clock_good)": square(t, [good_at], 10), "i(vsupply)": np.full_like(t, -1e-3),
    }
    rows = np.column_stack([t, *columns.values()])
    np.savetxt(folder / "loop_wave.txt", rows, fmt="%.10e", header=" ".join(["time", *columns]), comments="")
    return ref


def whole_setting(folder):
    return SimpleNamespace(folder=folder, vdd=1.2)


def window_end(folder):
    """Reference edges of a long wave and the index of its lock window's last edge."""
    ref = write_wave(folder, 1.2e-6)
    after = np.flatnonzero(ref > 0.3e-6)
    samples = 0.6 + 5e-3 * np.exp(-(ref[after] - 2e-9) / 0.1e-6)
    return ref, after[loop.rest_point(samples, 1e-4, 10)] + 10


def test_whole_figures_reads_a_wave_that_ends_after_the_window(tmp_path):
    print("whole_figures: a wave that ends 15 ns after its lock window")
    bench = loop_bench()
    ref, end = window_end(tmp_path)
    write_wave(tmp_path, ref[end] + 15e-9)
    figures = bench.whole_figures(whole_setting(tmp_path), 18, "v(clk_out)", 0.25e-6, 1.2e-6)
    assert figures["after_window"] == pytest.approx(15e-9, abs=40e-12)
    assert figures["rest"] == pytest.approx(ref[end - 10], abs=1e-10)
    assert figures["static"] == pytest.approx(5e-12, abs=1e-12)
    assert figures["spurs"].size == 11
    assert set(figures["ripple"]) == {"vctrl", "sense"}


def test_whole_figures_fails_on_a_wave_cut_inside_the_window(tmp_path):
    print("whole_figures: a wave that stops 5 ns after the lock window's last edge")
    bench = loop_bench()
    ref, end = window_end(tmp_path)
    write_wave(tmp_path, ref[end] + 5e-9)
    with pytest.raises(SystemExit, match="short of the 10 ns"):
        bench.whole_figures(whole_setting(tmp_path), 18, "v(clk_out)", 0.25e-6, 1.2e-6)


def test_whole_figures_fails_on_a_deck_that_ended_before_rest(tmp_path):
    print("whole_figures: a deck that ended before its bound with C1 still moving")
    bench = loop_bench()
    write_wave(tmp_path, 0.6e-6, tau=1e-6)
    with pytest.raises(SystemExit, match="before its bound at 1.200 us"):
        bench.whole_figures(whole_setting(tmp_path), 18, "v(clk_out)", 0.25e-6, 1.2e-6)
    with pytest.raises(SystemExit, match="C1 never came to rest"):
        bench.whole_figures(whole_setting(tmp_path), 18, "v(clk_out)", 0.25e-6, 0.6e-6)


# the control block in ngspice

def toy_deck(bench, rises, stop, goods, tau):
    """A deck with the whole deck's reference path, a clock good source and C1 relaxing behind 1 ns of RC."""
    levels = ["0 0"]
    for index, good in enumerate(goods):
        edge = rises[rises > good][0] + 50e-12
        low, high = (0, 1.2) if index % 2 == 0 else (1.2, 0)
        levels.append(f"{edge:.6e} {low} {edge + 100e-12:.6e} {high}")
    saved = "v(ref) v(clock_good) v(xcore.xfilter.zero)"
    control = bench.window_control(rises, stop, f"tran 20p {stop:.4e} 0 20p", 0.6)
    return f"""* Whole deck's control block on a small deck
{bench.reference_source(rises, stop, 1.2)}
rref refsrc ref 1k
cref ref 0 20f
vgood clock_good 0 pwl({' '.join(levels)})
bdrive drive 0 v = 0.6 + 3m * exp(-time / {tau}) + 0.2m * sin(time * 2 * 3.14159265 * 50e6)
.subckt filter a
r1 a zero 1k
c1 zero 0 1p
.ends
.subckt core in
xfilter in filter
.ends
xcore drive core
.save {saved}
.control
set wr_singlescale
set wr_vecnames
{control}
wrdata wave.txt {saved}
rusage traniter tranpoints trantime
.endc
.end
"""


@pytest.mark.parametrize("goods, tau, stop, ends", [
    ([0.2e-6], 0.3e-6, 2e-6, True),
    ([0.2e-6, 0.5e-6, 0.9e-6], 0.3e-6, 2e-6, True),
    ([0.2e-6], 3e-6, 1e-6, False),
])
def test_window_control_ends_where_rest_point_finds_the_window(tmp_path, goods, tau, stop, ends):
    print(f"window_control in ngspice: clock good changing at {goods}, C1 relaxing with {tau * 1e6:.1f} us")
    bench = loop_bench()
    import measure
    rises = bench.reference_edges(12.3456789e-9, stop, math.inf, 0.0)
    (tmp_path / "toy.sp").write_text(toy_deck(bench, rises, stop, goods, tau))
    done = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    text = done.stdout + done.stderr
    assert done.returncode == 0
    assert not [line for line in text.split("\n") if line.lstrip().lower().startswith(("error", "fatal"))]
    assert len(re.findall(r"(?m)^Transient analysis time = ", text)) == 1

    # Find the lock window on the wave as the bench does
    table = measure.read_table(tmp_path / "wave.txt")
    t = table["scale"]
    ref = measure.crossings(t, table["v(ref)"], 0.6)
    rise = bench.clock_good_rise(t, table["v(clock_good)"], 0.6)
    after = np.flatnonzero(ref > rise)
    rest = loop.rest_point(bench.c1_samples(t, table["v(xcore.xfilter.zero)"], ref[after]), 1e-4, 10)
    if not ends:
        assert rest is None and t[-1] == pytest.approx(stop)
        return
    end = after[rest] + 10
    assert t[-1] - ref[end] == pytest.approx(15e-9, abs=30e-12)


def test_whole_figures_fails_without_ten_cycles_before_the_release(tmp_path):
    print("whole_figures: a release five reference edges into the wave, too early to read C1 before it")
    bench = loop_bench()
    write_wave(tmp_path, 1.2e-6)
    with pytest.raises(SystemExit, match="5 reference edges before preset falls, 11 needed"):
        bench.whole_figures(whole_setting(tmp_path), 18, "v(clk_out)", 0.1e-6, 1.2e-6)


# static phase at rest

def test_whole_figures_reads_vctrl_over_the_lock_window(tmp_path):
    bench = loop_bench()
    ref, end = window_end(tmp_path)
    write_wave(tmp_path, ref[end] + 15e-9)
    figures = bench.whole_figures(whole_setting(tmp_path), 18, "v(clk_out)", 0.25e-6, 1.2e-6)
    assert figures["vctrl_moved"] == pytest.approx(figures["moved"], rel=1e-9)


def test_drift_free_phase_known_answer():
    print("drift_free_phase: fb 12 ps late while C1 and vctrl rise 0.1 mV over the lock window")
    bench = loop_bench()
    figures = {"static": 12e-12, "moved": 1e-4, "vctrl_moved": 1e-4, "vctrl_end": 0.6}
    values = {"c1": 29e-12, "c_vctrl": 1e-12}
    currents = {"pump_vctrl": [0.0, 1.2], "i_up": [19e-6, 19e-6], "i_dn": [21e-6, 21e-6]}
    at_rest = bench.drift_free_phase(figures, values, currents)
    # 3 fC over ten cycles from a 20 uA pump is 15 ps
    assert at_rest["icp"] == pytest.approx(20e-6)
    assert at_rest["charge"] == pytest.approx(3e-15, rel=1e-9)
    assert at_rest["phase"] == pytest.approx(-3e-12, abs=1e-18)
    figures["moved"] = math.nan
    with pytest.raises(SystemExit, match="zero charge: zero: non-finite"):
        bench.drift_free_phase(figures, values, currents)


def ten_cycle_wave(rest_phase, c1=29e-12, c_vctrl=1e-12, icp=20e-6, tau=18e-9):
    """Reference and fb edges of the ten-cycle run, fb drifting from where the reference was placed, and C1 and vctrl
    stepping once a cycle with the charge of a pump at rest at rest_phase, part of it left on vctrl at each reading."""
    k = np.arange(11)
    placed = 100e-9 + k * PERIOD
    ref = placed + np.where(k < 5, 0.38e-9, -0.22e-9)
    fb = placed + 9e-12 * k ** 1.5
    phases = fb - ref
    first = np.minimum(ref, fb)
    t = np.arange(0, 330e-9, 10e-12)
    zero, vctrl = np.full_like(t, 0.6), np.full_like(t, 0.6)
    level, control = 0.6, 0.6
    for index in range(10):
        control += icp * (phases[index] - rest_phase) / c_vctrl
        after = t > first[index] + 0.5e-9
        held = after & (t <= first[index + 1] - 1e-9)
        total = (c1 * level + c_vctrl * control) / (c1 + c_vctrl)
        apart = (control - level) * np.exp(-(t[held] - first[index]) / tau)
        zero[held] = total - apart * c_vctrl / (c1 + c_vctrl)
        vctrl[held] = total + apart * c1 / (c1 + c_vctrl)
        zero[after & ~held], vctrl[after & ~held] = zero[held][-1], vctrl[held][-1]
        level, control = zero[held][-1], vctrl[held][-1]
    params = SimpleNamespace(c1=c1, c_vctrl=c_vctrl, r_filter=tau * (c1 + c_vctrl) / (c1 * c_vctrl), pump_vctrl=[0.0, 1.2],
                             i_up=[icp, icp], i_dn=[icp, icp])
    return t, zero, vctrl, ref, fb, params


def test_zero_charge_reads_the_phases_from_the_edges():
    print("zero_charge: fb drifting off its placed edge, a pump at rest 6 ps ahead")
    bench = loop_bench()
    t, zero, vctrl, ref, fb, params = ten_cycle_wave(-6e-12)
    rest = bench.zero_charge(t, zero, vctrl, ref, fb, params)
    assert rest["phases"] == pytest.approx(fb[:10] - ref[:10], abs=1e-18)
    assert rest["phase"] == pytest.approx(-6e-12, abs=0.05e-12)
    assert rest["gain"] == pytest.approx(20e-6, rel=1e-3)
    assert abs(rest["c1_phase"] + 6e-12) > 10e-12
    assert rest["spill"] == pytest.approx(rest["spill_rc"], abs=0.01)
    assert rest["spill_phase"] == pytest.approx(-6e-12, abs=1.5e-12)

    # The phases placed on the reference, without the drift, miss it
    assumed = np.where(np.arange(10) < 5, -0.38e-9, 0.22e-9)
    placed, _ = loop.zero_charge_phase(assumed[:3], rest["charges"][:3], assumed[5:8], rest["charges"][5:8])
    assert abs(placed + 6e-12) > 10e-12


def test_zero_charge_fails_without_an_fb_edge():
    bench = loop_bench()
    t, zero, vctrl, ref, fb, params = ten_cycle_wave(0.0)
    assert "have an fb edge beside them" in bench.zero_charge(t, zero, vctrl, ref, fb[:6], params)
    flat = np.full_like(t, 0.6)
    assert bench.zero_charge(t, flat, flat, ref, fb, params).startswith("no zero-charge phase: charges")
