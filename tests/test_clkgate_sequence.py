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


# Bisection of each step

PRESENT_GATE = """.subckt canlume_clkgate_flop vdd vss d q clk clkb rst_n rst
XMTN d clkb a vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMAP1 b a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends canlume_clkgate_flop
.subckt canlume_clkgate vdd vss pd settle osc enable rst_n gated
XRTN clear_n clk rst_hold vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XSYNC1 vdd vss enable sync1 clk clkb clear_n rst canlume_clkgate_flop
XSYNC2 vdd vss sync1 sync2 clk clkb rst_hold rst_holdb canlume_clkgate_flop
XLTN sync2 clkb hold vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends canlume_clkgate
"""


def test_step_is_found_between_neighbouring_phases():
    print("bisection: the edge moves on by a period between the fourth and fifth phase")
    phases = [step * bench.PERIOD / 12 for step in range(12)]
    edges = [2e-9] * 4 + [2e-9 + bench.PERIOD] * 8
    assert bench.step_between(phases, edges) == 3


def test_step_in_the_wrap_is_found_at_the_last_pair():
    print("bisection: an edge that steps between the last phase and the first one a period on")
    phases = [step * bench.PERIOD / 12 for step in range(12)]
    assert bench.step_between(phases, [2e-9] * 12) == 11


def test_two_steps_are_not_bisected():
    print("bisection: an edge that steps twice over a period")
    phases = [step * bench.PERIOD / 12 for step in range(12)]
    edges = [2e-9] * 3 + [2e-9 + bench.PERIOD] * 3 + [2e-9 + 2 * bench.PERIOD] * 6
    assert bench.step_between(phases, edges) is None


def test_placements_keep_each_source_phase():
    print("bisection: deck times on the source phase of each change, after the opening source periods")
    period = bench.PERIOD
    moments = [11.5e-9 + 0.3e-12, 5.944e-9, 28.1667e-9, 11.5e-9 + 0.3e-12 + 1e-25]
    events = bench.placements(moments)
    for moment, event in zip(moments, events):
        offset = (event - moment) % period
        assert min(offset, period - offset) < 1e-18
    assert min(events) >= bench.SOURCE_START + bench.LEAD * period
    assert max(events) - min(events) < period
    assert events[0] == pytest.approx(events[3], abs=1e-18)


def test_placements_gather_across_the_period_edge():
    print("bisection: changes at 0.9 and 0.1 of a period land 0.2 periods apart")
    period = bench.PERIOD
    events = bench.placements([bench.SOURCE_START + 0.1 * period, bench.SOURCE_START + 0.9 * period])
    assert events[0] - events[1] == pytest.approx(0.2 * period, rel=1e-9)


def test_window_of_an_opening_starts_at_the_rise():
    print("bisection: the opening at clock good starts from core_rst_n high and gate_enable low")
    found = sequences()
    levels, inside, watch = bench.window(found["clock_good"])
    assert levels == {"pd": 0, "settle": 0, "gate_enable": 0, "core_rst_n": 1}
    assert inside == [(0.0, "gate_enable", 1)]
    assert watch == pytest.approx(bench.HELD_OPEN * bench.PERIOD)


def test_window_of_a_close_keeps_its_later_changes():
    print("bisection: power-down keeps its reset four periods after the close starts, not its pd")
    levels, inside, watch = bench.window(sequences()["power_down"])
    assert levels == bench.CLOCK_GOOD
    assert [(pin, value) for _, pin, value in inside] == [("gate_enable", 0), ("settle", 1), ("core_rst_n", 0)]
    assert inside[1][0] == pytest.approx(bench.WAIT * bench.PERIOD)
    assert all(time < watch for time, _, _ in inside)


