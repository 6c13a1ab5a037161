"""Loop check tests"""

import numpy as np
import pytest

from measure import loop


# count_faults

def test_count_faults_right_count():
    assert loop.count_faults([18] * 11, [1] * 10, 18) == []


def test_count_faults_seventeen_first_and_last():
    print("count_faults: a divider counting 17 in the first or the last period")
    first = loop.count_faults([17] + [18] * 10, [1] * 10, 18)
    last = loop.count_faults([18] * 10 + [17], [1] * 10, 18)
    assert first == last == ["feedback periods of [17] osc edges, 18 expected"]


def test_count_faults_every_period_seventeen():
    assert loop.count_faults([17] * 11, [1] * 10, 18) == ["feedback periods of [17] osc edges, 18 expected"]
    assert loop.count_faults([17] * 11, [1] * 10, 17) == []


def test_count_faults_missing_and_extra_fb_edges():
    faults = loop.count_faults([18] * 11, [1, 1, 0, 1, 1, 1, 1, 1, 1, 2], 18)
    assert faults == ["reference cycles [2, 9] hold [0, 2] fb edges, 1 expected"]


def test_count_faults_short_run():
    faults = loop.count_faults([18] * 4, [1] * 4, 18)
    assert faults == ["4 feedback periods, 10 needed", "4 reference cycles, 10 needed"]
    assert loop.count_faults([], [], 18, cycles=1) == ["0 feedback periods, 1 needed", "0 reference cycles, 1 needed"]


@pytest.mark.parametrize("counts, fb, ratio, message", [
    ([18, 17.5], [1], 18, r"counts\[1\]: expected a whole number"),
    ([18, float("nan")], [1], 18, "counts: non-finite"),
    ([18, -1], [1], 18, "must be at least 0"),
    ("garbled", [1], 18, "counts: not a numeric array"),
    ([[18, 18]], [1], 18, "counts: expected a 1-D array"),
    ([18], [1], 0, "ratio: must be at least 1"),
    ([18], None, 18, "fb_per_reference: expected a 1-D array"),
])
def test_count_faults_garbled(counts, fb, ratio, message):
    with pytest.raises(ValueError, match=message):
        loop.count_faults(counts, fb, ratio)


# correction_faults

def test_correction_faults_right_signs():
    assert loop.correction_faults(-0.8e-3, 0.7e-3) == []


def test_correction_faults_equal_signs():
    print("correction_faults: both runs moving C1 the same way")
    falling = loop.correction_faults(-0.8e-3, -0.1e-3)
    rising = loop.correction_faults(0.1e-3, 0.8e-3)
    assert falling == ["C1 moved -0.100 mV with the reference early, so it must rise"]
    assert rising == ["C1 moved +0.100 mV with the reference late, so it must fall"]


def test_correction_faults_swapped_signs():
    assert len(loop.correction_faults(0.8e-3, -0.7e-3)) == 2


def test_correction_faults_no_movement():
    assert len(loop.correction_faults(0.0, 0.0)) == 2


@pytest.mark.parametrize("late, early, message", [
    (float("nan"), 1e-3, "late_step: non-finite"),
    (-1e-3, "up", "early_step: not a number"),
    ([-1e-3], 1e-3, "late_step: expected a scalar"),
])
def test_correction_faults_garbled(late, early, message):
    with pytest.raises(ValueError, match=message):
        loop.correction_faults(late, early)


# overshoot

def damped_step(size):
    """Phase error after a step of size that swings past zero by 0.3 of it."""
    return size * np.array([1, 0.6, 0.2, -0.15, -0.3, -0.2, -0.05, 0.02, 0.01, 0.0])


def test_overshoot_late_and_early_steps():
    print("overshoot: a 1 ns step of each sign")
    assert loop.overshoot(damped_step(-1e-9)) == pytest.approx(0.3e-9, rel=1e-9)
    assert loop.overshoot(damped_step(1e-9)) == pytest.approx(0.3e-9, rel=1e-9)


def test_overshoot_largest_past_zero_first_and_last():
    err = np.array([-1e-9, -0.4e-9, 0.1e-9, 0.25e-9, 0.05e-9, -0.02e-9, 0.2e-9])
    assert loop.overshoot(err) == pytest.approx(0.25e-9)
    assert loop.overshoot(np.append(err, 0.3e-9)) == pytest.approx(0.3e-9)
    assert loop.overshoot(np.array([-1e-9, 0.3e-9, 0.1e-9, 0.25e-9])) == pytest.approx(0.3e-9)


