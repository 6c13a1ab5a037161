#!/usr/bin/env python3
"""Clock gate under the logic's sequences"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from clkgate_power_on import HIGH_WHEN_SET, LOW_WHEN_SET, TILT  # noqa: E402
from setting import Setting  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import crossings, read_table  # noqa: E402

HARNESS = ROOT / "bench" / "clkgate_sequence.sv"
PINS = ["pd", "settle", "gate_enable", "core_rst_n"]
GATE_PORT = {"pd": "pd", "settle": "settle", "gate_enable": "enable", "core_rst_n": "rst_n"}

# Every way the logic opens or closes the gate, in the harness's order
CASES = {
    "clock_good": "open",
    "reset": "close",
    "loss_of_lock": "close",
    "rate_change": "close",
    "start_cleared": "close",
    "output_disabled": "close",
    "output_enabled": "open",
    "power_down": "close",
    "lost_reference": "close",
}
FIRST_OPENING = "clock_good"
CLOCK_GOOD = {"pd": 0, "settle": 0, "gate_enable": 1, "core_rst_n": 1}

FREQUENCY = 900e6
PERIOD = 1 / FREQUENCY
EDGE = 80e-12
OPEN = 1.5e-9
STEP = 4e-12
# Bound the time step at 16 ps, not the 4 ps print step. The error controller still places points along every edge,
# and at tt the gated edges moved by 1.3 ps at most against a 4 ps bound, at a third of the CPU.
MAX_STEP = 16e-12

# Gate chains, each a history that the logic can give one gate
# A distinct close that no chain names runs on a gate of its own after the first opening.
CHAINS = [
    ["clock_good", "output_disabled", "output_enabled", "power_down"],
    ["clock_good", "loss_of_lock", "clock_good", "reset"],
]

# Deck waits in oscillator periods
# A wait inside a case longer than WAIT periods loses whole periods. The logic's waits are whole reference cycles of
# 18 periods, so each change keeps its phase on the oscillator. The gate's slowest close takes under 3 periods, and a
# close still under way at the next change fails the bench. The next case starts HELD_OPEN periods after an opening,
# and after a close CLOSED periods from its first change and REST from its last.
WAIT = 4
HELD_OPEN = 5
CLOSED = 5
REST = 2
TAIL = 2

# Rail ramp and ring start of the power-on case
RAMP = 200e-9
RING_START = 150e-9
POWER_STOP = 180e-9
POWER_STEP = 20e-12
PULSE_LEVEL = 0.2

RUNT_LOW = 0.15
RUNT_HIGH = 0.85


def log(message):
    print(message, flush=True)


def fail(message):
    raise SystemExit(f"clkgate_sequence: {message}")


def read_cases(text):
    """Each case's kind and its pin rows, (ps from the case start, levels), from the harness's output."""
    case_line = re.compile(r"^case (\w+) (open|close) at [0-9.]+$")
    pin_line = re.compile(r"^pins (\w+) ([0-9.]+) " + " ".join(f"{pin}=(\\S+)" for pin in PINS) + r"$")
    cases = {}
    for line in text.splitlines():
        line = line.strip()
        found = case_line.match(line)
        if found:
            name, kind = found.groups()
            if name not in CASES:
                fail(f"the harness ran a case the bench does not know: {name}")
            if CASES[name] != kind:
                fail(f"the harness runs {name} as a case that should {kind} the gate, the bench as one to {CASES[name]} it")
            if name in cases:
                fail(f"the harness ran the {name} case twice")
            cases[name] = {"kind": kind, "rows": []}
            continue
        found = pin_line.match(line)
        if line.startswith("pins ") and not found:
            fail(f"a pin line the bench cannot read: {line}")
        if found:
            name = found[1]
            if name not in cases:
                fail(f"pin line outside a case: {line}")
            levels = found.groups()[2:]
            if any(level not in ("0", "1") for level in levels):
                fail(f"an unknown level on a gate pin: {line}")
            cases[name]["rows"].append((round(float(found[2]) * 1000), dict(zip(PINS, map(int, levels)))))
    missing = [name for name in CASES if name not in cases]
    if missing:
        fail("the harness gave no record of " + ", ".join(missing))
    return cases


def pin_changes(rows):
    """Levels before the first change, and each change as (ps from the first change, pin, level)."""
    if not rows:
        fail("a case with no pin levels")
    before = dict(rows[0][1])

    # keep the levels at the end of each instant
    settled = {}
    for moment, levels in rows:
        settled[moment] = levels
    changes = []
    level = dict(before)
    for moment in sorted(settled):
        for pin in PINS:
            if settled[moment][pin] != level[pin]:
                changes.append((moment, pin, settled[moment][pin]))
                level[pin] = settled[moment][pin]
    if not changes:
        return before, []
    first = changes[0][0]
    return before, [(moment - first, pin, value) for moment, pin, value in changes]


def after(before, changes):
    """Pin levels once every change has happened."""
    levels = dict(before)
    for _, pin, value in changes:
        levels[pin] = value
    return levels


def check_case(name, kind, before, changes):
    """Fail a case that moved no pin, or that does not take the gate from closed to open or from open to closed."""
    if not changes:
        fail(f"no pin of the gate moved in the {name} case")
    end = after(before, changes)
    if kind == "close":
        if before != CLOCK_GOOD:
            fail(f"the {name} case did not start from clock good: {before}")
        if end["gate_enable"] != 0:
            fail(f"the {name} case left gate_enable high")
    elif before["gate_enable"] != 0 or end["gate_enable"] != 1:
        fail(f"the {name} case did not raise gate_enable from low: {before} to {end}")


def describe(changes):
    """Changes as text, pins that move together in one group."""
    groups = {}
    for moment, pin, value in changes:
        groups.setdefault(moment, []).append(f"{pin} to {value}")
    return ", ".join(" and ".join(names) + f" at +{moment / 1000:.1f} ns" for moment, names in groups.items())


def distinct(sequences):
    """Named sequences grouped by their kind, start levels and changes, in the order of their first names."""
    groups = {}
    for name, sequence in sequences.items():
        key = (sequence["kind"], tuple(sequence["before"][pin] for pin in PINS), tuple(sequence["changes"]))
        groups.setdefault(key, []).append(name)
    return [(names, sequences[names[0]]) for names in groups.values()]


def shorten(changes, full=False):
    """Change times in the deck in seconds, each wait of more than WAIT periods cut by whole periods."""
    moments = sorted({moment for moment, _, _ in changes})
    placed = {moments[0]: 0.0}
    for earlier, later in zip(moments, moments[1:]):
        gap = (later - earlier) * 1e-12
        if not full and gap > WAIT * PERIOD:
            gap -= math.floor((gap - WAIT * PERIOD) / PERIOD + 1e-6) * PERIOD
        placed[later] = placed[earlier] + gap
    return [(placed[moment], pin, value) for moment, pin, value in changes]


def gate_plans(stimuli):
    """The gates of the deck, each with its chain of distinct sequences, checked level by level."""
    group = {name: (names, sequence) for names, sequence in stimuli for name in names}
    chains = [list(chain) for chain in CHAINS]
    unknown = sorted({name for chain in chains for name in chain} - set(group))
    if unknown:
        fail("the gate chains name cases that the logic did not run: " + ", ".join(unknown))
    named = {group[name][0][0] for chain in chains for name in chain}
    for names, sequence in stimuli:
        if names[0] in named:
            continue
        if sequence["kind"] != "close":
            fail(f"no gate chain runs the {names[0]} opening")
        chains.append([FIRST_OPENING, names[0]])

    plans = []
    for number, chain in enumerate(chains, 1):
        steps = [group[name] for name in chain]
        levels = dict(steps[0][1]["before"])
        for names, sequence in steps:
            if sequence["before"] != levels:
                fail(f"gate {number}: {names[0]} starts from {sequence['before']}, the chain leaves {levels}")
            levels = after(sequence["before"], sequence["changes"])
        plans.append({"name": str(number), "chain": steps})
    return plans


def timeline(plan, phase, full=False):
    """Each case of a gate with its pin changes in deck time, and the time its output must be watched to."""
    moment = OPEN + phase
    cases = []
    for names, sequence in plan["chain"]:
        changes = [(moment + offset, pin, value) for offset, pin, value in shorten(sequence["changes"], full)]
        rise = next((time for time, pin, value in changes if pin == "gate_enable" and value == 1), None)
        first, last = changes[0][0], changes[-1][0]
        cases.append({"names": names, "kind": sequence["kind"], "before": sequence["before"], "first": first,
                      "rise": rise, "changes": changes})
        if sequence["kind"] == "open":
            moment = last + HELD_OPEN * PERIOD
            watch = moment
        else:
            moment = max(first + CLOSED * PERIOD, last + REST * PERIOD)
            watch = max(first + CLOSED * PERIOD, last + TAIL * PERIOD)
    return cases, watch


def pwl(points, vdd):
    """A PWL source text from (time, level) steps with the logic's edge."""
    text = [f"0 {points[0][1] * vdd:g}"]
    level = points[0][1]
    for moment, value in points[1:]:
        if value == level:
            continue
        text += [f"{moment:.6e} {level * vdd:g}", f"{moment + EDGE:.6e} {value * vdd:g}"]
        level = value
    return "pwl(" + " ".join(text) + ")"


