"""Clock gate sequence figures"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "bench" / "clkgate_sequence.py"
SPEC = importlib.util.spec_from_file_location("clkgate_sequence", SCRIPT)
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

SUPPLY = 1.2
STEP = 2e-12
EDGE = 40e-12
STOP = 11e-9
EVENT = 6e-9

# Pin lines of every case as the harness prints them, times in ns from the case start
RECORDS = {
    "clock_good": [(0.0, "0000"), (8500.0, "0001"), (8540.0, "0011")],
    "reset": [(0.0, "0011"), (0.0, "0100")],
    "loss_of_lock": [(0.0, "0011"), (715.0, "0001"), (755.0, "0000")],
    "rate_change": [(0.0, "0011"), (75.0, "0001"), (115.0, "0000")],
    "start_cleared": [(0.0, "0011"), (75.0, "0001"), (115.0, "0000")],
    "output_disabled": [(0.0, "0011"), (55.0, "0001")],
    "output_enabled": [(0.0, "0001"), (60.0, "0011")],
    "power_down": [(0.0, "0011"), (75.0, "0001"), (115.0, "0100"), (195.0, "1100")],
    "lost_reference": [(0.0, "0011"), (141.0, "0100")],
}


def harness_text(records=RECORDS, kinds=None):
    """Harness output for the given records."""
    kinds = kinds or bench.CASES
    lines = []
    for name, rows in records.items():
        lines.append(f"case {name} {kinds[name]} at 100.000")
        for moment, levels in rows:
            pins = " ".join(f"{pin}={level}" for pin, level in zip(bench.PINS, levels))
            lines.append(f"pins {name} {moment:.3f} {pins}")
        lines.append(f"end {name} at 700.000")
    return "\n".join(lines + ["done"])


def sequences(records=RECORDS):
    """Sequences as the bench reads them from the harness."""
    found = {}
    for name, case in bench.read_cases(harness_text(records)).items():
        before, changes = bench.pin_changes(case["rows"])
        bench.check_case(name, case["kind"], before, changes)
        found[name] = {"kind": case["kind"], "before": before, "changes": changes}
    return found


def clock(time, start=None, stop=None):
    """The bench's oscillator with 40 ps edges, held low before start and from stop."""
    phase = np.mod(time - 0.5e-9, bench.PERIOD) / bench.PERIOD
    ramp = bench.PERIOD / EDGE
    wave = np.clip(np.minimum(phase, 0.5 - phase) * ramp + 0.5, 0, 1) * SUPPLY
    if start is not None:
        wave = np.where(time >= start, wave, 0.0)
    if stop is not None:
        wave = np.where(time < stop, wave, 0.0)
    return wave


def test_harness_output_is_read_case_by_case():
    print("sequence pins: the harness's cases and levels")
    cases = bench.read_cases(harness_text())
    assert list(cases) == list(bench.CASES)
    assert cases["power_down"]["kind"] == "close"
    assert cases["power_down"]["rows"][3] == (195000, {"pd": 1, "settle": 1, "gate_enable": 0, "core_rst_n": 0})


def test_unknown_level_fails():
    print("sequence pins: an x on a pin")
    records = dict(RECORDS, reset=[(0.0, "0011"), (0.0, "0x00")])
    with pytest.raises(SystemExit, match="unknown level"):
        bench.read_cases(harness_text(records))


def test_missing_case_fails():
    print("sequence pins: a case the harness did not run")
    records = {name: rows for name, rows in RECORDS.items() if name != "rate_change"}
    with pytest.raises(SystemExit, match="rate_change"):
        bench.read_cases(harness_text(records))


def test_unknown_case_fails():
    print("sequence pins: a case the bench does not know")
    records = dict(RECORDS, stray=[(0.0, "0011")])
    with pytest.raises(SystemExit, match="stray"):
        bench.read_cases(harness_text(records, dict(bench.CASES, stray="close")))


def test_case_of_the_wrong_kind_fails():
    print("sequence pins: an opening that the harness calls a close")
    with pytest.raises(SystemExit, match="output_enabled"):
        bench.read_cases(harness_text(kinds=dict(bench.CASES, output_enabled="close")))


def test_changes_in_one_instant_are_merged():
    print("sequence pins: two lines at one instant give one change of each pin")
    rows = [(0, {"pd": 0, "settle": 0, "gate_enable": 1, "core_rst_n": 1}),
            (5000, {"pd": 0, "settle": 1, "gate_enable": 1, "core_rst_n": 1}),
            (5000, {"pd": 0, "settle": 1, "gate_enable": 0, "core_rst_n": 0})]
    before, changes = bench.pin_changes(rows)
    assert before["gate_enable"] == 1
    assert changes == [(0, "settle", 1), (0, "gate_enable", 0), (0, "core_rst_n", 0)]