def test_overshoot_ignores_the_step_itself():
    assert loop.overshoot(np.array([-1e-9, -0.5e-9, -0.1e-9, -0.01e-9])) == 0.0


@pytest.mark.parametrize("err, message", [
    ([1e-9], "needs at least 2 points"),
    ([0.0, 1e-9], "first sample is zero"),
    ([1e-9, float("nan")], "err: non-finite"),
    ("garbled", "err: not a numeric array"),
])
def test_overshoot_garbled(err, message):
    with pytest.raises(ValueError, match=message):
        loop.overshoot(err)


# whole deck logic

def loop_bench():
    """bench/loop.py as a module, apart from measure.loop."""
    import importlib.util
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    spec = importlib.util.spec_from_file_location("loop_bench", root / "bench" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def clock_good_wave(times, levels):
    t = np.linspace(0, 2e-6, 2001)
    wave = np.zeros_like(t)
    for start, level in zip(times, levels):
        wave[t >= start] = level
    return t, wave


def test_clock_good_rise_once():
    print("clock_good_rise: one rise that stays")
    bench = loop_bench()
    t, wave = clock_good_wave([0.6e-6], [1.2])
    assert bench.clock_good_rise(t, wave, 0.6) == pytest.approx(0.6e-6, abs=2e-9)


def test_clock_good_rise_never_or_dropped():
    bench = loop_bench()
    t, wave = clock_good_wave([], [])
    assert bench.clock_good_rise(t, wave, 0.6) is None
    t, wave = clock_good_wave([0.6e-6, 1.5e-6], [1.2, 0.0])
    assert bench.clock_good_rise(t, wave, 0.6) is None


def test_clock_good_rise_takes_the_last_rise():
    bench = loop_bench()
    t, wave = clock_good_wave([0.5e-6, 0.7e-6, 1.1e-6], [1.2, 0.0, 1.2])
    assert bench.clock_good_rise(t, wave, 0.6) == pytest.approx(1.1e-6, abs=2e-9)


def test_logic_path_sets_every_delay():
    print("logic_path: one vector each way, bridges with set delays")
    bench = loop_bench()

    class Corner:
        vdd = 1.2
    text = bench.logic_path(Corner, "loop_logic.vvp")
    assert "rise_delay=1p fall_delay=1p" in text
    assert "t_rise=100p t_fall=100p" in text
    assert 'simulation="ivlng"' in text and "delay=1p" in text
    assert 'sim_args=["loop_logic.vvp"]' in text
    line = next(row for row in text.split("\n") if row.startswith("alogic "))
    assert line.count("[") == 2
    assert len(bench.LOGIC_INPUTS) == 7 and len(bench.LOGIC_OUTPUTS) == 14
    for pin in bench.LOGIC_OUTPUTS[:-1]:
        assert f"r{pin} {pin}src {pin} 1k" in text


def test_compile_logic_fails_without_sources(tmp_path):
    bench = loop_bench()

    class Run:
        folder = tmp_path
    with pytest.raises(SystemExit, match="no logic sources"):
        bench.compile_logic(Run, 21, tmp_path / "missing")


def relaxing(tau=0.55e-6, end=0.6, start=3e-3, cycles=120):
    """C1 read once a reference cycle while it relaxes to end from start above it."""
    t = np.arange(cycles) * 20e-9
    return t, end + start * np.exp(-t / tau)


def test_rest_point_of_a_relaxation():
    t, samples = relaxing()
    index = loop.rest_point(samples, 1e-4, 10)
    # ten cycles move 3 mV x exp(-t/tau) x (1 - exp(-0.2/0.55)) less than 0.1 mV from t = 1.09 us
    moved = 3e-3 * np.exp(-(t - 0.2e-6) / 0.55e-6) * (1 - np.exp(-0.2e-6 / 0.55e-6))
    assert index == int(np.flatnonzero(moved < 1e-4)[0])
    assert loop.rest_point(-samples, 1e-4, 10) == index


def test_rest_point_skips_a_turning_point():
    t = np.arange(200) * 20e-9
    # a slow swing is flat at its top, then falls for good
    samples = np.where(t < 1e-6, 1e-3 * np.sin(np.pi * t / 2e-6), 1e-3 * np.exp(-(t - 1e-6) / 0.2e-6))
    index = loop.rest_point(samples, 1e-4, 10)
    assert t[index] > 1.5e-6


def test_rest_point_never_at_rest():
    t, samples = relaxing(tau=5e-6, start=20e-3)
    assert loop.rest_point(samples, 1e-4, 10) is None
    assert loop.rest_point([0.6] * 20, 1e-4, 10) is None
    assert loop.rest_point([0.6] * 21, 1e-4, 10) == 10


@pytest.mark.parametrize("samples, tolerance, span, message", [
    ([0.6, np.nan, 0.6], 1e-4, 1, "non-finite"),
    ([0.6] * 30, 0.0, 10, "positive"),
    ([0.6] * 30, 1e-4, 0, "at least 1"),
    ("garbled", 1e-4, 10, "numeric"),
])
def test_rest_point_garbled(samples, tolerance, span, message):
    with pytest.raises(ValueError, match=message):
        loop.rest_point(samples, tolerance, span)


def test_relaxation_fit_known_end():
    t, samples = relaxing(cycles=40)
    end, distance, misfit = loop.relaxation_fit(t, samples, 0.55e-6)
    assert end == pytest.approx(0.6, abs=1e-9)
    assert distance == pytest.approx(3e-3 * np.exp(-t[-1] / 0.55e-6), rel=1e-6)
    assert misfit < 1e-9
    below, distance_below, _ = loop.relaxation_fit(t, 1.2 - samples, 0.55e-6)
    assert below == pytest.approx(0.6, abs=1e-9)
    assert distance_below == pytest.approx(-distance, rel=1e-6)


def test_relaxation_fit_wrong_time_constant_misfits():
    t, samples = relaxing(cycles=40)
    _, _, right = loop.relaxation_fit(t, samples, 0.55e-6)
    _, _, wrong = loop.relaxation_fit(t, samples, 0.275e-6)
    assert wrong > 1e-5 > right


@pytest.mark.parametrize("t, samples, tau, message", [
    ([0, 1e-9, 2e-9, 3e-9], [0.6, 0.6, 0.6], 1e-6, "unequal"),
    ([0, 2e-9, 1e-9], [0.6, 0.6, 0.6], 1e-6, "monotonic"),
    ([0, 1e-9, 2e-9], [0.6, 0.6, 0.6], -1e-6, "positive"),
    ([0, 1e-9], [0.6, 0.6], 1e-6, "at least 3"),
])
def test_relaxation_fit_garbled(t, samples, tau, message):
    with pytest.raises(ValueError, match=message):
        loop.relaxation_fit(t, samples, tau)


def down_pulse(t, fb_edge=10e-9, ref_edge=10.4e-9):
    """vctrl, up and dn of a down pulse: an 8 mV sine dip, up from the reference edge, a step back of about 5 mV at the
    reset's end 0.5 ns after the reference edge, and a level 3 mV down."""
    vctrl = np.full_like(t, 0.6)
    end = ref_edge + 0.5e-9
    inside = (t > fb_edge + 0.2e-9) & (t < end)
    vctrl[inside] -= 8e-3 * np.sin(np.pi * (t[inside] - fb_edge - 0.2e-9) / (end - fb_edge - 0.2e-9) / 2)
    vctrl[t >= end] -= 3e-3
    up = np.where((t > ref_edge + 0.1e-9) & (t < end), 1.2, 0.0)
    dn = np.where((t > fb_edge + 0.1e-9) & (t < end - 10e-12), 1.2, 0.0)
    return vctrl, up, dn


def test_pulse_readings_of_a_down_pulse():
    print("pulse readings: start, lowest point, step back at the reset's end and level")
    t = np.linspace(0, 30e-9, 30001)
    vctrl, up, dn = down_pulse(t)
    found = loop.pulse_readings(t, vctrl, up, dn, 10e-9, 10.4e-9, 0.6)
    assert found["start"] == pytest.approx(0.6, abs=1e-12)
    assert found["dip"] == pytest.approx(8e-3, rel=1e-3)
    assert found["end"] == pytest.approx(10.9e-9, abs=2e-12)
    assert found["step"] == pytest.approx(0.597 - np.interp(found["end"] - 20e-12, t, vctrl), rel=1e-9)
    assert found["step"] == pytest.approx(5e-3, rel=3e-3)
    assert found["level"] == pytest.approx(3e-3, rel=1e-9)
    assert found["level_at"] == pytest.approx(found["end"] + loop.LEVEL_AFTER - 10e-9, abs=1e-15)


def test_pulse_readings_fail_without_the_whole_pulse():
    t = np.linspace(0, 30e-9, 30001)
    vctrl, up, dn = down_pulse(t)
    with pytest.raises(ValueError, match="must lead"):
        loop.pulse_readings(t, vctrl, up, dn, 10.4e-9, 10e-9, 0.6)
    with pytest.raises(ValueError, match="reset never ends"):
        loop.pulse_readings(t, vctrl, up, np.zeros_like(t), 10e-9, 10.4e-9, 0.6)
    short = t < 11.2e-9
    with pytest.raises(ValueError, match="does not span"):
        loop.pulse_readings(t[short], vctrl[short], up[short], dn[short], 10e-9, 10.4e-9, 0.6)
    with pytest.raises(ValueError, match="no time point"):
        loop.pulse_readings(np.array([0.0, 1e-9, 40e-9]), np.full(3, 0.6), np.zeros(3), np.zeros(3), 10e-9, 10.4e-9, 0.6)



# pulse fit judged against the core

def model_bench():
    """bench/model.py as a module, apart from the model package."""
    import importlib.util
    from pathlib import Path
    spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent.parent / "bench" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def dip_limit():
    """The in_core_dip row's limit, in percent."""
    import tomllib
    from pathlib import Path
    rows = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff" / "canlume.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == "in_core_dip")


