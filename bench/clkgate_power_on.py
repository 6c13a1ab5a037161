#!/usr/bin/env python3
"""Clock gate power-on case"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rundeck  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import crossings, read_table  # noqa: E402

DECK = ROOT / "bench" / "clkgate_power_on.sp"
GATE = "$ROOT/netlist/canlume_clkgate.spice"

# Keeper nodes of the gate, high when it powers up enabled
HIGH_WHEN_SET = ["hold", "holdf", "sync1", "sync2", "xsync1.a", "xsync2.a"]
LOW_WHEN_SET = ["holdb", "xsync1.b", "xsync1.c", "xsync2.b", "xsync2.c"]

# The rail starts at zero, so the state is given as a tilt that the keepers resolve as the rail rises.
TILT = 0.3

PULSE_LEVEL = 0.2
WHOLE_SHARE = 0.4


def initial_state():
    """.ic lines that power gate 0 up cleared and gate 1 up enabled."""
    nodes = []
    for state in (0, 1):
        high, low = (HIGH_WHEN_SET, LOW_WHEN_SET) if state else (LOW_WHEN_SET, HIGH_WHEN_SET)
        nodes += [f"v(xgate{state}.{name})={TILT}" for name in high] + [f"v(xgate{state}.{name})=0" for name in low]
    return "".join(f".ic {node}\n" for node in nodes)


def write_deck(folder, gate):
    """Copy the deck with the chosen gate netlist and both keeper states."""
    text = DECK.read_text()
    if GATE not in text:
        raise SystemExit(f"clkgate_power_on: {DECK.name} does not include {GATE}")
    if gate:
        text = text.replace(GATE, str(Path(gate).resolve()))
    text = text.replace("\n.control", "\n" + initial_state() + ".control", 1)
    source = folder / "source"
    source.mkdir(parents=True, exist_ok=True)
    path = source / DECK.name
    path.write_text(text)
    return path


def first_edge(time, wave, level, edge):
    """First crossing of a control input, which must exist."""
    found = crossings(time, wave, level, edge)
    if found.size == 0:
        raise SystemExit(f"clkgate_power_on: no {edge} edge found on a control input")
    return found[0]


def figures(table, supply, state):
    """Pulses of one gate before it opens and its first pulses after."""
    time = table["scale"]
    half = supply / 2
    released = first_edge(time, table["v(rst_n)"], half, "rise")
    settled = first_edge(time, table["v(settle)"], half, "fall")
    opened = first_edge(time, table["v(enable)"], half, "rise")
    out = table[f"v(clk_out{state})"]
    gated = table[f"v(gated{state})"]

    # count pulses before the gate opens
    starts = crossings(time, out, PULSE_LEVEL * supply, "rise")
    closed = time < opened
    result = {
        "pulses_under_reset": int(np.sum(starts < released)),
        "pulses_under_settle": int(np.sum(starts < settled)),
        "pulses_before_enable": int(np.sum(starts < opened)),
        "peak_before_enable_share": float(out[closed].max() / supply),
        "gated_peak_before_enable_share": float(gated[closed].max() / supply),
        "hold_at_release_v": float(np.interp(released, time, table[f"v(xgate{state}.hold)"])),
    }

    # period of the running ring
    osc_edges = crossings(time, table["v(osc)"], half, "rise")
    late = osc_edges[osc_edges > opened - 20e-9]
    if late.size < 10:
        raise SystemExit(f"clkgate_power_on: the oscillator gave {late.size} edges near the gate opening")
    period = float(np.mean(np.diff(late)))

    # whole pulses after the gate opens
    rises = crossings(time, out, half, "rise")
    falls = crossings(time, out, half, "fall")
    rises = rises[rises > opened]
    if rises.size < 4:
        raise SystemExit(f"clkgate_power_on: clk_out gave {rises.size} pulses after enable rose")
    falls = falls[falls > rises[0]]
    count = min(rises.size, falls.size)
    if count < 3:
        raise SystemExit("clkgate_power_on: clk_out has too few falling edges after enable rose")
    highs = falls[:count] - rises[:count]
    lows = rises[1:count] - falls[:count - 1]
    first = (time >= rises[0]) & (time <= falls[0])
    result |= {
        "period_ps": period * 1e12,
        "latency_ns": float(rises[0] - opened) * 1e9,
        "first_pulse_share": float(highs[0] / period),
        "first_pulse_peak_share": float(out[first].max() / supply),
        "shortest_pulse_share": float(min(highs.min(), lows.min()) / period),
        "pulses_after_enable": int(rises.size),
    }
    return result


def main():
    parser = argparse.ArgumentParser(description="Power the gate up with a stopped ring, from both keeper states.")
    parser.add_argument("--corner", default="tt", choices=sorted(rundeck.corners()))
    parser.add_argument("--folder", help="run folder, build/clkgate/power_on_CORNER by default")
    parser.add_argument("--gate", help="another clock gate netlist with the same ports, for comparison")
    args = parser.parse_args()
    supply = rundeck.corners()[args.corner]["vdd"]
    base = Path(args.folder) if args.folder else ROOT / "build" / "clkgate" / f"power_on_{args.corner}"
    failed = []
    print(f"clkgate power-on at {args.corner}, gate 0 starts cleared and gate 1 enabled", flush=True)
    deck = write_deck(base, args.gate)
    rundeck.run(deck, args.corner, base)
    table = read_table(base / "power_on.txt")
    for state in (0, 1):
        for name, value in figures(table, supply, state).items():
            print(f"state{state}_{name} = {value:.4g}" if isinstance(value, float) else f"state{state}_{name} = {value}", flush=True)
            if name == "pulses_before_enable" and value:
                failed.append(f"state {state}: {value} pulses on clk_out before enable rose")
            if name == "first_pulse_share" and value < WHOLE_SHARE:
                failed.append(f"state {state}: first pulse {value:.3f} of a period")
    if failed:
        for line in failed:
            print(f"FAIL {line}")
        return 1
    print("clkgate power-on: no pulse before the gate opened, first pulse whole")
    return 0


if __name__ == "__main__":
    sys.exit(main())
