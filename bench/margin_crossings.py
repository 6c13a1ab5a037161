#!/usr/bin/env python3
"""Loop margin at the supply and temperature crossings"""

import argparse
import concurrent.futures
import datetime
import importlib.util
import json
import math
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import crossings  # noqa: E402
from setting import Setting  # noqa: E402

BUILD = ROOT / "build" / "margin_crossings"
RESULTS = BUILD / "results.json"
DOC = ROOT / "doc" / "margin_crossings.md"
EXTRACTED = ROOT / "build" / "extracted" / "canlume_pump_merged.spice"
PROCESSES = ("tt", "ss", "ff")
SUPPLIES = (1.14, 1.26)
SOURCES = {"extracted": "the extracted pump (capacitance only, parallel fingers joined) and every other block's "
                        "schematic with its estimated wire loads",
           "schematic": "the schematics, the pump's without wire loads"}
LIMITS = {"pm_min_deg": (50, None), "bw_min_mhz": (1, None), "bw_max_mhz": (None, 4)}


def bench():
    """bench/model.py, loaded by path because the model package shares its name."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


def run_group(process, vdd, temps, pump):
    """Every temperature of one process and supply, from one set of tuning tables at that supply.

    The tables read every band at -40, 27 and 125 C, so each temperature's serving bands and their reach come from
    the same tables that the model bench would run there, and the other blocks run at each temperature.
    """
    module = bench()
    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    folder = BUILD / f"{process}_{vdd:g}"
    base = Setting("margin", process, folder, vdd=vdd, pump=pump)
    tables = [module.oscillator_table(base, temp) for temp in module.TEMPS]
    found = {}
    for temp in temps:
        at = Setting("margin", process, folder / f"at_{temp:+d}", vdd=vdd, temp=temp, pump=pump)
        params = module.characterise(at, temps=module.TEMPS, jobs=1, need=module.MARGIN_NEED, tables=tables)
        params.to_json(at.folder / "parameters.json")
        rows = module.loop_figures(params)
        slowest = min(rows, key=lambda row: row[0])
        fastest = max(rows, key=lambda row: row[0])
        weakest = min(rows, key=lambda row: row[1])
        model = module.model
        found[temp] = {
            "bw_min_mhz": slowest[0] / 1e6, "bw_max_mhz": fastest[0] / 1e6, "pm_min_deg": weakest[1],
            "pm_where": [weakest[2] * module.FREF / 1e6, weakest[3], weakest[4]],
            "bw_max_where": [fastest[2] * module.FREF / 1e6, fastest[3], fastest[4]],
            "cases": len(rows),
            "icp_ua": model.openloop.pump_current(params, 0.6) * 1e6, "r_kohm": params.r_filter / 1e3,
            "c1_pf": params.c1 * 1e12, "c_vctrl_pf": params.c_vctrl * 1e12,
            "vtoi_pole_mhz": [pole / 1e6 for pole in params.vtoi_pole],
            "divider_delay_ps": params.divider_delay * 1e12,
        }
        print(f"margin_crossings: {process}, {vdd:g} V, {temp:+d} C: {weakest[1]:.2f} deg, "
              f"{slowest[0] / 1e6:.3f} to {fastest[0] / 1e6:.3f} MHz", flush=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return {"process": process, "vdd": vdd, "temps": found, "cpu_s": cpu, "wall_s": time.time() - started}


def commit_state():
    """The commit and the files under netlist/, bench/ and model/ that differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", "netlist", "bench", "model", "measure"], cwd=ROOT,
                             capture_output=True, text=True)
    if head.returncode != 0 or changed.returncode != 0:
        raise SystemExit("margin_crossings: git gave no commit")
    return head.stdout.strip(), [line[3:] for line in changed.stdout.splitlines()]


def passes(name, value):
    low, high = LIMITS[name]
    return math.isfinite(value) and (low is None or value >= low) and (high is None or value <= high)