def sequence_body(plans, phase, vdd, stop, full=False):
    """Deck with every gate chain on a shared oscillator."""
    lines = [
        "* Supply and oscillator",
        f"vsup vdd 0 {vdd}",
        f"vosc src 0 pulse(0 {vdd} 0.5n 60p 60p {PERIOD / 2 - 60e-12:.6e} {PERIOD:.6e})",
    ]
    for plan in plans:
        name = plan["name"]
        cases, _ = timeline(plan, phase, full)
        order = ", ".join(case["names"][0] for case in cases)

        # Give each gate its own driver, so that one gate's close does not move the edges that another gate passes.
        lines += [
            "",
            f"* Oscillator of gate {name} through 1 kohm and an inverter pair",
            f"rosc_{name} src srcr_{name} 1k",
            f"xn1_{name} oscb_{name} srcr_{name} 0 0 sg13_lv_nmos w=0.6u l=0.13u",
            f"xp1_{name} oscb_{name} srcr_{name} vdd vdd sg13_lv_pmos w=1.2u l=0.13u",
            f"xn2_{name} osc_{name} oscb_{name} 0 0 sg13_lv_nmos w=0.6u l=0.13u",
            f"xp2_{name} osc_{name} oscb_{name} vdd vdd sg13_lv_pmos w=1.2u l=0.13u",
        ]
        lines += ["", f"* Gate {name} through {order}, its pins through 1 kohm"]
        for pin in PINS:
            points = [(0.0, cases[0]["before"][pin])]
            points += [(moment, value) for case in cases for moment, changed, value in case["changes"] if changed == pin]
            node = f"{GATE_PORT[pin]}_{name}"
            lines += [f"v{node} {node}src 0 {pwl(points, vdd)}", f"r{node} {node}src {node} 1k"]
        ports = " ".join(f"{GATE_PORT[pin]}_{name}" for pin in ("pd", "settle"))
        lines += [
            f"xgate_{name} vdd 0 {ports} osc_{name} enable_{name} rst_n_{name} gated_{name} canlume_clkgate",
            f"xbuf_{name} vdd 0 gated_{name} out_{name} canlume_outbuf",
            f"cload_{name} out_{name} 0 200f",
        ]
    waves = " ".join(f"v(osc_{plan['name']}) v(gated_{plan['name']})" for plan in plans)
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"echo \"clkgate sequence: events at {phase * 1e12:.1f} ps\"",
        f"tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
        f"wrdata sequence.txt {waves}",
        ".endc",
    ]
    return "\n".join(lines)