def test_groups_share_one_gate_when_the_same_from_the_deciding_change():
    print("bisection: clock good and out_enable written 1 open alike, five groups in all")
    plans = bench.gate_plans(bench.distinct(sequences()))
    groups = bench.bisect_groups(plans)
    assert [group["names"] for group in groups] == [["clock_good", "output_enabled"], ["output_disabled"],
                                                    ["power_down"], ["loss_of_lock", "rate_change", "start_cleared"],
                                                    ["reset", "lost_reference"]]
    opening = groups[0]
    assert [(place["gate"], place["index"]) for place in opening["places"]] == [("1", 0), ("1", 2), ("2", 0), ("2", 2)]
    cases, _ = bench.timeline(plans[0], 0.0)
    assert opening["places"][1]["anchor"] == pytest.approx(cases[2]["rise"])


def judged(edges, kind="close"):
    """Phase-run results with the deciding edge at each phase, as judge_gate gives them."""
    phases = [step * bench.PERIOD / len(edges) for step in range(len(edges))]
    key = "close" if kind == "close" else "open"
    return phases, [(phase, {key: edge - phase}) for phase, edge in zip(phases, edges)]


def test_bracket_takes_the_interval_and_its_edges():
    print("bisection: the interval and edges either side from the phase runs")
    phases, found = judged([2e-9] * 5 + [2e-9 + bench.PERIOD] * 7)
    group = {"kind": "close", "places": [{"gate": "1", "index": 1, "anchor": 11.5e-9}]}
    result, reason = bench.bracket(group, {("1", 1): found}, phases)
    assert reason is None
    assert (result["lo"], result["hi"]) == (phases[4], phases[5])
    assert result["edge_lo"] == pytest.approx(2e-9)
    assert result["edge_hi"] == pytest.approx(2e-9 + bench.PERIOD)


def test_bracket_in_the_wrap_ends_a_period_on():
    print("bisection: a step after the last phase ends at a whole period")
    phases, found = judged([2e-9] * 12)
    group = {"kind": "close", "places": [{"gate": "1", "index": 1, "anchor": 11.5e-9}]}
    result, _ = bench.bracket(group, {("1", 1): found}, phases)
    assert result["hi"] == bench.PERIOD
    assert result["edge_hi"] == pytest.approx(2e-9 + bench.PERIOD)


def test_bracket_of_a_gate_that_never_closed_fails():
    print("bisection: a place that did not close at one phase cannot be bisected")
    phases, found = judged([2e-9] * 5 + [float("nan")] + [2e-9 + bench.PERIOD] * 6)
    group = {"kind": "close", "places": [{"gate": "2", "index": 3, "anchor": 28e-9}]}
    result, reason = bench.bracket(group, {("2", 3): found}, phases)
    assert result is None
    assert "did not close" in reason


def fake_round(step, hang=None):
    """A stand-in for one deck of probes: each probe's edge is the group's low edge below the step phase, else its high."""

    def run(setting, name, title, probes, supply, stages):
        for probe in probes:
            group = probe["group"]
            high = probe["phase"] >= step
            probe.update({"name": "b1", "kind": group["kind"], "case": group["names"][0], "run": name,
                          "settled": True, "overtaken": False, "early": 0, "runts": 0,
                          "edge": group["edge_hi"] if high else group["edge_lo"], "pulse": 500e-12,
                          "dwell": {"reset hold": hang(probe["phase"]) if hang else 0.0}})
            probe["close"] = probe["edge"] - probe["phase"]
        return {}

    return run


def test_bisection_closes_in_on_the_step(monkeypatch):
    print("bisection: a step at 40.1234 ps is found to the resolution in fourteen rounds")
    step = 40.1234e-12
    monkeypatch.setattr(bench, "run_probes", fake_round(step))
    group = {"names": ["output_disabled"], "kind": "close", "lo": 0.0, "hi": bench.PERIOD / 12,
             "edge_lo": 2e-9, "edge_hi": 2e-9 + bench.PERIOD}
    failures = []
    probes, rounds = bench.bisect(None, [group], SUPPLY, [], bench.RESOLUTION, failures)
    assert failures == []
    assert rounds == 14
    assert len(probes) == 14
    assert group["hi"] - group["lo"] <= bench.RESOLUTION
    assert group["lo"] <= step <= group["hi"]


