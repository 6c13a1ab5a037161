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
SOURCE_START = 0.5e-9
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

# Bisection of the step in each close and opening
# A bisection deck starts each gate on the levels its pins hold just before the change that decides (the first change of
# a close, gate_enable's rise in an opening), gives it at least LEAD periods of the source and watches it for as long as
# the phase decks do. Sequences that are the same from there on share one gate. From its operating point the gate takes
# about two periods to open, so every probe checks that it was open, or closed, for the period before the change.
LEAD = 2.25
RESOLUTION = 0.01e-12

# Retiming stages by the node that holds the sampled level, relative to the gate
STAGES = [("first flop", "xsync1.a"), ("second flop", "xsync2.a"), ("reset hold", "rst_hold"), ("output latch", "hold")]

# Dwell band of a stage node
DWELL_LOW = 0.3
DWELL_HIGH = 0.7

# Time constant from gates at OFFSETS before the bisected step, all in one deck so that they see the same time steps.
# The stage whose dwell grows most towards the step resolves there. The two nearest gates leave mid-rail the same way,
# and their difference on that stage grows as exp(t / tau) while both are near mid-rail, so tau is fitted to it between
# FIT_LOW and FIT_HIGH of the supply. The offsets stay above the 0.3 ps by which the step can move from deck to deck.
OFFSETS = [0.15e-12, 0.4e-12, 1.1e-12, 3e-12]
FIT_LOW = 0.005
FIT_HIGH = 0.1

# Allow a place of a group to step this far outside its interval, for the same movement of the step between decks
PLACE_TOLERANCE = 1e-12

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


def gate_lines(name, title, before, changes, vdd):
    """Deck lines of one gate with its own oscillator driver, its output buffer and its pins."""

    # Give each gate its own driver, so that one gate's close does not move the edges that another gate passes.
    lines = [
        "",
        f"* Oscillator of gate {name} through 1 kohm and an inverter pair",
        f"rosc_{name} src srcr_{name} 1k",
        f"xn1_{name} oscb_{name} srcr_{name} 0 0 sg13_lv_nmos w=0.6u l=0.13u",
        f"xp1_{name} oscb_{name} srcr_{name} vdd vdd sg13_lv_pmos w=1.2u l=0.13u",
        f"xn2_{name} osc_{name} oscb_{name} 0 0 sg13_lv_nmos w=0.6u l=0.13u",
        f"xp2_{name} osc_{name} oscb_{name} vdd vdd sg13_lv_pmos w=1.2u l=0.13u",
    ]
    lines += ["", f"* Gate {name} {title}, its pins through 1 kohm"]
    for pin in PINS:
        points = [(0.0, before[pin])] + [(moment, value) for moment, changed, value in changes if changed == pin]
        node = f"{GATE_PORT[pin]}_{name}"
        lines += [f"v{node} {node}src 0 {pwl(points, vdd)}", f"r{node} {node}src {node} 1k"]
    ports = " ".join(f"{GATE_PORT[pin]}_{name}" for pin in ("pd", "settle"))
    lines += [
        f"xgate_{name} vdd 0 {ports} osc_{name} enable_{name} rst_n_{name} gated_{name} canlume_clkgate",
        f"xbuf_{name} vdd 0 gated_{name} out_{name} canlume_outbuf",
        f"cload_{name} out_{name} 0 200f",
    ]
    return lines


def source_lines(vdd):
    """Supply and the shared oscillator source."""
    return [
        "* Supply and oscillator",
        f"vsup vdd 0 {vdd}",
        f"vosc src 0 pulse(0 {vdd} {SOURCE_START * 1e9:g}n 60p 60p {PERIOD / 2 - 60e-12:.6e} {PERIOD:.6e})",
    ]


def control_lines(message, stop, waves, output):
    """Transient and its written waves."""
    return [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"echo \"clkgate sequence: {message}\"",
        f"tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
        f"wrdata {output} {waves}",
        ".endc",
    ]