def power_on_body(vdd):
    """Deck of one gate powered up enabled on a stopped ring, under the logic's reset levels."""
    tilts = [f"v(xgate.{node})={TILT}" for node in HIGH_WHEN_SET] + [f"v(xgate.{node})=0" for node in LOW_WHEN_SET]
    lines = [
        "* Rail from zero",
        f"vsup vdd 0 pwl(0 0 {RAMP:.3e} {vdd})",
        "",
        "* Ring stopped until late in the ramp, its swing on the rail",
        f"vclock clock 0 pulse(0 1 {RING_START:.3e} 60p 60p {PERIOD / 2 - 60e-12:.6e} {PERIOD:.6e})",
        "bsrc src 0 v=v(clock)*v(vdd)",
        "rosc src srcr 1k",
        "xn1 oscb srcr 0 0 sg13_lv_nmos w=0.6u l=0.13u",
        "xp1 oscb srcr vdd vdd sg13_lv_pmos w=1.2u l=0.13u",
        "xn2 osc oscb 0 0 sg13_lv_nmos w=0.6u l=0.13u",
        "xp2 osc oscb vdd vdd sg13_lv_pmos w=1.2u l=0.13u",
        "",
        "* Reset levels of the logic through 1 kohm, settle on the rail",
        "bsettle settlesrc 0 v=v(vdd)",
        "rsettle settlesrc settle 1k",
        "rpd pd 0 1k",
        "renable enable 0 1k",
        "rrst rst_n 0 1k",
        "",
        "xgate vdd 0 pd settle osc enable rst_n gated canlume_clkgate",
        "xbuf vdd 0 gated out canlume_outbuf",
        "cload out 0 200f",
        "",
        "* Keepers tilted to power up enabled",
        *[f".ic {tilt}" for tilt in tilts],
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "echo \"clkgate sequence: power-on with a stopped ring\"",
        f"tran {POWER_STEP:.3e} {POWER_STOP:.3e} 0 {POWER_STEP:.3e}",
        "wrdata power_on.txt v(vdd) v(osc) v(gated) v(out)",
        ".endc",
    ]
    return "\n".join(lines)


