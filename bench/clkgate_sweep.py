#!/usr/bin/env python3
"""Clock gate phase sweep"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rundeck

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "clkgate.sp"
GATE = "$ROOT/netlist/canlume_clkgate.spice"

# Shortest whole pulse, as a share of the period, that the gate may give
WHOLE_SHARE = 0.4

# Event times of the deck and the end of each event's window, in seconds
WINDOWS = {
    "enable_rise": (4e-9, 12e-9),
    "enable_fall": (12e-9, 20e-9),
    "rst_fall": (28e-9, 33e-9),
}


def crossings(times, values, level):
    """Interpolated times where the trace crosses level, with direction."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after or before >= 0 > after:
            share = before / (before - after)
            moment = times[index - 1] + share * (times[index] - times[index - 1])
            found.append((moment, after >= 0))
    return found


def runts(times, values, supply, start, stop):
    """Turning points of the trace inside the middle of the swing."""
    count = 0
    for index in range(1, len(times) - 1):
        if not start <= times[index] < stop:
            continue
        left, middle, right = values[index - 1], values[index], values[index + 1]
        turning = (middle - left) * (right - middle) < 0
        if turning and 0.15 * supply < middle < 0.85 * supply:
            count += 1
    return count


def shortest(edges, start, stop, period):
    """Shortest high and low pulse that begins inside the window."""
    high, low = float("inf"), float("inf")
    for (first, rising), (second, _) in zip(edges, edges[1:]):
        if not start <= first < stop:
            continue
        width = second - first
        if rising:
            high = min(high, width)
        elif width < 2 * period:
            low = min(low, width)
    return high, low


def latency(edges, event, stop, rising):
    """Time from the event to gated's first rising or last falling edge in the window."""
    inside = [moment for moment, upward in edges if event <= moment < stop and upward == rising]
    if not inside:
        return float("nan")
    return (inside[0] if rising else inside[-1]) - event


def main():
    parser = argparse.ArgumentParser(description="Sweep enable and reset events across one osc period.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--phases", type=int, default=12)
    parser.add_argument("--frequency", type=float, default=900e6)
    parser.add_argument("--folder", help="run folder, build/clkgate/sweep_CORNER_MHZ by default")
    parser.add_argument("--gate", help="another clock gate netlist with the same ports, for comparison")
    args = parser.parse_args()
    base = Path(args.folder) if args.folder else ROOT / "build" / "clkgate" / f"sweep_{args.corner}_{args.frequency / 1e6:.0f}"
    deck = DECK
    if args.gate:
        text = DECK.read_text()
        if GATE not in text:
            raise SystemExit(f"clkgate_sweep: {DECK.name} does not include {GATE}")
        deck = base / "source" / DECK.name
        deck.parent.mkdir(parents=True, exist_ok=True)
        deck.write_text(text.replace(GATE, str(Path(args.gate).resolve())))
    period = 1 / args.frequency
    supply = rundeck.corners()[args.corner]["vdd"]
    worst = float("inf")
    total_runts = 0
    for step in range(args.phases):
        phase = step * period / args.phases
        folder = base / f"phase{step:02d}"
        log = rundeck.run(deck, args.corner, folder, params=[("phase", f"{phase:.4e}"), ("period", f"{period:.6e}")])
        power = next(line for line in log.splitlines() if line.startswith("power_uw"))
        rows = [line.split() for line in (folder / "gated.txt").read_text().splitlines() if line.strip()]
        times = [float(row[0]) for row in rows]
        values = [float(row[1]) for row in rows]
        edges = crossings(times, values, supply / 2)
        for name, (event, stop) in WINDOWS.items():
            # Start one period ahead of the event, so a pulse in flight is judged too.
            start = event + phase - period
            high, low = shortest(edges, start, stop, period)
            count = runts(times, values, supply, start, stop)
            delay = latency(edges, event + phase, stop, name == "enable_rise")
            pulse = min(high, low)
            worst = min(worst, pulse)
            total_runts += count
            print(f"phase {phase * 1e12:6.1f} ps {name:12s} min_high_ps = {high * 1e12:7.1f} min_low_ps = {low * 1e12:7.1f} runts = {count} latency_ps = {delay * 1e12:7.1f}", flush=True)
        print(f"phase {phase * 1e12:6.1f} ps {power}", flush=True)
    print(f"corner = {args.corner} frequency_mhz = {args.frequency / 1e6:.0f}")
    print(f"min_pulse_ps = {worst * 1e12:.1f}")
    print(f"min_pulse_share = {worst / period:.3f}")
    print(f"runts = {total_runts}")

    # fail on a runt or a cut pulse
    if total_runts or worst / period < WHOLE_SHARE:
        print(f"FAIL clkgate sweep: {total_runts} runts, shortest pulse {worst / period:.3f} of a period")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