def test_case_with_no_move_fails():
    print("sequence pins: a case in which no pin moved")
    records = dict(RECORDS, reset=[(0.0, "0011"), (0.0, "0011")])
    with pytest.raises(SystemExit, match="no pin of the gate moved in the reset case"):
        sequences(records)


def test_close_from_a_closed_gate_fails():
    print("sequence pins: a close that starts with gate_enable low")
    records = dict(RECORDS, reset=[(0.0, "0001"), (0.0, "0100")])
    with pytest.raises(SystemExit, match="did not start from clock good"):
        sequences(records)


def test_opening_that_leaves_enable_low_fails():
    print("sequence pins: an opening that never raises gate_enable")
    records = dict(RECORDS, clock_good=[(0.0, "0000"), (8500.0, "0001")])
    with pytest.raises(SystemExit, match="did not raise gate_enable"):
        sequences(records)


def test_same_pins_are_run_once():
    print("sequence pins: names that give the same pins share one stimulus")
    groups = [names for names, _ in bench.distinct(sequences())]
    assert groups == [["clock_good"], ["reset", "lost_reference"], ["loss_of_lock", "rate_change", "start_cleared"],
                      ["output_disabled"], ["output_enabled"], ["power_down"]]


def test_long_waits_lose_whole_periods():
    print("sequence pins: 40 and 80 ns waits cut to the deck's wait")
    changes = [(0, "gate_enable", 0), (40000, "core_rst_n", 0), (120000, "pd", 1)]
    placed = [moment for moment, _, _ in bench.shorten(changes)]
    assert placed[0] == 0.0
    assert math.isclose(placed[1], bench.WAIT * bench.PERIOD, rel_tol=1e-9)
    assert math.isclose(placed[2], 2 * bench.WAIT * bench.PERIOD, rel_tol=1e-9)
    kept = [moment for moment, _, _ in bench.shorten(changes, full=True)]
    assert math.isclose(kept[2], 120e-9, rel_tol=1e-9)


def test_cut_keeps_the_oscillator_phase():
    print("sequence pins: a wait of 37.3 periods keeps its 0.3")
    changes = [(0, "gate_enable", 0), (round(37.3 * bench.PERIOD * 1e12), "core_rst_n", 0)]
    placed = bench.shorten(changes)[1][0] / bench.PERIOD
    assert math.isclose(placed, bench.WAIT + 0.3, abs_tol=1e-3)


def test_short_waits_are_kept():
    changes = [(0, "gate_enable", 0), (2000, "core_rst_n", 0)]
    assert math.isclose(bench.shorten(changes)[1][0], 2e-9, rel_tol=1e-9)


def test_chains_cover_every_distinct_sequence():
    print("sequence plan: two gate chains over six distinct sequences")
    plans = bench.gate_plans(bench.distinct(sequences()))
    chains = [[names[0] for names, _ in plan["chain"]] for plan in plans]
    assert chains == [["clock_good", "output_disabled", "output_enabled", "power_down"],
                      ["clock_good", "loss_of_lock", "clock_good", "reset"]]


def test_distinct_close_outside_the_chains_gets_a_gate():
    print("sequence plan: start_cleared apart from loss_of_lock runs on a gate of its own")
    records = dict(RECORDS, start_cleared=[(0.0, "0011"), (75.0, "0001"), (135.0, "0000")])
    plans = bench.gate_plans(bench.distinct(sequences(records)))
    assert [names[0] for names, _ in plans[-1]["chain"]] == ["clock_good", "start_cleared"]


def test_broken_chain_fails():
    print("sequence plan: an opening that does not follow from the close before it")
    records = dict(RECORDS, output_disabled=[(0.0, "0011"), (55.0, "0000")])
    with pytest.raises(SystemExit, match="output_enabled starts from"):
        bench.gate_plans(bench.distinct(sequences(records)))


def test_timeline_spaces_the_cases():
    print("sequence plan: deck times of gate 2")
    plan = bench.gate_plans(bench.distinct(sequences()))[1]
    cases, watch = bench.timeline(plan, 0.0)
    period = bench.PERIOD
    starts = [(case["first"] - bench.OPEN) / period for case in cases]
    opening_rise = (cases[0]["rise"] - bench.OPEN) / period
    assert opening_rise == pytest.approx(bench.WAIT)
    assert starts[1] == pytest.approx(bench.WAIT + bench.HELD_OPEN)
    assert starts[2] == pytest.approx(starts[1] + max(bench.CLOSED, bench.WAIT + bench.REST))
    assert starts[3] == pytest.approx(starts[2] + bench.WAIT + bench.HELD_OPEN)
    assert (watch - bench.OPEN) / period == pytest.approx(starts[3] + max(bench.CLOSED, bench.TAIL))