def edges(time, wave, level):
    """Crossings of the level in time order, each with whether it rises."""
    rises = crossings(time, wave, level, "rise")
    falls = crossings(time, wave, level, "fall")
    return sorted([(moment, True) for moment in rises] + [(moment, False) for moment in falls])


def pulses(time, wave, level):
    """High and low pulse widths between successive crossings, each with its start."""
    found = edges(time, wave, level)
    return [(first, second - first, rising) for (first, rising), (second, _) in zip(found, found[1:])]


def runts(time, wave, supply, start, stop):
    """Turning points of the trace inside the middle of the swing."""
    inside = (time[1:-1] >= start) & (time[1:-1] < stop)
    middle = wave[1:-1]
    turning = (middle - wave[:-2]) * (wave[2:] - middle) < 0
    band = (middle > RUNT_LOW * supply) & (middle < RUNT_HIGH * supply)
    return int(np.sum(inside & turning & band))


def free_running(time, osc, supply):
    """Shortest high and low pulse of the oscillator after its first edges."""
    widths = [width for start, width, _ in pulses(time, osc, supply / 2) if start > 1.5e-9]
    if len(widths) < 10:
        fail(f"the oscillator gave {len(widths)} pulses")
    return min(widths)


def shortest(time, gated, supply, start, stop):
    """Shortest high and low pulse that ends inside the window."""
    found = [(width, rising) for first, width, rising in pulses(time, gated, supply / 2) if start <= first + width < stop]
    high = min((width for width, rising in found if rising), default=float("inf"))
    low = min((width for width, rising in found if not rising), default=float("inf"))
    return high, low


def judge_close(time, gated, supply, event, stop):
    """Shortest pulse of the gated output ending from the event on, its runts and the time it closes."""
    high, low = shortest(time, gated, supply, event, stop)
    found = [(moment, rising) for moment, rising in edges(time, gated, supply / 2) if event <= moment < stop]
    falls = [moment for moment, rising in found if not rising]
    closed = bool(falls) and not found[-1][1] and falls[-1] < stop - 1.5 * PERIOD
    return {
        "high": high,
        "low": low,
        "runts": runts(time, gated, supply, event, stop),
        "close": float(falls[-1] - event) if closed else float("nan"),
    }


def judge_open(time, gated, supply, first, rise, stop):
    """Shortest pulse of the gated output ending from the opening's first change on, its runts and the time it opens.

    It opens if it stays quiet until gate_enable rises, then rises and gives a whole high and low pulse in the window.
    """
    high, low = shortest(time, gated, supply, first, stop)
    found = [(moment, rising) for moment, rising in edges(time, gated, supply / 2) if first <= moment < stop]
    early = [moment for moment, _ in found if moment < rise]
    late = [(moment, rising) for moment, rising in found if moment >= rise]
    opened = not early and len(late) >= 3 and late[0][1]
    return {
        "high": high,
        "low": low,
        "runts": runts(time, gated, supply, first, stop),
        "early": len(early),
        "open": float(late[0][0] - rise) if opened else float("nan"),
    }