def sequence_body(plans, phase, vdd, stop, full=False):
    """Deck with every gate chain on a shared oscillator."""
    lines = source_lines(vdd)
    for plan in plans:
        cases, _ = timeline(plan, phase, full)
        order = ", ".join(case["names"][0] for case in cases)
        changes = [change for case in cases for change in case["changes"]]
        lines += gate_lines(plan["name"], f"through {order}", cases[0]["before"], changes, vdd)
    waves = " ".join(f"v(osc_{plan['name']}) v(gated_{plan['name']})" for plan in plans)
    return "\n".join(lines + control_lines(f"events at {phase * 1e12:.1f} ps", stop, waves, "sequence.txt"))


def decided(sequence, full=False):
    """Changes in deck time from the first, and the time of the change that decides the close or opening."""
    changes = shorten(sequence["changes"], full)
    if sequence["kind"] == "close":
        return changes, changes[0][0]
    rise = next((time for time, pin, value in changes if pin == "gate_enable" and value == 1), None)
    if rise is None:
        fail("an opening without a rise of gate_enable")
    return changes, rise


def window(sequence, full=False):
    """Pin levels just before the deciding change, and the changes from it to the end of the watch, timed from it."""
    changes, moment = decided(sequence, full)
    levels = after(sequence["before"], [change for change in changes if change[0] < moment])
    watch = (CLOSED if sequence["kind"] == "close" else HELD_OPEN) * PERIOD
    inside = [(time - moment, pin, value) for time, pin, value in changes if moment <= time < moment + watch]
    return levels, inside, watch


def bisect_groups(plans, full=False):
    """Cases that are the same from their deciding change on, each group with every place it has in the gate chains."""
    groups = {}
    for plan in plans:
        cases, _ = timeline(plan, 0.0, full)
        for index, ((names, sequence), case) in enumerate(zip(plan["chain"], cases)):
            levels, inside, watch = window(sequence, full)
            key = (sequence["kind"], tuple(levels[pin] for pin in PINS),
                   tuple((round(time * 1e15), pin, value) for time, pin, value in inside))
            if key not in groups:
                groups[key] = {"names": [], "kind": sequence["kind"], "levels": levels, "changes": inside,
                               "watch": watch, "places": []}
            group = groups[key]
            for name in names:
                if name not in group["names"]:
                    group["names"].append(name)
            anchor = case["first"] if sequence["kind"] == "close" else case["rise"]
            group["places"].append({"gate": plan["name"], "index": index, "anchor": anchor})
    return list(groups.values())


def step_between(phases, edges):
    """Index of the pair of neighbouring phases across which the edge moves on by a period.

    edges are the deciding edge's times from the deciding change at phase zero. The last pair wraps to the first phase
    one period on. None when the edge does not step exactly once over the period.
    """
    values = list(edges) + [edges[0] + PERIOD]
    found = [index for index in range(len(phases)) if values[index + 1] - values[index] > PERIOD / 2]
    return found[0] if len(found) == 1 else None


def placements(moments):
    """Deck times of deciding changes, each on the source phase of its own time, all close together after LEAD periods.

    The changes are gathered from the end of the widest gap between their source phases, so the deck ends early.
    """
    offsets = [(moment - SOURCE_START) % PERIOD for moment in moments]
    ordered = sorted(offsets)
    gaps = [(later - earlier) % PERIOD for earlier, later in zip(ordered, ordered[1:] + ordered[:1])]
    first = ordered[(gaps.index(max(gaps)) + 1) % len(ordered)]
    start = math.ceil((LEAD * PERIOD - first) / PERIOD - 1e-9) * PERIOD + first

    # keep offsets a rounding error below the first one at its side, not a period later
    events = []
    for offset in offsets:
        shift = (offset - first) % PERIOD
        events.append(SOURCE_START + start + (shift - PERIOD if shift > PERIOD - 1e-15 else shift))
    return events


