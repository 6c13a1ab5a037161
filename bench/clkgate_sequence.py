#!/usr/bin/env python3
"""Clock gate under the logic's reset sequences"""

import argparse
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
CASES = ["reset", "lost_reference"]
PINS = ["pd", "settle", "gate_enable", "core_rst_n"]
GATE_PORT = {"pd": "pd", "settle": "settle", "gate_enable": "enable", "core_rst_n": "rst_n"}

FREQUENCY = 900e6
PERIOD = 1 / FREQUENCY
EDGE = 80e-12
OPEN = 1e-9
EVENT = 6e-9
STOP = 11e-9
STEP = 4e-12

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


def pin_sequences(folder):
    """Each case's pin levels before its first change, and the changes from then on, from an Icarus run of rtl/."""
    build = folder / "icarus"
    build.mkdir(parents=True, exist_ok=True)
    sources = [str(HARNESS)] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(build / "sequence.vvp")] + sources,
                              capture_output=True, text=True, timeout=300)
    if compiled.returncode != 0:
        raise SystemExit(f"clkgate_sequence: iverilog failed\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(build / "sequence.vvp")], capture_output=True, text=True, timeout=300)
    (build / "sequence.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "FAIL" in ran.stdout or "done" not in ran.stdout:
        raise SystemExit(f"clkgate_sequence: the logic's run did not finish cleanly\n{ran.stdout}{ran.stderr}")

    # read the pin lines of each case
    pattern = re.compile(r"^pins (\w+) ([0-9.]+) " + " ".join(f"{pin}=([01xz])" for pin in PINS) + r"$")
    records = {name: [] for name in CASES}
    for line in ran.stdout.splitlines():
        found = pattern.match(line.strip())
        if found and found[1] in records:
            levels = found.groups()[2:]
            if any(level not in "01" for level in levels):
                raise SystemExit(f"clkgate_sequence: an unknown level on a gate pin: {line}")
            records[found[1]].append((float(found[2]) * 1e-9, dict(zip(PINS, map(int, levels)))))

    sequences = {}
    for name, rows in records.items():
        if len(rows) < 2:
            raise SystemExit(f"clkgate_sequence: no pin of the gate moved in the {name} case")
        before = rows[0][1]
        if before != {"pd": 0, "settle": 0, "gate_enable": 1, "core_rst_n": 1}:
            raise SystemExit(f"clkgate_sequence: the {name} case did not start from clock good: {before}")
        first = rows[1][0]
        changes = []
        level = dict(before)
        for moment, levels in rows[1:]:
            for pin in PINS:
                if levels[pin] != level[pin]:
                    changes.append((moment - first, pin, levels[pin]))
            level = levels
        sequences[name] = {"before": before, "changes": changes}
        log(f"{name}: first change {first * 1e9:.1f} ns into the case, "
            + ", ".join(f"{pin} to {value} at +{moment * 1e9:.1f} ns" for moment, pin, value in changes))
    return sequences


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


def sequence_body(sequences, phase, vdd):
    """Deck with one gate for each case on a shared oscillator."""
    lines = [
        "* Supply",
        f"vsup vdd 0 {vdd}",
        "",
        "* Oscillator through 1 kohm and an inverter pair",
        f"vosc src 0 pulse(0 {vdd} 0.5n 60p 60p {PERIOD / 2 - 60e-12:.6e} {PERIOD:.6e})",
        "rosc src srcr 1k",
        "xn1 oscb srcr 0 0 sg13_lv_nmos w=0.6u l=0.13u",
        "xp1 oscb srcr vdd vdd sg13_lv_pmos w=1.2u l=0.13u",
        "xn2 osc oscb 0 0 sg13_lv_nmos w=0.6u l=0.13u",
        "xp2 osc oscb vdd vdd sg13_lv_pmos w=1.2u l=0.13u",
    ]
    event = EVENT + phase
    for name, sequence in sequences.items():
        lines += ["", f"* Pins of the {name} case through 1 kohm, the gate opened first"]
        for pin in PINS:
            points = [(0.0, sequence["before"][pin])]
            if pin == "gate_enable":
                points = [(0.0, 0), (OPEN, 1)]
            points += [(event + moment, value) for moment, changed, value in sequence["changes"] if changed == pin]
            node = f"{GATE_PORT[pin]}_{name}"
            lines += [f"v{node} {node}src 0 {pwl(points, vdd)}", f"r{node} {node}src {node} 1k"]
        ports = " ".join(f"{GATE_PORT[pin]}_{name}" for pin in ("pd", "settle"))
        lines += [
            f"xgate_{name} vdd 0 {ports} osc enable_{name} rst_n_{name} gated_{name} canlume_clkgate",
            f"xbuf_{name} vdd 0 gated_{name} out_{name} canlume_outbuf",
            f"cload_{name} out_{name} 0 200f",
        ]
    waves = " ".join(["v(osc)"] + [f"v(gated_{name})" for name in sequences])
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"echo \"clkgate sequence: events at {phase * 1e12:.1f} ps\"",
        f"tran {STEP:.3e} {STOP:.3e}",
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


def pulses(time, wave, level):
    """High and low pulse widths between successive crossings, each with its start."""
    rises = crossings(time, wave, level, "rise")
    falls = crossings(time, wave, level, "fall")
    edges = sorted([(moment, True) for moment in rises] + [(moment, False) for moment in falls])
    return [(first, second - first, rising) for (first, rising), (second, _) in zip(edges, edges[1:])]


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
        raise SystemExit(f"clkgate_sequence: the oscillator gave {len(widths)} pulses")
    return min(widths)


def judge_sequence(time, gated, supply, event):
    """Shortest pulse of the gated output around the event, its runts and the time it closes."""
    start = event - PERIOD
    found = [(first, width, rising) for first, width, rising in pulses(time, gated, supply / 2) if start <= first < STOP]
    high = min((width for _, width, rising in found if rising), default=float("inf"))
    low = min((width for _, width, rising in found if not rising), default=float("inf"))
    falls = crossings(time, gated, supply / 2, "fall")
    rises = crossings(time, gated, supply / 2, "rise")
    closed = falls.size > 0 and not np.any(rises > falls[-1]) and falls[-1] < STOP - 1.5 * PERIOD
    return {
        "high": high,
        "low": low,
        "runts": runts(time, gated, supply, start, STOP),
        "close": float(falls[-1] - event) if closed else float("nan"),
    }


def judge_power_on(table, supply):
    """Pulses of the output buffer before the gate is ever enabled, and the ring's start."""
    time = table["scale"]
    starts = crossings(time, table["v(out)"], PULSE_LEVEL * supply, "rise")
    edges = crossings(time, table["v(osc)"], supply / 2, "rise")
    if edges.size < 10:
        raise SystemExit(f"clkgate_sequence: the power-on ring gave {edges.size} edges")
    return {
        "pulses": int(starts.size),
        "peak_share": float(table["v(out)"].max() / supply),
        "ring_rail": float(np.interp(edges[0], time, table["v(vdd)"])),
    }


def main():
    parser = argparse.ArgumentParser(description="Run the logic's reset and lost-reference sequences into the gate at every osc phase.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--phases", type=int, default=12)
    parser.add_argument("--folder", help="run folder, build/clkgate_sequence/CORNER by default")
    parser.add_argument("--gate", help="another clock gate netlist with the same ports, for comparison")
    args = parser.parse_args()
    setting = Setting("clkgate_sequence", args.corner, args.folder)
    if args.gate:
        if setting.signoff:
            raise SystemExit("clkgate_sequence: --gate is for runs outside sign-off")
        own = f'.include "{ROOT / "netlist" / "canlume_clkgate.spice"}"'
        if own not in setting.cells:
            raise SystemExit("clkgate_sequence: the setting does not include the gate netlist")
        setting.cells = setting.cells.replace(own, f'.include "{Path(args.gate).resolve()}"')
    supply = setting.vdd
    log(f"clkgate sequence at {setting.corner}, {args.phases} phases at {FREQUENCY / 1e6:.0f} MHz")

    # take the pin order and timing from the logic
    sequences = pin_sequences(setting.folder)

    # run each phase with both cases
    shortest = float("inf")
    reference = float("inf")
    total_runts = 0
    open_cases = []
    closes = []
    for step in range(args.phases):
        phase = step * PERIOD / args.phases
        run = setting.child(f"phase{step:02d}")
        run.simulate(run.deck("sequence", f"Clock gate sequences at {phase * 1e12:.1f} ps", sequence_body(sequences, phase, supply)), 10)
        table = read_table(run.folder / "sequence.txt")
        time = table["scale"]
        reference = min(reference, free_running(time, table["v(osc)"], supply))
        for name in sequences:
            found = judge_sequence(time, table[f"v(gated_{name})"], supply, EVENT + phase)
            pulse = 0.0 if found["runts"] else min(found["high"], found["low"])
            shortest = min(shortest, pulse)
            total_runts += found["runts"]
            if np.isnan(found["close"]):
                open_cases.append(f"{name} at {phase * 1e12:.1f} ps")
            else:
                closes.append(found["close"])
            log(f"phase {phase * 1e12:6.1f} ps {name:14s} shortest high {found['high'] * 1e12:7.1f} ps, "
                f"low {found['low'] * 1e12:7.1f} ps, {found['runts']} runts, closed {found['close'] * 1e12:7.1f} ps after the event")

    # power up on a stopped ring
    run = setting.child("power_on")
    run.simulate(run.deck("power_on", "Clock gate power-on on a stopped ring", power_on_body(supply)), 10)
    power = judge_power_on(read_table(run.folder / "power_on.txt"), supply)
    log(f"power-on: ring starts with the rail at {power['ring_rail']:.3f} V, {power['pulses']} pulses, "
        f"peak {power['peak_share']:.3f} of the supply")

    # print the figures
    print(f"free_running_min_pulse_ps = {reference * 1e12:.1f}")
    print(f"min_pulse_ps = {shortest * 1e12:.1f}")
    print(f"shortest_pulse_pct = {100 * shortest / reference:.1f}")
    print(f"runts = {total_runts}")
    if closes:
        print(f"close_max_periods = {max(closes) / PERIOD:.2f}")
    print(f"power_on_pulses = {power['pulses']}")
    if open_cases:
        log("FAIL the gate did not close in " + ", ".join(open_cases))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