def test_gate_closing_on_a_falling_edge_gives_whole_pulses():
    print("sequence figures: a gate that closes after a whole pulse")
    time = np.arange(0, STOP, STEP)
    close = 0.5e-9 + 7.5 * bench.PERIOD
    found = bench.judge_close(time, clock(time, stop=close), SUPPLY, EVENT, STOP)
    assert found["runts"] == 0
    assert math.isclose(found["high"], bench.PERIOD / 2, rel_tol=0.02)
    assert math.isclose(found["low"], bench.PERIOD / 2, rel_tol=0.02)
    assert math.isclose(found["close"], close - EVENT, abs_tol=30e-12)


def test_full_swing_cut_pulse_is_short():
    print("sequence figures: a pulse cut to 200 ps with a full swing")
    time = np.arange(0, STOP, STEP)
    rise = 0.5e-9 + 6 * bench.PERIOD
    found = bench.judge_close(time, clock(time, stop=rise + 200e-12), SUPPLY, EVENT, STOP)
    assert found["runts"] == 0
    assert math.isclose(found["high"], 200e-12, abs_tol=10e-12)


def test_pulse_in_flight_belongs_to_the_close():
    print("sequence figures: a pulse that starts before the event and is cut after it")
    time = np.arange(0, STOP, STEP)
    rise = 0.5e-9 + 6 * bench.PERIOD
    found = bench.judge_close(time, clock(time, stop=rise + 200e-12), SUPPLY, rise + 100e-12, STOP)
    assert math.isclose(found["high"], 200e-12, abs_tol=10e-12)


def test_runt_is_counted():
    print("sequence figures: a half-swing runt after the gate closed")
    time = np.arange(0, STOP, STEP)
    wave = clock(time, stop=0.5e-9 + 6 * bench.PERIOD)
    bump = np.clip(1 - np.abs(time - 8.5e-9) / 100e-12, 0, None) * 0.5 * SUPPLY
    found = bench.judge_close(time, np.maximum(wave, bump), SUPPLY, EVENT, STOP)
    assert found["runts"] == 1


def test_gate_that_stays_open_has_no_close():
    print("sequence figures: a gate that never closes")
    time = np.arange(0, STOP, STEP)
    found = bench.judge_close(time, clock(time), SUPPLY, EVENT, STOP)
    assert math.isnan(found["close"])


def test_close_too_near_the_window_end_is_not_seen():
    print("sequence figures: a close less than 1.5 periods before the next case")
    time = np.arange(0, STOP, STEP)
    close = 0.5e-9 + 7.5 * bench.PERIOD
    found = bench.judge_close(time, clock(time, stop=close), SUPPLY, EVENT, close + bench.PERIOD)
    assert math.isnan(found["close"])


def test_opening_with_whole_pulses():
    print("sequence figures: a gate that opens on a rising edge")
    time = np.arange(0, STOP, STEP)
    rise = 2e-9
    start = 0.5e-9 + 3 * bench.PERIOD - 0.25 * bench.PERIOD
    found = bench.judge_open(time, clock(time, start=start), SUPPLY, 1e-9, rise, STOP)
    assert found["early"] == 0
    assert found["runts"] == 0
    assert math.isclose(found["open"], 0.5e-9 + 3 * bench.PERIOD - rise, abs_tol=30e-12)
    assert math.isclose(found["high"], bench.PERIOD / 2, rel_tol=0.02)


def test_pulse_before_gate_enable_rises_is_early():
    print("sequence figures: a pulse between core_rst_n and gate_enable")
    time = np.arange(0, STOP, STEP)
    found = bench.judge_open(time, clock(time, start=1e-9), SUPPLY, 1e-9, 4e-9, STOP)
    assert found["early"] > 0
    assert math.isnan(found["open"])


def test_gate_that_never_opens_has_no_opening():
    print("sequence figures: a gate that stays closed")
    time = np.arange(0, STOP, STEP)
    found = bench.judge_open(time, np.zeros_like(time), SUPPLY, 1e-9, 2e-9, STOP)
    assert math.isnan(found["open"])
    assert found["high"] == float("inf")


def test_missing_wave_fails():
    print("sequence figures: a run without a gate's wave")
    plan = bench.gate_plans(bench.distinct(sequences()))[0]
    time = np.arange(0, 40e-9, STEP)
    table = {"scale": time, "v(osc)": clock(time)}
    with pytest.raises(SystemExit, match="no wave v\\(gated_1\\)"):
        bench.judge_gate(table, plan, 0.0, SUPPLY, 40e-9)


def test_free_running_pulse_is_the_half_period():
    time = np.arange(0, STOP, STEP)
    assert math.isclose(bench.free_running(time, clock(time), SUPPLY), bench.PERIOD / 2, rel_tol=0.02)


def test_pwl_steps_with_the_logic_edge():
    text = bench.pwl([(0.0, 1), (1e-9, 0), (2e-9, 0)], SUPPLY)
    assert text == f"pwl(0 1.2 1.000000e-09 1.2 {1e-9 + bench.EDGE:.6e} 0)"