def pulse_truth(**changes):
    """Loop parameters near the tt figures, with the pump pulse's own."""
    import model
    points = [0.45, 0.525, 0.6, 0.675, 0.75]
    values = dict(
        corner="test", vdd=1.2, temp=27.0, fref=50e6, vctrl_points=points, temps=[27.0],
        freq=[[[900e6 + 600e6 * (point - 0.6) for point in points]]],
        pump_vctrl=[0.3, 0.9], i_up=[20.1e-6, 20.2e-6], i_dn=[20.3e-6, 20.4e-6],
        reset_pulse=0.43e-9, divider_delay=0.5e-9, r_filter=19e3, c1=29e-12, c_vctrl=0.99e-12,
        vtoi_pole=[1.3e8, 1.6e8, 1.7e8], preset_r=1e3, vmid=0.6, trip_lo=0.45, trip_hi=0.75,
        c_pulse=0.68e-12, q_edge=4.6e-15, q_return=3.4e-15,
    )
    values.update(changes)
    return model.Parameters(**values)


def modelled_pulse(params, start, lead):
    """One pulse's readings as the model gives them."""
    from model.loop import pulse_dip, pulse_level, pulse_step
    level_at = lead + params.reset_pulse + loop.LEVEL_AFTER
    return {"start": start, "lead": lead, "dip": pulse_dip(params, start, lead), "step": pulse_step(params),
            "level": pulse_level(params, start, lead, level_at), "level_at": level_at}


