#!/usr/bin/env python3
"""Dividers sweep"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rundeck

DECK = rundeck.ROOT / "bench" / "dividers.sp"
FIGURES = ["ratio_ok", "first_ok", "half_ok", "count1", "half_duty", "fb_rise_ps", "delay_ps", "div2_delay_ps", "divn_delay_ps", "power_uw", "power_div2_uw", "power_divn_uw", "power_pd_nw"]

# corner, vdd, temp, input frequency, ratios
PLAN = [("tt", None, None, 900e6, [0, 1, 2, 3])]
PLAN += [("ss", None, None, 1.8e9, [0, 1, 2, 3]), ("ff", None, None, 400e6, [0, 1, 2, 3])]
PLAN += [("ss", 1.14, -40, 1.8e9, [3]), ("ff", 1.26, 125, 400e6, [3])]
START = ["tfb0_ns", "count_first", "first_ok", "ratio_ok", "half_ok"]


def variant(settings, tag):
    """Deck with its default settings replaced, written under build."""
    text = DECK.read_text()
    for name, value in settings.items():
        text, found = re.subn(rf"(?m)^\.param {name}=.*$", f".param {name}={value}", text)
        if not found:
            raise SystemExit(f"dividers_sweep: the deck has no setting {name}")
    path = rundeck.ROOT / "build" / "sweep" / f"dividers_{tag}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def figures(log):
    """Figures printed by the deck as name = number."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log):
        found[name] = float(value)
    return found


def main():
    parser = argparse.ArgumentParser(description="Run the dividers testbench over corners and ratios.")
    parser.add_argument("--set", action="append", default=[], help="NAME=VALUE for every run")
    parser.add_argument("--corner", help="run only this corner of the sweep")
    parser.add_argument("--states", type=int, help="start the counter from each of its 16 states at this ratio instead, at tt")
    args = parser.parse_args()
    common = dict(item.split("=", 1) for item in args.set)
    if args.states is not None:
        return states(args.states, common)

    print("corner vdd temp fin_mhz ratio " + " ".join(FIGURES), flush=True)
    for corner, vdd, temp, fin, ratios in PLAN:
        if args.corner and corner != args.corner:
            continue
        for ratio in ratios:
            settings = {"fin": f"{fin:g}", "ratio": str(ratio)} | common
            tag = f"{corner}_{vdd or 'nom'}_{temp if temp is not None else 'nom'}_{settings['fin']}_{ratio}"
            folder = rundeck.ROOT / "build" / "sweep" / tag
            log = rundeck.run(variant(settings, tag), corner, folder, vdd, temp)
            found = figures(log)
            row = [f"{found.get(name, float('nan')):.4g}" for name in FIGURES]
            print(f"{corner} {vdd or '-'} {temp if temp is not None else '-'} {float(settings['fin']) / 1e6:g} {ratio} " + " ".join(row), flush=True)
    return 0


def states(ratio, common):
    """Start from every counter state, with the divide-by-two nodes scrambled and no power-down."""
    print("start " + " ".join(START), flush=True)
    for start in range(16):
        settings = {"ratio": str(ratio), "start": str(start), "scramble": "1", "pdon": "0", "tpd": "0.5n"} | common
        tag = f"start_{ratio}_{start}"
        log = rundeck.run(variant(settings, tag), "tt", rundeck.ROOT / "build" / "sweep" / tag)
        found = figures(log)
        print(f"{start} " + " ".join(f"{found.get(name, float('nan')):.4g}" for name in START), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