def probe_body(probes, vdd, stop, nodes):
    """Deck with one gate for each probe, every gate on the shared oscillator."""
    lines = source_lines(vdd)
    for probe in probes:
        changes = [(probe["event"] + time, pin, value) for time, pin, value in probe["changes"]]
        lines += gate_lines(probe["name"], f"at {probe['phase'] * 1e12:.3f} ps of {probe['case']}", probe["levels"],
                            changes, vdd)
    waves = " ".join(f"v(osc_{probe['name']}) v(gated_{probe['name']})" +
                     "".join(f" v(xgate_{probe['name']}.{node})" for node in nodes) for probe in probes)
    return "\n".join(lines + control_lines("bisection probes", stop, waves, "probe.txt"))


def netlist_text(lines, folder=None, depth=0):
    """Text of every netlist that the lines include, followed down their own includes."""
    if depth > 4:
        fail("netlist includes nest deeper than four files")
    found = []
    for line in lines.splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        if not match:
            continue
        path = Path(match[1]) if folder is None else folder / match[1]
        if not path.is_file():
            fail(f"an included netlist does not exist: {path}")
        text = path.read_text()
        found += [text, netlist_text(text, path.parent, depth + 1)]
    return "\n".join(found)


def subcircuit(text, name):
    """Lines of a subcircuit, without its own .subckt and .ends lines."""
    match = re.search(rf"^\s*\.subckt\s+{name}\s.*?$(.*?)^\s*\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    return match[1] if match else None


def stage_nodes(text):
    """Retiming stages of the gate netlist, as (label, node) for the nodes that it has."""
    gate = subcircuit(text, "canlume_clkgate")
    flop = subcircuit(text, "canlume_clkgate_flop")
    if gate is None:
        fail("no canlume_clkgate subcircuit in the netlists")
    words = {word.lower() for line in gate.splitlines() if not line.lstrip().startswith("*")
             for word in line.split("$")[0].split()}
    flop_words = set() if flop is None else {word.lower() for line in flop.splitlines()
                                             if not line.lstrip().startswith("*") for word in line.split("$")[0].split()}
    found = []
    for label, node in STAGES:
        instance, _, inner = node.rpartition(".")
        if (instance and instance in words and inner in flop_words) or (not instance and node in words):
            found.append((label, node))
    if not found:
        fail("the gate netlist has none of the retiming stages' nodes")
    return found


def dwell(time, wave, supply, start, stop):
    """Longest time the node spends inside the dwell band between start and stop."""
    inside = (time >= start) & (time <= stop)
    time, wave = time[inside], wave[inside]
    if time.size < 2:
        return 0.0
    levels = (DWELL_LOW * supply, DWELL_HIGH * supply)
    moments = sorted({time[0], time[-1], *crossings(time, wave, levels[0], "both"),
                      *crossings(time, wave, levels[1], "both")})
    longest = 0.0
    for first, second in zip(moments, moments[1:]):
        middle = np.interp((first + second) / 2, time, wave)
        if levels[0] < middle < levels[1]:
            longest = max(longest, second - first)
    return float(longest)


def divergence(time, first, second, supply, start):
    """Time constant of the growing difference of two traces from start to its peak, None unless it grows
    exponentially through the fit band."""
    after_start = time >= start
    time, gap = time[after_start], np.abs(first[after_start] - second[after_start])
    if gap.size < 2:
        return None
    peak = int(np.argmax(gap))
    time, gap = time[:peak + 1], gap[:peak + 1]

    # take the last rise through the fit band before the peak
    chosen = np.flatnonzero((gap > FIT_LOW * supply) & (gap < FIT_HIGH * supply))
    below = np.flatnonzero(gap <= FIT_LOW * supply)
    if below.size:
        chosen = chosen[chosen > below[-1]]
    if chosen.size < 4 or gap[chosen[-1]] < 3 * gap[chosen[0]]:
        return None
    slope = np.polyfit(time[chosen], np.log(gap[chosen]), 1)[0]
    return float(1 / slope) if slope > 0 else None


def fit_tau(table, probes, stages, supply):
    """Stage whose dwell grows most from the farthest probe to the nearest, and its tau from the two nearest."""
    near, second = probes[0], probes[1]
    far = probes[-1]
    label = max(near["dwell"], key=lambda stage: near["dwell"][stage] - far["dwell"][stage])
    node = dict(stages)[label]
    waves = [table[f"v(xgate_{probe['name']}.{node})"] for probe in (near, second)]
    return label, divergence(table["scale"], waves[0], waves[1], supply, min(near["event"], second["event"]))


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


def bracket(group, runs, phases):
    """Phases either side of the group's step at its first place in the chains, with the deciding edge at each.

    Returns None and the reason when a place did not close or open at every phase, or did not step once.
    """
    key = "close" if group["kind"] == "close" else "open"
    steps = []
    for place in group["places"]:
        found = runs[(place["gate"], place["index"])]
        edges = [result[key] + phase for phase, result in found]
        if any(np.isnan(edge) for edge in edges):
            return None, f"gate {place['gate']} did not {key} at every phase"
        index = step_between(phases, edges)
        if index is None:
            return None, f"the {key} in gate {place['gate']} does not step by a period exactly once over the phases"
        steps.append((index, edges))
    index, edges = steps[0]
    wrapped = index + 1 == len(phases)
    group["steps"] = [index for index, _ in steps]
    group["anchor"] = group["places"][0]["anchor"]
    group["lo"], group["hi"] = phases[index], PERIOD if wrapped else phases[index + 1]
    group["edge_lo"], group["edge_hi"] = edges[index], edges[0] + PERIOD if wrapped else edges[index + 1]
    return group, None


def judge_probe(table, probe, supply, stop, stages):
    """Shortest pulses of one probe, its deciding edge from the deciding change at phase zero, and its stages' dwell."""
    name = probe["name"]
    for wave in [f"v(gated_{name})"] + [f"v(xgate_{name}.{node})" for _, node in stages]:
        if wave not in table:
            fail(f"no wave {wave} in bisection run {probe['run']}")
    time, gated = table["scale"], table[f"v(gated_{name})"]
    if time[-1] < stop - STEP:
        fail(f"bisection run {probe['run']} ends at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    event = probe["event"]
    if probe["kind"] == "close":
        result = judge_close(time, gated, supply, event, stop)
        later = [moment for moment, _, _ in probe["changes"] if moment > 0]
        result["overtaken"] = bool(later) and result["close"] >= later[0]
        result["edge"] = result["close"] + probe["phase"]
    else:
        result = judge_open(time, gated, supply, event, event, stop)
        result["edge"] = result["open"] + probe["phase"]
    result["pulse"] = 0.0 if result["runts"] else min(result["high"], result["low"])

    # check that the gate had settled open, or closed, a period before the deciding change
    found = edges(time, gated, supply / 2)
    rises = [moment for moment, rising in found if rising and event - PERIOD <= moment < event]
    result["settled"] = bool(rises) if probe["kind"] == "close" else not any(event - PERIOD <= moment < event
                                                                             for moment, _ in found)
    result["dwell"] = {label: dwell(time, table[f"v(xgate_{name}.{node})"], supply, event, stop) for label, node in stages}
    return result


def run_probes(setting, name, title, probes, supply, stages):
    """One deck of probes, each judged, and the deck's table."""
    events = placements([probe["group"]["anchor"] + probe["phase"] for probe in probes])
    for number, (probe, event) in enumerate(zip(probes, events), 1):
        group = probe["group"]
        probe.update({"name": f"b{number}", "kind": group["kind"], "event": event, "levels": group["levels"],
                      "changes": group["changes"], "case": group["names"][0], "run": name})
    stop = max(probe["event"] + probe["group"]["watch"] for probe in probes)
    run = setting.child(name)
    run.simulate(run.deck("probe", title, probe_body(probes, supply, stop, [node for _, node in stages])), 20)
    table = read_table(run.folder / "probe.txt")
    for probe in probes:
        wave = f"v(osc_{probe['name']})"
        if wave not in table:
            fail(f"no wave {wave} in {name}")
        probe["reference"] = free_running(table["scale"], table[wave], supply)
        probe.update(judge_probe(table, probe, supply, stop, stages))
        hangs = ", ".join(f"{label} {time * 1e12:.0f}" for label, time in probe["dwell"].items())
        key = "close" if probe["kind"] == "close" else "open"
        log(f"{name} {probe['case']} at {probe['phase'] * 1e12:.3f} ps: shortest high {probe['high'] * 1e12:7.1f} ps, "
            f"low {probe['low'] * 1e12:7.1f} ps, {probe['runts']} runts, {key} {probe[key] * 1e12:7.1f} ps, "
            f"dwell (ps) {hangs}")
    return table


def probe_failures(probe):
    """What a probe shows wrong on its own."""
    where = f"{probe['case']} at the bisected phase {probe['phase'] * 1e12:.3f} ps"
    key = "close" if probe["kind"] == "close" else "open"
    if not probe["settled"]:
        return [f"{where} had not settled {'open' if key == 'close' else 'closed'} before its change"]
    if np.isnan(probe["edge"]):
        return [f"{where} did not {key}"]
    if key == "close" and probe["overtaken"]:
        return [f"{where} was still closing when its next pin changed"]
    if key == "open" and probe["early"]:
        return [f"{where} crossed half the supply {probe['early']} times before gate_enable rose"]
    return []


def bisect(setting, groups, supply, stages, resolution, failures):
    """Halve each group's step interval, one deck a round with a gate for each group, down to the resolution."""
    probes = []
    round_number = 0
    while True:
        open_groups = [group for group in groups if not group.get("stopped") and group["hi"] - group["lo"] > resolution]
        if not open_groups:
            return probes, round_number
        round_probes = [{"group": group, "phase": (group["lo"] + group["hi"]) / 2} for group in open_groups]
        run_probes(setting, f"bisect{round_number:02d}", f"Clock gate bisection round {round_number}", round_probes,
                   supply, stages)
        for probe in round_probes:
            group = probe["group"]
            probes.append(probe)
            failures.extend(probe_failures(probe))
            if not probe["settled"] or np.isnan(probe["edge"]):
                group["stopped"] = True
                continue
            below, above = abs(probe["edge"] - group["edge_lo"]), abs(probe["edge"] - group["edge_hi"])
            if min(below, above) > PERIOD / 2:
                failures.append(f"{probe['case']} at the bisected phase {probe['phase'] * 1e12:.3f} ps moved its edge by "
                                f"{min(below, above) * 1e12:.0f} ps from both ends of the interval")
                group["stopped"] = True
            elif below <= above:
                group["lo"] = probe["phase"]
            else:
                group["hi"] = probe["phase"]
        round_number += 1


def tau_round(setting, group, supply, stages, failures):
    """Gates at OFFSETS before the group's bisected step in one deck, and the stage that resolves there with its tau."""
    centre = (group["lo"] + group["hi"]) / 2
    probes = [{"group": group, "phase": centre - offset} for offset in OFFSETS]
    table = run_probes(setting, "tau", "Clock gate resolution before a step", probes, supply, stages)
    for probe in probes:
        failures.extend(probe_failures(probe))
    group["stage"], group["tau"] = fit_tau(table, probes, stages, supply)
    return probes


def check_places(group, phases):
    """Whether every other place of the group steps in the interval that the bisected step falls in."""
    centre = group["anchor"] + (group["lo"] + group["hi"]) / 2
    wrong = []
    for place, index in zip(group["places"][1:], group["steps"][1:]):
        phase = (centre - place["anchor"]) % PERIOD
        low, high = phases[index], phases[index + 1] if index + 1 < len(phases) else PERIOD
        if not low - PLACE_TOLERANCE <= phase <= high + PLACE_TOLERANCE:
            wrong.append(f"gate {place['gate']} steps between {low * 1e12:.1f} and {high * 1e12:.1f} ps, "
                         f"the bisection puts it at {phase * 1e12:.3f} ps")
    return wrong


def main():
    parser = argparse.ArgumentParser(description="Run every opening and close of the logic into the gate at every osc phase.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--phases", type=int, default=12)
    parser.add_argument("--folder", help="run folder, build/clkgate_sequence/CORNER by default")
    parser.add_argument("--gate", help="another clock gate netlist with the same ports, for comparison")
    parser.add_argument("--full-waits", action="store_true", help="keep the logic's own waits between pin changes")
    parser.add_argument("--resolution", type=float, default=RESOLUTION * 1e12,
                        help="width in ps that each step interval is bisected to")
    args = parser.parse_args()
    setting = Setting("clkgate_sequence", args.corner, args.folder)
    if args.gate:
        if setting.signoff:
            fail("--gate is for runs outside sign-off")
        own = f'.include "{ROOT / "netlist" / "canlume_clkgate.spice"}"'
        if own not in setting.cells:
            fail("the setting does not include the gate netlist")
        setting.cells = setting.cells.replace(own, f'.include "{Path(args.gate).resolve()}"')
    if args.resolution <= 0:
        fail("the bisection resolution must be positive")
    resolution = args.resolution * 1e-12
    supply = setting.vdd
    stages = stage_nodes(netlist_text(setting.cells))
    log(f"clkgate sequence at {setting.corner}, {args.phases} phases at {FREQUENCY / 1e6:.0f} MHz, "
        f"each step bisected to {args.resolution:g} ps")
    log("retiming stages watched: " + ", ".join(f"{label} ({node})" for label, node in stages))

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
    runs = {}
    judgements = []
    failures = []
    phases = [step * PERIOD / args.phases for step in range(args.phases)]
    for step, phase in enumerate(phases):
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
            for index, (case, found) in enumerate(judge_gate(table, plan, phase, supply, stop, args.full_waits)):
                name = case["names"][0]
                results.setdefault(name, []).append(found)
                runs.setdefault((plan["name"], index), []).append((phase, found))
                judgements.append((found["pulse"], case["names"], phase, f"gate {plan['name']}"))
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

    # find each close's and opening's step between neighbouring phases
    groups = []
    for group in bisect_groups(plans, args.full_waits):
        found, reason = bracket(group, runs, phases)
        names = ", ".join(group["names"])
        if found is None:
            failures.append(f"{names} cannot be bisected: {reason}")
            continue
        groups.append(found)
        levels = " ".join(f"{pin}={level}" for pin, level in group["levels"].items())
        changes = ", ".join(f"{pin} to {value} at +{time * 1e9:.2f} ns" for time, pin, value in group["changes"])
        kind = "close" if group["kind"] == "close" else "opening"
        log(f"{names}: the {kind} steps by a period between {group['lo'] * 1e12:.1f} and {group['hi'] * 1e12:.1f} ps "
            f"at gate {group['places'][0]['gate']}, bisected from {levels} with {changes}")

    # bisect every step at once
    probes, bisect_runs = bisect(setting, groups, supply, stages, resolution, failures)
    for probe in probes:
        judgements.append((probe["pulse"], probe["group"]["names"], probe["phase"], "bisection"))

    # time the stage that resolves at the step of the sequence with the shortest pulse so far
    least = min(judgements, key=lambda item: item[0])
    timed = next((group for group in groups if least[1][0] in group["names"] and not group.get("stopped")), None)
    if timed is not None:
        extra = tau_round(setting, timed, supply, stages, failures)
        judgements += [(probe["pulse"], timed["names"], probe["phase"], "before the step") for probe in extra]
        probes += extra
    for probe in probes:
        reference = min(reference, probe["reference"])
        key = "close" if probe["kind"] == "close" else "open"
        if not np.isnan(probe[key]):
            results.setdefault(f"bisected {key}", []).append(probe)

    # power up on a stopped ring
    run = setting.child("power_on")
    run.simulate(run.deck("power_on", "Clock gate power-on on a stopped ring", power_on_body(supply)), 10)
    power = judge_power_on(read_table(run.folder / "power_on.txt"), supply)
    log(f"power-on: ring starts with the rail at {power['ring_rail']:.3f} V, {power['pulses']} pulses, "
        f"peak {power['peak_share']:.3f} of the supply")

    # sum up each distinct sequence
    shortest_pulse = float("inf")
    total_runts = 0
    closes = [probe["close"] for probe in results.get("bisected close", [])]
    opens = [probe["open"] for probe in results.get("bisected open", [])]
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

    # sum up each bisected step
    widths = []
    for group in groups:
        names = ", ".join(group["names"])
        own = [probe for probe in probes if probe["group"] is group]
        if not own:
            continue
        centre = (group["lo"] + group["hi"]) / 2
        widths.append(group["hi"] - group["lo"])
        pulse = min(probe["pulse"] for probe in own)
        count = sum(probe["runts"] for probe in own)
        shortest_pulse = min(shortest_pulse, pulse)
        total_runts += count
        label = max(own[-1]["dwell"], key=lambda stage: own[-1]["dwell"][stage] - own[0]["dwell"][stage])
        if group is timed:
            label = group["stage"]
        group["hang"] = max(probe["dwell"][label] for probe in own)
        log(f"{names}: step at {centre * 1e12:.3f} ps (interval {(group['hi'] - group['lo']) * 1e12:.4f} ps), "
            f"shortest pulse {pulse * 1e12:.1f} ps over {len(own)} probes, {count} runts, the {label} resolves there "
            f"and dwells up to {group['hang'] * 1e12:.0f} ps in the middle of the supply")
        for problem in check_places(group, phases):
            failures.append(f"{names}: {problem}")
    least = min(judgements, key=lambda item: item[0])
    log(f"shortest pulse {least[0] * 1e12:.1f} ps in {', '.join(least[1])} at {least[2] * 1e12:.3f} ps ({least[3]})")
    if timed is not None:
        fit = f"tau {timed['tau'] * 1e12:.1f} ps" if timed["tau"] else "no exponential fit"
        log(f"at the step of {', '.join(timed['names'])} the {timed['stage']} resolves, {fit}, from the gates "
            f"{OFFSETS[0] * 1e12:g} and {OFFSETS[1] * 1e12:g} ps before the step")

    # print the figures
    print(f"free_running_min_pulse_ps = {reference * 1e12:.1f}")
    print(f"min_pulse_ps = {shortest_pulse * 1e12:.1f}")
    print(f"shortest_pulse_pct = {100 * shortest_pulse / reference:.1f}")
    print(f"shortest_phase_ps = {least[2] * 1e12:.3f}")
    print(f"runts = {total_runts}")
    if closes:
        print(f"close_max_periods = {max(closes) / PERIOD:.2f}")
    if opens:
        print(f"open_max_periods = {max(opens) / PERIOD:.2f}")
    print(f"bisected_cases = {len(widths)}")
    print(f"bisect_runs = {bisect_runs}")
    if widths:
        print(f"bisect_resolution_ps = {max(widths) * 1e12:.4f}")
    if timed is not None:
        print(f"resolve_hang_ps = {timed['hang'] * 1e12:.0f}")
        if timed["tau"]:
            print(f"resolve_tau_ps = {timed['tau'] * 1e12:.1f}")
    print(f"power_on_pulses = {power['pulses']}")
    if failures:
        log("FAIL " + "; ".join(failures))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