def judged_error(inputs, capsys):
    """in_core_dip_error_pct of a model fitted on the given inputs, against the true model's pulse at 375 ps of lead."""
    import dataclasses
    truth = pulse_truth()
    readings = [modelled_pulse(truth, start, lead) for start, lead in ((0.6, 0.2e-9), (0.6, 0.6e-9))]
    blank = dataclasses.replace(inputs, c_pulse=float("nan"), q_edge=float("nan"), q_return=float("nan"))
    fitted = model_bench().pulse_fit(blank, readings)

    # Judge the fit as the ten-cycle run does, on a pulse between the fitted leads
    bench = loop_bench()
    core = modelled_pulse(truth, 0.5985, 0.375e-9)
    modelled, errors = bench.pulse_checks(fitted, core)
    capsys.readouterr()
    bench.in_core_checks({"kvco": 640e6, "kvco_model": 641e6, "pulse": core, "pulse_model": modelled,
                          "pulse_errors": errors, "shape": {"capacitance": 0.57e-12, "at_up": 14e-3}, "params": fitted})
    emitted = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    for name in ("dip", "step", "level"):
        assert float(emitted[f"pulse_{name}_error_pct"]) == pytest.approx(errors[name], abs=0.006)
    return float(emitted["in_core_dip_error_pct"]), errors


def shown(errors):
    return ", ".join(f"{name} {value:.2f} %" for name, value in errors.items())


def test_pulse_fit_on_the_true_inputs_meets_the_row(capsys):
    error, errors = judged_error(pulse_truth(), capsys)
    print(f"pulse fit on the true pump and c_vctrl: {shown(errors)} off, row at {error:.2f} %")
    assert error < 0.01


@pytest.mark.parametrize("scaled, changes", [
    ("Icp halved", lambda truth: dict(i_up=[value / 2 for value in truth.i_up], i_dn=[value / 2 for value in truth.i_dn])),
    ("c_vctrl doubled", lambda truth: dict(c_vctrl=2 * truth.c_vctrl)),
])
def test_pulse_fit_on_scaled_inputs_fails_the_row(scaled, changes, capsys):
    error, errors = judged_error(pulse_truth(**changes(pulse_truth())), capsys)
    print(f"pulse fit with {scaled}: {shown(errors)} off, row at {error:.2f} %")

    # Check that the level alone shows the scale, since the fit puts the dips and the step back
    assert errors["dip"] < 0.5 and errors["step"] < 0.01
    assert errors["level"] > 40
    assert error > dip_limit()