def test_bisection_stops_a_group_whose_probe_did_not_close(monkeypatch):
    print("bisection: a probe that never closes is listed and ends its group")
    run = fake_round(40e-12)

    def broken(setting, name, title, probes, supply, stages):
        run(setting, name, title, probes, supply, stages)
        probes[0]["edge"] = float("nan")
        return {}

    monkeypatch.setattr(bench, "run_probes", broken)
    group = {"names": ["reset"], "kind": "close", "lo": 0.0, "hi": bench.PERIOD / 12,
             "edge_lo": 2e-9, "edge_hi": 2e-9 + bench.PERIOD}
    failures = []
    probes, rounds = bench.bisect(None, [group], SUPPLY, [], bench.RESOLUTION, failures)
    assert rounds == 1
    assert group["stopped"]
    assert failures == ["reset at the bisected phase 46.296 ps did not close"]


def test_other_places_must_step_where_the_bisection_does():
    print("bisection: a second place of a group that steps in another interval is listed")
    period = bench.PERIOD
    phases = [step * period / 12 for step in range(12)]
    group = {"anchor": 10e-9, "lo": 40e-12, "hi": 40.005e-12,
             "places": [{"gate": "1", "anchor": 10e-9}, {"gate": "2", "anchor": 10e-9 + 2 * period + 100e-12},
                        {"gate": "2", "anchor": 10e-9 + 3 * period}],
             "steps": [0, 11, 4]}
    wrong = bench.check_places(group, phases)
    assert len(wrong) == 1
    assert wrong[0].startswith("gate 2 steps between 370.4 and 463.0 ps")


def test_dwell_is_the_longest_stay_in_the_middle():
    print("bisection: a node held at mid-rail for 300 ps")
    time = np.arange(0, 2e-9, 1e-12)
    wave = np.interp(time, [0, 0.5e-9, 0.52e-9, 0.82e-9, 0.84e-9, 2e-9], [SUPPLY, SUPPLY, 0.6, 0.6, 0, 0])
    assert bench.dwell(time, wave, SUPPLY, 0.4e-9, 2e-9) == pytest.approx(0.316e-9, abs=2e-12)
    assert bench.dwell(time, wave, SUPPLY, 0.9e-9, 2e-9) == 0.0


def escape(time, start, offset, tau):
    """A node that sits at mid-rail from start and leaves it upwards as offset times exp((t - start) / tau)."""
    wave = np.where(time < start, 0.0, SUPPLY / 2 + offset * np.exp((time - start) / tau))
    return np.clip(wave, 0, SUPPLY)


def test_divergence_gives_the_time_constant():
    print("bisection: two gates that leave mid-rail the same way, 0.1 and 0.3 mV off it, with tau 45 ps")
    time = np.arange(0, 2e-9, 2e-12)
    tau = bench.divergence(time, escape(time, 0.4e-9, 1e-4, 45e-12), escape(time, 0.4e-9, 3e-4, 45e-12), SUPPLY, 0.3e-9)
    assert tau == pytest.approx(45e-12, rel=0.02)


def test_traces_that_do_not_part_give_no_time_constant():
    time = np.arange(0, 2e-9, 2e-12)
    wave = escape(time, 0.4e-9, 1e-4, 45e-12)
    assert bench.divergence(time, wave, wave + 1e-3, SUPPLY, 0.3e-9) is None


def tau_table(tau):
    """Waves of four gates before a step: the reset hold leaves mid-rail later the nearer the gate is."""
    time = np.arange(0, 3e-9, 2e-12)
    table = {"scale": time}
    for number, offset in enumerate(bench.OFFSETS, 1):
        table[f"v(xgate_b{number}.rst_hold)"] = escape(time, 0.5e-9, 1e-4 * offset / 1e-12, tau)
        table[f"v(xgate_b{number}.hold)"] = np.where(time < 0.6e-9, 0.0, SUPPLY)
    return table