def judge_gate(table, plan, phase, supply, stop, full=False):
    """Every case of one gate in one run, each judged from its first change to the next case's."""
    wave = f"v(gated_{plan['name']})"
    if wave not in table:
        fail(f"no wave {wave} in the run at {phase * 1e12:.1f} ps")
    time, gated = table["scale"], table[wave]
    if time[-1] < stop - STEP:
        fail(f"the run at {phase * 1e12:.1f} ps ends at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    cases, _ = timeline(plan, phase, full)
    found = []
    for index, case in enumerate(cases):
        end = cases[index + 1]["first"] if index + 1 < len(cases) else stop
        if case["kind"] == "open":
            result = judge_open(time, gated, supply, case["first"], case["rise"], end)
        else:
            result = judge_close(time, gated, supply, case["first"], end)

            # check that the shortened wait outlasted the close
            later = [moment for moment, _, _ in case["changes"] if moment > case["first"]]
            result["overtaken"] = bool(later) and case["first"] + result["close"] >= later[0]
        result["pulse"] = 0.0 if result["runts"] else min(result["high"], result["low"])
        found.append((case, result))
    return found


def judge_power_on(table, supply):
    """Pulses of the output buffer before the gate is ever enabled, and the ring's start."""
    time = table["scale"]
    starts = crossings(time, table["v(out)"], PULSE_LEVEL * supply, "rise")
    edges = crossings(time, table["v(osc)"], supply / 2, "rise")
    if edges.size < 10:
        fail(f"the power-on ring gave {edges.size} edges")
    return {
        "pulses": int(starts.size),
        "peak_share": float(table["v(out)"].max() / supply),
        "ring_rail": float(np.interp(edges[0], time, table["v(vdd)"])),
    }


def run_logic(folder):
    """Output of an Icarus run of the harness on rtl/."""
    build = folder / "icarus"
    build.mkdir(parents=True, exist_ok=True)
    sources = [str(HARNESS)] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(build / "sequence.vvp")] + sources,
                              capture_output=True, text=True, timeout=300)
    if compiled.returncode != 0:
        fail(f"iverilog failed\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(build / "sequence.vvp")], capture_output=True, text=True, timeout=300)
    (build / "sequence.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "FAIL" in ran.stdout or "done" not in ran.stdout.split():
        fail(f"the logic's run did not finish cleanly\n{ran.stdout}{ran.stderr}")
    return ran.stdout


def pin_sequences(folder):
    """Each case's kind, its levels before the first change and the changes from then on, from the logic."""
    cases = read_cases(run_logic(folder))
    sequences = {}
    for name, case in cases.items():
        before, changes = pin_changes(case["rows"])
        check_case(name, case["kind"], before, changes)
        sequences[name] = {"kind": case["kind"], "before": before, "changes": changes}
        levels = " ".join(f"{pin}={before[pin]}" for pin in PINS)
        log(f"{name}: from {levels}, {describe(changes)}")
    return sequences


def main():
    parser = argparse.ArgumentParser(description="Run every opening and close of the logic into the gate at every osc phase.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--phases", type=int, default=12)
    parser.add_argument("--folder", help="run folder, build/clkgate_sequence/CORNER by default")
    parser.add_argument("--gate", help="another clock gate netlist with the same ports, for comparison")
    parser.add_argument("--full-waits", action="store_true", help="keep the logic's own waits between pin changes")
    args = parser.parse_args()
    setting = Setting("clkgate_sequence", args.corner, args.folder)
    if args.gate:
        if setting.signoff:
            fail("--gate is for runs outside sign-off")
        own = f'.include "{ROOT / "netlist" / "canlume_clkgate.spice"}"'
        if own not in setting.cells:
            fail("the setting does not include the gate netlist")
        setting.cells = setting.cells.replace(own, f'.include "{Path(args.gate).resolve()}"')
    supply = setting.vdd
    log(f"clkgate sequence at {setting.corner}, {args.phases} phases at {FREQUENCY / 1e6:.0f} MHz")

    # take the pin order and timing from the logic
    sequences = pin_sequences(setting.folder)

    # group the sequences that give the gate the same pins
    stimuli = distinct(sequences)
    for names, sequence in stimuli:
        if len(names) > 1:
            log(f"{' and '.join(names)} give the same pin changes at the gate, run once as {names[0]}")
        else:
            log(f"{names[0]} gives pin changes of its own")
    plans = gate_plans(stimuli)
    if args.full_waits:
        log("the decks keep the logic's own waits between pin changes")
    else:
        log(f"the decks cut each wait inside a case of more than {WAIT} periods to {WAIT} to {WAIT + 1} by whole periods")
    for plan in plans:
        cases, watch = timeline(plan, 0.0, args.full_waits)
        steps = "; ".join(f"{case['names'][0]} " + ", ".join(f"{pin} to {value} at {moment * 1e9:.2f} ns"
                                                             for moment, pin, value in case["changes"])
                          for case in cases)
        log(f"gate {plan['name']} at the first phase: {steps}; watched to {watch * 1e9:.2f} ns")

    # run each phase with every gate
    reference = float("inf")
    results = {}
    failures = []
    for step in range(args.phases):
        phase = step * PERIOD / args.phases
        stop = max(timeline(plan, phase, args.full_waits)[1] for plan in plans)
        run = setting.child(f"phase{step:02d}")
        body = sequence_body(plans, phase, supply, stop, args.full_waits)
        run.simulate(run.deck("sequence", f"Clock gate sequences at {phase * 1e12:.1f} ps", body), 20)
        table = read_table(run.folder / "sequence.txt")
        for plan in plans:
            wave = f"v(osc_{plan['name']})"
            if wave not in table:
                fail(f"no wave {wave} in the run at {phase * 1e12:.1f} ps")
            reference = min(reference, free_running(table["scale"], table[wave], supply))
        for plan in plans:
            for case, found in judge_gate(table, plan, phase, supply, stop, args.full_waits):
                name = case["names"][0]
                results.setdefault(name, []).append(found)
                if case["kind"] == "open":
                    timing = f"opened {found['open'] * 1e12:7.1f} ps after gate_enable rose"
                else:
                    timing = f"closed {found['close'] * 1e12:7.1f} ps after the first change"
                log(f"phase {phase * 1e12:6.1f} ps gate {plan['name']} {name:15s} shortest high "
                    f"{found['high'] * 1e12:7.1f} ps, low {found['low'] * 1e12:7.1f} ps, {found['runts']} runts, {timing}")
                where = f"{name} in gate {plan['name']} at {phase * 1e12:.1f} ps"
                if case["kind"] == "open" and found["early"]:
                    failures.append(f"{where} crossed half the supply {found['early']} times before gate_enable rose")
                elif case["kind"] == "open" and np.isnan(found["open"]):
                    failures.append(f"{where} did not open with whole pulses")
                elif case["kind"] == "close" and np.isnan(found["close"]):
                    failures.append(f"{where} did not close")
                elif case["kind"] == "close" and found["overtaken"]:
                    failures.append(f"{where} was still closing when its next pin changed")

    # power up on a stopped ring
    run = setting.child("power_on")
    run.simulate(run.deck("power_on", "Clock gate power-on on a stopped ring", power_on_body(supply)), 10)
    power = judge_power_on(read_table(run.folder / "power_on.txt"), supply)
    log(f"power-on: ring starts with the rail at {power['ring_rail']:.3f} V, {power['pulses']} pulses, "
        f"peak {power['peak_share']:.3f} of the supply")

    # sum up each distinct sequence
    shortest_pulse = float("inf")
    total_runts = 0
    closes = []
    opens = []
    for names, sequence in stimuli:
        found = results.get(names[0], [])
        if len(found) < args.phases:
            fail(f"{names[0]} was judged in {len(found)} runs of {args.phases}")
        pulse = min(result["pulse"] for result in found)
        count = sum(result["runts"] for result in found)
        key = "open" if sequence["kind"] == "open" else "close"
        moments = [result[key] for result in found if not np.isnan(result[key])]
        (opens if key == "open" else closes).extend(moments)
        span = f"{min(moments) / PERIOD:.2f} to {max(moments) / PERIOD:.2f} periods" if moments else "never"
        event = "gate_enable rose" if key == "open" else "the first change"
        log(f"{', '.join(names)}: shortest pulse {pulse * 1e12:.1f} ps over {len(found)} judgements, {count} runts, "
            f"{key}s {span} after {event}")
        shortest_pulse = min(shortest_pulse, pulse)
        total_runts += count

    # print the figures
    print(f"free_running_min_pulse_ps = {reference * 1e12:.1f}")
    print(f"min_pulse_ps = {shortest_pulse * 1e12:.1f}")
    print(f"shortest_pulse_pct = {100 * shortest_pulse / reference:.1f}")
    print(f"runts = {total_runts}")
    if closes:
        print(f"close_max_periods = {max(closes) / PERIOD:.2f}")
    if opens:
        print(f"open_max_periods = {max(opens) / PERIOD:.2f}")
    print(f"power_on_pulses = {power['pulses']}")
    if failures:
        log("FAIL " + "; ".join(failures))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