def test_start_state_follows_the_blocks():
    bench = loop_bench()
    from types import SimpleNamespace
    every = bench.start_state(SimpleNamespace(behavioural=[], vdd=1.14))
    assert every.count("xcore.xvco.ring") == 3 and every.count("xcore.xdivn.") == 8 and every.count("xcore.xdiv2.") == 3
    assert "v(xcore.xdivn.xbit0.s)=1.14" in every and "v(xcore.xdiv2.qb)=0" in every
    assert bench.start_state(SimpleNamespace(behavioural=["vco", "div2", "divn"], vdd=1.2)) == ""
    assert "xdiv2" not in bench.start_state(SimpleNamespace(behavioural=["div2"], vdd=1.2))


# launching_edges

def test_launching_edges_past_one_period():
    print("launching_edges: 1.37 ns from osc to fb against a 1.11 ns osc period, traced through both dividers")
    period = 1.11e-9
    osc = np.arange(80) * period
    clk = osc + 0.12e-9
    qb = clk[::2] + 0.2e-9
    half = qb + 0.1e-9
    ck = half + 0.15e-9
    latch = ck[::9][1:] + 0.6e-9
    fb = latch + 0.2e-9
    launched = loop.launching_edges(fb, [latch, ck, half, qb, clk, osc])
    assert np.allclose((fb - launched) * 1e12, 1370, rtol=0, atol=1e-3)
    assert np.array_equal(launched, osc[::18][1:])
    nearest = np.array([osc[osc < edge][-1] for edge in fb])
    assert np.allclose((fb - nearest) * 1e12, 260, rtol=0, atol=1e-3)


def test_launching_edges_without_an_earlier_crossing():
    with pytest.raises(ValueError, match=r"path\[1\]: no crossing"):
        loop.launching_edges([5e-9], [[4e-9], [4.5e-9]])


def test_placed_reference_has_the_corners_of_the_reference_source():
    print("ten-cycle run: the reference placed inside the run has the corners of a reference written ahead")
    bench = loop_bench()
    period = 1 / bench.FREF
    first = bench.PLACED_LEAD + bench.OFFSET
    length = first + (bench.CYCLES + 0.5) * period
    rises = bench.reference_edges(bench.OFFSET, length, bench.OFFSET + (bench.LATE_CYCLES - 0.5) * period, -2 * bench.OFFSET)
    written = bench.reference_source(rises, length, 1.2).split("pwl(")[1].rstrip(")").split()
    pairs = bench.reference_pairs(rises, length, 1.2)
    assert written[:2] == ["0", "0"]
    assert [float(value) for value in written[2::2]] == pytest.approx([time for time, _ in pairs], abs=1e-16)
    assert [float(value) for value in written[3::2]] == [level for _, level in pairs]
    control = bench.placed_control("tran 1p 1n 0 1p", 0.6, 1.2, period)
    assert control.count("let ref_") == len(pairs)
    assert control.index("stop when time > 1.0000e-07") < control.index("tran 1p 1n") < control.index("meas tran prerun_fb")
    assert control.rstrip().endswith("resume")


# whole deck's pauses

PAUSED_LOG = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
10: condition met: stop  when time > 4.52246e-08
doAnalyses: Too many iterations without convergence

tran simulation interrupted
11: condition met: stop  when time > 6.52246e-08
doAnalyses: pause requested