def test_tau_is_fitted_on_the_stage_that_dwells_longer_near_the_step():
    print("bisection: the reset hold dwells longer nearer the step, the output latch does not")
    table = tau_table(60e-12)
    probes = [{"name": f"b{number}", "event": 0.45e-9,
               "dwell": {"reset hold": 100e-12 - 60e-12 * math.log(offset / 1e-12), "output latch": 30e-12}}
              for number, offset in enumerate(bench.OFFSETS, 1)]
    stages = [("reset hold", "rst_hold"), ("output latch", "hold")]
    label, tau = bench.fit_tau(table, probes, stages, SUPPLY)
    assert label == "reset hold"
    assert tau == pytest.approx(60e-12, rel=0.02)


def test_tau_round_fits_its_own_probes(monkeypatch):
    print("bisection: four gates before the step, their pulses judged like any probe")
    step = 40e-12
    fake = fake_round(step, hang=lambda phase: -45e-12 * math.log(step - phase))

    def run(setting, name, title, probes, supply, stages):
        fake(setting, name, title, probes, supply, stages)
        for number, probe in enumerate(probes, 1):
            probe.update({"name": f"b{number}", "event": 0.45e-9})
        return tau_table(45e-12)

    monkeypatch.setattr(bench, "run_probes", run)
    group = {"names": ["reset"], "kind": "close", "lo": step - 0.002e-12, "hi": step + 0.002e-12,
             "edge_lo": 2e-9, "edge_hi": 2e-9 + bench.PERIOD}
    failures = []
    probes = bench.tau_round(None, group, SUPPLY, [("reset hold", "rst_hold")], failures)
    assert failures == []
    assert [probe["phase"] for probe in probes] == pytest.approx([step - offset for offset in bench.OFFSETS], abs=1e-17)
    assert group["stage"] == "reset hold"
    assert group["tau"] == pytest.approx(45e-12, rel=0.02)


def test_stage_nodes_follow_the_netlist():
    print("bisection: the present gate has the reset hold, a gate without it does not")
    labels = [label for label, _ in bench.stage_nodes(PRESENT_GATE)]
    assert labels == ["first flop", "second flop", "reset hold", "output latch"]
    mended = PRESENT_GATE.replace("XRTN clear_n clk rst_hold", "XQIN request requestb").replace("rst_hold rst_holdb", "a b")
    assert [label for label, _ in bench.stage_nodes(mended)] == ["first flop", "second flop", "output latch"]


def test_netlist_without_the_gate_fails():
    with pytest.raises(SystemExit, match="no canlume_clkgate subcircuit"):
        bench.stage_nodes(".subckt canlume_outbuf vdd vss in out\n.ends\n")


def test_included_netlists_are_read_down_their_includes(tmp_path):
    print("bisection: the gate found through a netlist that includes it")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "gate.spice").write_text(PRESENT_GATE)
    (tmp_path / "top.spice").write_text('* top\n.include "cells/gate.spice"\n')
    text = bench.netlist_text(f'.include "{tmp_path / "top.spice"}"\n')
    assert len(bench.stage_nodes(text)) == 4


def test_missing_include_fails(tmp_path):
    with pytest.raises(SystemExit, match="does not exist"):
        bench.netlist_text(f'.include "{tmp_path / "none.spice"}"\n')


def test_probe_of_a_gate_that_was_not_open_is_not_settled():
    print("bisection: a close whose gate passed no pulse in the period before its change")
    time = np.arange(0, 12e-9, STEP)
    event = 4e-9
    probe = {"name": "b1", "run": "bisect00", "kind": "close", "event": event, "phase": 0.0, "changes": [(0.0, "gate_enable", 0)]}
    table = {"scale": time, "v(gated_b1)": clock(time, start=event + 0.2e-9, stop=event + 2e-9)}
    found = bench.judge_probe(table, probe, SUPPLY, 12e-9, [])
    assert not found["settled"]
    table["v(gated_b1)"] = clock(time, stop=event + 2e-9)
    found = bench.judge_probe(table, probe, SUPPLY, 12e-9, [])
    assert found["settled"]
    assert found["edge"] == pytest.approx(found["close"])