def report():
    """Write doc/margin_crossings.md from the saved results."""
    data = json.loads(RESULTS.read_text())
    rows, failed = [], []
    for group in data["groups"]:
        for temp, entry in sorted(group["temps"].items(), key=lambda item: float(item[0])):
            where = entry["pm_where"]
            misses = [name for name in LIMITS if not passes(name, entry[name])]
            corner = {"tt": "typ", "ss": "wcs", "ff": "bcs"}[group["process"]]
            label = f"{group['process']}, {corner}"
            poles = ", ".join(f"{pole:.1f}" for pole in entry["vtoi_pole_mhz"])
            verdict = "**fail**" if misses else "pass"
            rows.append(f"| {label} | {group['vdd']:g} | {float(temp):g} | {entry['bw_min_mhz']:.3f} to "
                        f"{entry['bw_max_mhz']:.3f} | {entry['pm_min_deg']:.2f} | {where[0]:.0f} MHz, band {where[1]}, "
                        f"{where[2]:.3f} V | {entry['icp_ua']:.2f}, {entry['r_kohm']:.2f}, {entry['c_vctrl_pf']:.3f} | "
                        f"{poles} | {verdict} |")
            if misses:
                failed.append(f"{label} at {group['vdd']:g} V and {float(temp):g} C: "
                              + ", ".join(f"{name} {entry[name]:.3f}" for name in misses))
    cpu = sum(group["cpu_s"] for group in data["groups"])
    lines = [
        "Generated by bench/margin_crossings.py (`make margin-crossings`) from the results of its run. Edit the script, "
        "not this file.",
        "",
        "# Loop margin at the crossings",
        "",
        "The phase margin and bandwidth rows bind at every corner of supply and temperature, while the sign-off "
        "corners visit only three of them. This page gives the loop model's open loop at every crossing of 1.14 and "
        "1.26 V with -40, 27 and 125 C, for the tt, ss and ff transistors, each with its own rppd and cap_cmim "
        "corner (typ, wcs and bcs). Each crossing runs the model bench's blocks that the open loop reads (the tuning "
        "tables at -40, 27 and 125 C at that supply, the pump, the PFD's reset pulse, the dividers, the filter with "
        "the load on vctrl, and the V-to-I) on the schematic netlists, and judges every band that serves a rate at "
        "that temperature, at Vctrl 0.45, 0.6 and 0.75 V held inside the band's reach over the tables' "
        f"temperatures. The figures therefore come from the model, with parameters from {SOURCES[data['pump']]}. "
        "The sign-off runs the same bench on the extracted pump at ss, 1.26 V and -40 C (row phase_margin_crossing).",
        "",
        "The bandwidth is the open loop's unity-gain frequency, where the phase margin is read. The limits are the "
        "specification's: 1 to 4 MHz and at least 50 deg.",
        "",
        "| Transistors, passives | vdd (V) | Temperature (C) | Bandwidth (MHz) | Least phase margin (deg) | Where "
        "| Icp at 0.6 V (uA), R (kohm), load on vctrl (pF) | V-to-I pole at 0.45, 0.6, 0.75 V (MHz) | Verdict |",
        "|---|---|---|---|---|---|---|---|---|",
        *rows,
        "",
        "## Failures",
        "",
    ]
    lines += [f"- {text}" for text in failed] or ["Every crossing met the bandwidth and phase margin limits."]
    lines += crossings.run_table(data, cpu, f"{data['workers']} process and supply groups at once")
    lines += [
        "",
        "The run folders, with every deck, log and parameters.json, are kept under build/margin_crossings/, one folder "
        "a process and supply. `python3 bench/margin_crossings.py --report` rewrites this page from the saved results "
        "without simulating, and `python3 bench/model.py --margin-only --corner ss --vdd 1.26 --temp -40` repeats one "
        "crossing alone.",
        "",
    ]
    DOC.write_text("\n".join(lines))
    print(f"margin_crossings: wrote {DOC}, {len(rows)} crossings, {len(failed)} failing", flush=True)
    return len(failed)


def main():
    parser = argparse.ArgumentParser(description="Loop bandwidth and phase margin at every supply and temperature "
                                                 "crossing of tt, ss and ff.")
    parser.add_argument("--workers", type=int, default=2, help="process and supply groups run at once, one ngspice each")
    parser.add_argument("--process", action="append", choices=PROCESSES, help="run only this process")
    parser.add_argument("--vdd", action="append", type=float, choices=SUPPLIES, help="run only this supply")
    parser.add_argument("--schematic", action="store_true", help="simulate the pump's schematic, not its extraction")
    parser.add_argument("--report", action="store_true", help="rewrite the page from the saved results")
    args = parser.parse_args()
    if args.report:
        return 1 if report() else 0

    if not args.schematic and not EXTRACTED.is_file():
        raise SystemExit(f"margin_crossings: no {EXTRACTED.relative_to(ROOT)}, run make pump-netlist first")
    pump = None if args.schematic else str(EXTRACTED)
    BUILD.mkdir(parents=True, exist_ok=True)
    commit, changed = commit_state()
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    groups = [(process, vdd) for process in (args.process or PROCESSES) for vdd in (args.vdd or SUPPLIES)]
    temps = bench().TEMPS
    print(f"margin_crossings: commit {commit}, {len(groups)} groups of {len(temps)} temperatures, "
          f"{args.workers} at once", flush=True)
    clock = time.monotonic()
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.workers) as pool:
        done = list(pool.map(run_group, *zip(*groups), [temps] * len(groups), [pump] * len(groups)))
    data = {"commit": commit, "changed": changed, "started": started, "wall_s": time.monotonic() - clock,
            "workers": args.workers, "pump": "schematic" if args.schematic else "extracted", "groups": done}
    RESULTS.write_text(json.dumps(data, indent=1))
    return 1 if report() else 0


if __name__ == "__main__":
    sys.exit(main())