simulation interrupted
"""


def test_solver_faults_first_pause_after_gmin_stepping():
    assert loop_bench().solver_faults(PAUSED_LOG) == []


def test_solver_faults_message_without_gmin_stepping():
    text = PAUSED_LOG.replace("Note: Dynamic gmin stepping completed\n", "")
    assert loop_bench().solver_faults(text) == ["doAnalyses: Too many iterations without convergence"]


def test_solver_faults_message_at_a_later_pause():
    text = PAUSED_LOG + "12: condition met: stop  when time > 8.5e-08\ndoAnalyses: Too many iterations without convergence\n"
    assert loop_bench().solver_faults(text) == ["doAnalyses: Too many iterations without convergence"]


def test_solver_faults_timestep_too_small():
    text = PAUSED_LOG + "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1.25e-21: trouble with node xcore.osc\n"
    assert len(loop_bench().solver_faults(text)) == 2


# settling deck

def settling_text(bench, rail=0.7612):
    from types import SimpleNamespace
    curve = ([0.45, 0.525, 0.6, 0.675, 0.75], [780e6, 840e6, 900e6, 955e6, 1005e6])
    return bench.settling_deck(SimpleNamespace(vdd=1.2), curve, 700e-12, 18, 0.6, [], 1e-7, 1.0, rail)


def instance(text, name):
    return next(line.split() for line in text.split("\n") if line.split()[:1] == [name])


def test_settling_deck_holds_the_vtoi_on_transistors():
    print("settling deck: op-amp and V-to-I devices as canlume_vco wires them, rail held, ring driven from sense")
    bench = loop_bench()
    text = settling_text(bench)
    assert instance(text, "xamp") == "xamp vdd 0 sense vctrl gate ib_amp canlume_opamp".split()
    assert instance(text, "xsense") == "xsense vdd 0 vdd gate sense rail canlume_vco_vtoi".split()
    assert instance(text, "vrail") == "vrail rail 0 0.76120".split()
    chain = instance(text, "xchain")
    assert chain[1:5] == ["sense", "osc", "fb", "canlume_chain"]
    assert "vctrl" not in chain


def test_settling_deck_has_no_model_pole_or_load():
    print("settling deck: no V-to-I pole and no load capacitor from the model, vctrl loaded by its wire alone")
    bench = loop_bench()
    text = settling_text(bench)
    assert "pole" not in text.lower()
    assert "cvco" not in text
    loads = [line.split() for line in text.split("\n") if line[:1].lower() == "c" or "cparasitic" in line]
    assert [line[0] for line in loads if "vctrl" in line[1:3]] == ["XCW1"]


def test_settling_deck_keeps_the_core_wire_loads():
    from pathlib import Path
    bench = loop_bench()
    text = settling_text(bench)
    core = (Path(bench.ROOT) / "netlist" / "canlume_core.spice").read_text()
    # osc, half and gated are behavioural or absent in the settling run
    for line in core.split("\n"):
        fields = line.split()
        if fields[:1] and fields[0].startswith("XCW") and fields[1] not in ("osc", "half", "gated"):
            assert f"{fields[0]} {fields[1]} 0 cparasitic {fields[4]}" in text


def test_settling_chain_reads_its_control_port_alone():
    print("canlume_chain: the d_osc reads the control port with no buffer or RC in front of it")
    from pathlib import Path
    bench = loop_bench()
    chain = (Path(bench.ROOT) / "bench" / "behavioural" / "canlume_chain.spice").read_text()
    header = instance(chain, ".subckt")
    assert header[1:5] == ["canlume_chain", "control", "osc", "fb"]
    assert not any(param.startswith("pole=") for param in header)
    assert instance(chain, "aosc")[1] == "control"
    elements = [line.split()[0].lower() for line in chain.split("\n") if line.strip() and line.split()[0][0] not in "*."]
    assert all(name.startswith("a") for name in elements)


def test_settling_deck_writes_every_ripple_node():
    bench = loop_bench()
    text = settling_text(bench)
    assert "sense" in bench.SETTLING_RIPPLE and "vctrl" in bench.SETTLING_RIPPLE
    written = next(line for line in text.split("\n") if line.startswith("wrdata"))
    saved = next(line for line in text.split("\n") if line.startswith(".save"))
    for node in bench.SETTLING_RIPPLE:
        assert f"v({node})" in written.split() and f"v({node})" in saved.split()


def test_settling_deck_rail_follows_the_rail_deck():
    from types import SimpleNamespace
    bench = loop_bench()
    params = SimpleNamespace(vtoi_vctrl=[0.45, 0.6, 0.75], vtoi_rail=[0.70, 0.76, 0.82])
    assert bench.vtoi_rail(params, 0.6) == pytest.approx(0.76)
    assert bench.vtoi_rail(params, 0.525) == pytest.approx(0.73)


# static phase at rest

C1 = 29e-12
C_VCTRL = 1e-12
R_FILTER = 19e3
ICP = 20e-6


def filter_readings(charges, period=20e-9, read_before=2e-9):
    """C1's node and vctrl read before each pulse of a filter that takes each cycle's charge on vctrl and passes it to C1
    through R, starting at rest at 0.6 V."""
    tau = R_FILTER * C1 * C_VCTRL / (C1 + C_VCTRL)
    zero, vctrl = 0.6, 0.6
    zeros, vctrls = [zero], [vctrl]
    for charge in charges:
        vctrl += charge / C_VCTRL
        total = C1 * zero + C_VCTRL * vctrl
        mean = total / (C1 + C_VCTRL)
        apart = (vctrl - zero) * np.exp(-(period - read_before) / tau)
        zero, vctrl = mean - apart * C_VCTRL / (C1 + C_VCTRL), mean + apart * C1 / (C1 + C_VCTRL)
        zeros.append(zero)
        vctrls.append(vctrl)
    return np.array(zeros), np.array(vctrls)


def ten_cycles(rest_phase=-7e-12):
    """Phases of five late and five early cycles, fb moving as the loop pulls it, and the filter's readings for a pump
    that delivers Icp from the given zero-charge phase."""
    phases = np.concatenate([-0.38e-9 + 12e-12 * np.arange(5), 0.21e-9 + 15e-12 * np.arange(5)])
    zero, vctrl = filter_readings(ICP * (phases - rest_phase))
    return phases, zero, vctrl


def test_cycle_charges_conserve_the_pump_charge():
    print("cycle_charges: each cycle's charge from C1 and vctrl, part of it still on vctrl at the reading")
    charges = np.array([-6e-15, -5e-15, 4e-15, 4e-15, 0.0])
    zero, vctrl = filter_readings(charges)
    assert loop.cycle_charges(zero, vctrl, C1, C_VCTRL) == pytest.approx(charges, abs=1e-21)
    alone = loop.cycle_charges(zero, vctrl, C1, 0.0)
    assert abs(alone[0] - charges[0]) > 0.3 * abs(charges[0])


def test_zero_charge_phase_recovered():
    print("zero_charge_phase: a pump at rest 7 ps ahead, read from three late and three early cycles")
    phases, zero, vctrl = ten_cycles(-7e-12)
    charges = loop.cycle_charges(zero, vctrl, C1, C_VCTRL)
    late, early = slice(0, 3), slice(5, 8)
    phase, gain = loop.zero_charge_phase(phases[late], charges[late], phases[early], charges[early])
    assert phase == pytest.approx(-7e-12, abs=1e-15)
    assert gain == pytest.approx(ICP, rel=1e-6)

    # C1's steps alone lose the charge still on vctrl and carry the late side's into the first early cycle
    alone = loop.cycle_charges(zero, vctrl, C1, 0.0)
    biased, _ = loop.zero_charge_phase(phases[late], alone[late], phases[early], alone[early])
    assert abs(biased + 7e-12) > 10e-12


def test_zero_charge_phase_follows_the_rest_phase():
    for rest_phase in (-25e-12, 0.0, 18e-12):
        phases, zero, vctrl = ten_cycles(rest_phase)
        charges = loop.cycle_charges(zero, vctrl, C1, C_VCTRL)
        phase, _ = loop.zero_charge_phase(phases[:5], charges[:5], phases[5:9], charges[5:9])
        assert phase == pytest.approx(rest_phase, abs=1e-15)


def test_drift_corrected_phase_known_answer():
    print("drift_corrected_phase: C1 and vctrl up 0.1 mV over ten cycles with fb 12 ps late")
    zero = np.array([0.6, 0.6001])
    vctrl = np.array([0.6003, 0.6004])
    charge = float(loop.cycle_charges(zero, vctrl, C1, C_VCTRL).sum())
    assert charge == pytest.approx(3e-15, rel=1e-6)
    # 3 fC over ten cycles is 0.3 fC a cycle, which 20 uA delivers in 15 ps
    assert loop.drift_corrected_phase(12e-12, charge, 10, ICP) == pytest.approx(-3e-12, abs=1e-18)
    assert loop.drift_corrected_phase(12e-12, -charge, 10, ICP) == pytest.approx(27e-12, abs=1e-18)
    assert loop.drift_corrected_phase(12e-12, 0.0, 10, ICP) == 12e-12


@pytest.mark.parametrize("zero, vctrl, c1, c_vctrl, message", [
    ([0.6, 0.61], [0.6, 0.61, 0.62], C1, C_VCTRL, "unequal"),
    ([0.6], [0.6], C1, C_VCTRL, "at least 2"),
    ([0.6, np.nan], [0.6, 0.6], C1, C_VCTRL, "non-finite"),
    ([0.6, 0.61], [0.6, 0.61], 0.0, C_VCTRL, "c1: must be positive"),
    ([0.6, 0.61], [0.6, 0.61], C1, -1e-12, "c_vctrl: must not be negative"),
    ("garbled", [0.6, 0.61], C1, C_VCTRL, "numeric"),
])
def test_cycle_charges_garbled(zero, vctrl, c1, c_vctrl, message):
    with pytest.raises(ValueError, match=message):
        loop.cycle_charges(zero, vctrl, c1, c_vctrl)


@pytest.mark.parametrize("late_phases, late_charges, early_phases, early_charges, message", [
    ([-0.3e-9], [-6e-15], [0.3e-9], [-1e-15], "must be negative with the reference late and positive early"),
    ([-0.3e-9], [1e-15], [0.3e-9], [6e-15], "must be negative with the reference late and positive early"),
    ([-0.3e-9], [-6e-15], [0.3e-9], [0.0], "must be negative with the reference late and positive early"),
    ([0.3e-9], [-6e-15], [-0.3e-9], [6e-15], "fb must come later"),
    ([-0.3e-9, -0.29e-9], [-6e-15], [0.3e-9], [6e-15], "unequal"),
    ([], [], [0.3e-9], [6e-15], "at least 1"),
    ([-0.3e-9], [-6e-15], [np.inf], [6e-15], "non-finite"),
    ([-0.3e-9], [-6e-15], [[0.3e-9]], [6e-15], "1-D"),
])
def test_zero_charge_phase_garbled(late_phases, late_charges, early_phases, early_charges, message):
    with pytest.raises(ValueError, match=message):
        loop.zero_charge_phase(late_phases, late_charges, early_phases, early_charges)


@pytest.mark.parametrize("phase, charge, cycles, current, message", [
    (12e-12, 3e-15, 10, 0.0, "current: must be positive"),
    (12e-12, 3e-15, 10, -20e-6, "current: must be positive"),
    (12e-12, 3e-15, 0, ICP, "cycles: must be at least 1"),
    (12e-12, 3e-15, 2.5, ICP, "whole number"),
    (np.nan, 3e-15, 10, ICP, "phase: non-finite"),
    (12e-12, None, 10, ICP, "charge: not a number"),
    (12e-12, [3e-15], 10, ICP, "charge: expected a scalar"),
])
def test_drift_corrected_phase_garbled(phase, charge, cycles, current, message):
    with pytest.raises(ValueError, match=message):
        loop.drift_corrected_phase(phase, charge, cycles, current)


def test_spill_fit_recovers_the_rest_phase_from_c1_alone():
    print("spill_fit: C1's steps alone over nine cycles from rest, the spill fitted")
    phases, zero, vctrl = ten_cycles(-7e-12)
    steps = loop.cycle_charges(zero, vctrl, C1, 0.0)
    phase, gain, spill = loop.spill_fit(phases[:9], steps[:9])
    tau = R_FILTER * C1 * C_VCTRL / (C1 + C_VCTRL)
    assert spill == pytest.approx(np.exp(-18e-9 / tau), abs=0.005)
    assert phase == pytest.approx(-7e-12, abs=0.2e-12)
    assert gain == pytest.approx(ICP * C1 / (C1 + C_VCTRL), rel=0.01)


def test_spill_fit_without_spill():
    phases = np.array([-0.38e-9, -0.35e-9, -0.3e-9, 0.2e-9, 0.25e-9])
    phase, gain, spill = loop.spill_fit(phases, ICP * (phases - 4e-12))
    assert spill == 0.0
    assert phase == pytest.approx(4e-12, abs=1e-18)
    assert gain == pytest.approx(ICP)


@pytest.mark.parametrize("phases, steps, message", [
    ([-0.3e-9, 0.3e-9], [-6e-15, 6e-15], "at least 3"),
    ([-0.3e-9, 0.0, 0.1e-9, 0.3e-9], [-6e-15, 0.0, 6e-15], "unequal"),
    ([0.3e-9, 0.3e-9, 0.3e-9], [-6e-15, 0.0, 6e-15], "all equal"),
    ([-0.3e-9, 0.0, 0.3e-9], [6e-15, 0.0, -6e-15], "does not rise"),
    ([-0.3e-9, 0.0, 0.3e-9], [-6e-15, np.nan, 6e-15], "non-finite"),
])
def test_spill_fit_garbled(phases, steps, message):
    with pytest.raises(ValueError, match=message):
        loop.spill_fit(phases, steps)


def test_spill_fit_beyond_the_spills_tried():
    print("spill_fit: steps that keep 97 % of each charge for later cycles")
    phases = np.array([-0.38e-9, -0.36e-9, -0.3e-9, 0.2e-9, 0.25e-9, 0.3e-9])
    steps, held = [], 0.0
    for charge in ICP * phases:
        held = 0.97 * held + 0.03 * charge
        steps.append(held)
    with pytest.raises(ValueError, match="largest spill tried, 0.900"):
        loop.spill_fit(phases, steps)
