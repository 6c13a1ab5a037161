#!/usr/bin/env python3
"""Block benches at the crossings"""

import argparse
import concurrent.futures
import datetime
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rundeck  # noqa: E402

ROOT = rundeck.ROOT
sys.path.insert(0, str(ROOT))
import measure  # noqa: E402

BUILD = ROOT / "build" / "crossings"
SNAPSHOT = BUILD / "snapshot"
RESULTS = BUILD / "results.json"
DOC = ROOT / "doc" / "crossings.md"
WORKERS = 2

# Crossings that the sign-off corners leave out. hbt stays with its process, since no block holds an HBT.
CROSSINGS = {
    "cold_slow": {"corner": "ss", "temp": -40, "res": "typ", "cap": "typ",
                  "label": "ss, 1.14 V, -40 C, passives typ"},
    "hot_fast_low": {"corner": "ff", "vdd": 1.14, "temp": 125, "res": "typ", "cap": "typ",
                     "label": "ff, 1.14 V, 125 C, passives typ"},
    "fast_wcs": {"corner": "ff", "res": "wcs", "cap": "wcs",
                 "label": "ff, 1.26 V, -40 C, rppd and cap_cmim wcs"},
    "slow_bcs": {"corner": "ss", "res": "bcs", "cap": "bcs",
                 "label": "ss, 1.14 V, 125 C, rppd and cap_cmim bcs"},
}
REFERENCE = {"tt": {"corner": "tt", "label": "tt, 1.2 V, 27 C"}}

DECKS = ["bias", "opamp", "pump", "pump_servo", "filter_values", "vtoi_loop", "osc_ends", "dividers",
         "window", "pfd", "clkgate", "outbuf"]
CLKGATE_PHASES = 8
CLKGATE_MHZ = 900
DIVIDER_RATIOS = (0, 3)
DIVIDER_MARGIN = 1.2
TIMEOUT = 40 * 60
ORDER = ["pump", "filter_values", "clkgate", "pfd", "osc_ends", "window", "dividers_ratio3", "dividers_ratio0",
         "opamp", "pump_servo", "bias", "outbuf", "vtoi_loop"]


def setting(name):
    """Corner, supply, temperature and model sections of one crossing."""
    crossing = (CROSSINGS | REFERENCE)[name]
    base = rundeck.corners()[crossing["corner"]]
    full = dict(base)
    full |= {key: crossing[key] for key in ("vdd", "temp", "res", "cap", "hbt") if key in crossing}
    return full


def vdd_of(name):
    return setting(name)["vdd"]


# Limits, each beside the figure that it judges. low and high may depend on the crossing's supply.
CHECKS = [
    ("canlume_bias", "bias", "start_ns", None, 1000, "starts within 1 us at every corner (plan, bias budget)"),
    ("canlume_bias", "bias", "restart_ns", None, 1000, "starts within 1 us at every corner (plan, bias budget)"),
    ("canlume_opamp", "opamp", "gain_db", 50, None, "gain 50 dB (plan, op-amp budget)"),
    ("canlume_opamp", "opamp", "gain_cm04_db", 50, None, "gain 50 dB over CM 0.4 to 0.8 V (plan, op-amp budget)"),
    ("canlume_opamp", "opamp", "gain_cm08_db", 50, None, "gain 50 dB over CM 0.4 to 0.8 V (plan, op-amp budget)"),
    ("canlume_opamp", "opamp", "offset_max_mv", None, 5, "offset 5 mV (plan, op-amp budget)"),
    ("canlume_pump", "pump", "mismatch_pct", None, 3, "mismatch 3 % worst (plan, pump budget)"),
    ("canlume_pump", "pump", "mismatch_ladder_pct", None, 3, "matched from 0.43 to 0.79 V (plan, pump budget)"),
    ("canlume_pump", "pump_servo", "servo_pm_deg", 60, None, "servo margin 60 deg, Vctrl 0.40 to 0.82 V (review row 2)"),
    ("canlume_filter", "filter_values", "icp_r_norm", 0.9, 1.1,
     "Icp x R moves only with vdd (plan); a 13 % drift is a serious fault (review row L1)"),
    ("canlume_vco", "osc_ends", "low_mhz", None, 600, "row range_low"),
    ("canlume_vco", "osc_ends", "high_mhz", 900, None, "row range_high"),
    ("canlume_vco", "vtoi_loop", "vtoi_pm_deg", 60, None, "V-to-I margin 60 deg, Vctrl 0.40 to 0.82 V (review row 2)"),
    ("canlume_div2", "dividers", "half_ok", 1, 1, "works to 1.2 x the highest band (plan, div2 budget)"),
    ("canlume_divn", "dividers", "ratio_ok", 1, 1, "works to 1.2 x the highest band (plan, divn budget)"),
    ("canlume_divn", "dividers", "first_ok", 1, 1, "first fb period right after power-down (divn design)"),
    ("canlume_window", "window", "hi_rise_v", lambda v: 0.625 * v - 0.025, lambda v: 0.625 * v + 0.025,
     "trip within 25 mV, taken from the 0.625 vdd tap since the ladder follows vdd (plan, window budget)"),
    ("canlume_window", "window", "hi_fall_v", lambda v: 0.625 * v - 0.025, lambda v: 0.625 * v + 0.025,
     "trip within 25 mV, taken from the 0.625 vdd tap since the ladder follows vdd (plan, window budget)"),
    ("canlume_window", "window", "lo_rise_v", lambda v: 0.375 * v - 0.025, lambda v: 0.375 * v + 0.025,
     "trip within 25 mV, taken from the 0.375 vdd tap since the ladder follows vdd (plan, window budget)"),
    ("canlume_window", "window", "lo_fall_v", lambda v: 0.375 * v - 0.025, lambda v: 0.375 * v + 0.025,
     "trip within 25 mV, taken from the 0.375 vdd tap since the ladder follows vdd (plan, window budget)"),
    ("canlume_pfd", "pfd", "reset_ps@phase 0", 300, 550, "reset pulse 400 ps, at least 300 ps at ff, 550 ps at ss (plan)"),
    ("canlume_pfd", "pfd", "net_ps@phase 100p", 80, 120, "no dead zone, slope within 20 % (plan, PFD budget)"),
    ("canlume_pfd", "pfd", "net_ps@phase -100p", -120, -80, "no dead zone, slope within 20 % (plan, PFD budget)"),
    ("canlume_pfd", "pfd", "late@phase 1n", 1, 1, "late set within a 1 ns window (plan, PFD budget)"),
    ("canlume_pfd", "pfd", "early@phase -1n", 1, 1, "early set within a 1 ns window (plan, PFD budget)"),
    ("canlume_pfd", "pfd", "late@phase 0", 0, 0, "a flag means an error above about 0.8 ns (plan)"),
    ("canlume_pfd", "pfd", "early@phase 0", 0, 0, "a flag means an error above about 0.8 ns (plan)"),
    ("canlume_clkgate", "clkgate", "runts", 0, 0, "no glitch for any enable or reset timing (plan, clock gate budget)"),
    ("canlume_clkgate", "clkgate", "min_pulse_share", 0.4, None,
     "no glitch for any enable or reset timing, and the ring's own duty reaches 41 % (plan, clock gate budget)"),
    ("canlume_outbuf", "outbuf", "rise_ps", None, 120, "edges below 120 ps at ss (plan, buffer budget)"),
    ("canlume_outbuf", "outbuf", "fall_ps", None, 120, "edges below 120 ps at ss (plan, buffer budget)"),
    ("canlume_outbuf", "outbuf", "duty_pct", 45, 55, "duty 45 to 55 % (plan, buffer budget)"),
]

# Figures printed beside the judged ones, for the reader
SHOWN = {
    "bias": ["iamp_ua", "iosc_ua", "power_uw"],
    "opamp": ["gbw_mhz", "pm_deg", "noise_nv", "power_uw"],
    "pump": ["icp_ua", "icp_ratio"],
    "pump_servo": ["servo_ugf_mhz"],
    "filter_values": ["r1_kohm", "c1_pf", "zero_khz", "icp_r_v"],
    "osc_ends": [],
    "vtoi_loop": ["vtoi_pole_mhz"],
    "dividers": ["fin_mhz", "delay_ps", "power_uw"],
    "window": ["delay_ns", "power_uw"],
    "pfd": ["power_uw@phase 0"],
    "clkgate": ["min_pulse_ps"],
    "outbuf": ["power_uw"],
}

# What each bench runs, for the page
BENCHES = {
    "bias": "bench/bias.sp, supply ramp and a power-down pulse",
    "opamp": "bench/opamp.sp, follower at CM 0.4, 0.6 and 0.8 V on a 10 uA bench bias, with canlume_opamp, "
             "the oscillator's copy, which differs from the pump's in its output mirror's sinks and its estimated wire loads",
    "pump": "bench/pump.sp and bench/pump_post.py, DC sweep of both currents from 50 mV above ground to 50 mV below the supply",
    "pump_servo": "bench/pump_servo.sp, servo loop gain at Vctrl 0.40, 0.45, 0.60, 0.75 and 0.82 V, with vctrl "
                  "sensed through the cell's rppd resistor and the pump's canlume_opamp_drawn",
    "filter_values": "bench/filter_values.sp, R1, C1 and C2 from the admittance at 100 Hz and 10 MHz, "
                     "with icp_ua of the pump bench, normalised to vdd/1.2 and to the tt run",
    "osc_ends": "bench/osc_ends.sp, band 0 at Vctrl 0.45 V and band 31 at 0.75 V for 150 ns, frequency from 50 to 150 ns",
    "vtoi_loop": "bench/vtoi_loop.sp, V-to-I loop gain at Vctrl 0.40, 0.6 and 0.82 V",
    "dividers": f"bench/dividers.sp at {DIVIDER_MARGIN} times high_mhz of the same crossing, ratios "
                f"{' and '.join(str(ratio) for ratio in DIVIDER_RATIOS)}",
    "window": "bench/window.sp, slow Vctrl sweep and steps on a 5 uA bench bias",
    "pfd": "bench/pfd.sp, phase errors 0, +-100 ps, +-500 ps and +-1 ns",
    "clkgate": f"bench/clkgate_sweep.py, {CLKGATE_PHASES} phases at {CLKGATE_MHZ} MHz",
    "outbuf": "bench/outbuf.sp, 900 MHz into 200 fF",
}

# Causes of failures, once they are known, keyed by block and crossing ("*" for every crossing)
OPAMP_HEADROOM = ("The cause is known and not new to the crossings. At 1.14 V and 125 C a follower output at 0.8 V "
                  "leaves too little headroom for the PMOS folding source and cascode, in every process corner and at "
                  "the ss sign-off corner too (doc/notes/opamp-high-cm-headroom.md, doc/notes/crossings-opamp.md).")
PFD_RESET = ("The cause is known. The reset chain is sized to keep 300 ps at ff, and the gates and the flops' RESET_B "
             "to Q scale alike, so every ss pairing lands near 600 ps, as the ss sign-off corner does "
             "(doc/notes/pfd-reset-pulse.md, doc/notes/crossings-pfd.md).")
CAUSES = {
    ("canlume_opamp", "hot_fast_low"): OPAMP_HEADROOM,
    ("canlume_opamp", "slow_bcs"): OPAMP_HEADROOM,
    ("canlume_pfd", "cold_slow"): PFD_RESET,
    ("canlume_pfd", "slow_bcs"): PFD_RESET,
    ("canlume_pfd", "fast_wcs"): (
        "The cause is the pairing itself. The samplers' clocks are delayed by an rppd and cap_cmim RC, 1540 ps at "
        "wcs against 1122 ps at the ff corner's bcs, while the flops and the reset pulse are those of ff, so the "
        "threshold rises to between 1.0 and 1.1 ns (doc/notes/crossings-pfd.md)."),
}

FIGURE = re.compile(r"^\s*([a-z_][a-z_0-9]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:$|from=|at=|targ=)")


def figures(log, marker=None):
    """Figures printed as name = number, keyed name@point after a marker line that names the point."""
    found = {}
    point = None
    for line in log.splitlines():
        if marker:
            match = re.match(marker, line.strip())
            if match:
                point = f"{match[1]} {match[2]}"
                continue
        match = FIGURE.match(line)
        if match:
            name = f"{match[1]}@{point}" if point is not None else match[1]
            found[name] = float(match[2])
    return found


def snapshot():
    """Copy the netlists and decks, so a run never mixes two versions of a block."""
    if SNAPSHOT.exists():
        shutil.rmtree(SNAPSHOT)
    (SNAPSHOT / "bench").mkdir(parents=True)
    shutil.copytree(ROOT / "netlist", SNAPSHOT / "netlist")
    for name in DECKS:
        text = (ROOT / "bench" / f"{name}.sp").read_text()
        text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(SNAPSHOT), text)
        (SNAPSHOT / "bench" / f"{name}.sp").write_text(text)


def source_state():
    """Commit of the checkout and the files of netlist/ and bench/ that differ from it."""
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain", "--", "netlist", "bench", "measure"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout
    changed = [line[3:] for line in status.splitlines() if line.strip()]
    return commit, changed


def simulate(deck, crossing, folder, params=()):
    """Run one snapshot deck at one crossing and return its log."""
    full = setting(crossing)
    crossing_setting = (CROSSINGS | REFERENCE)[crossing]
    return rundeck.run(SNAPSHOT / "bench" / f"{deck}.sp", crossing_setting["corner"], folder, full["vdd"], full["temp"],
                       params, TIMEOUT, process=full["process"], res=full["res"], cap=full["cap"], hbt=full["hbt"])


def post(script, folder):
    """Run a bench's own post-processing script on its run folder."""
    environment = os.environ | {"SIGNOFF_DIR": str(folder)}
    done = subprocess.run([sys.executable, str(ROOT / "bench" / script)], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=600)
    (folder / f"{Path(script).stem}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{script} failed: {(done.stderr or done.stdout).strip().splitlines()[-1:]}")
    return done.stdout


# Benches, each returning its figures

def run_plain(deck, marker=None):
    def job(crossing, folder, needs):
        return figures(simulate(deck, crossing, folder), marker)
    return job


def run_pump(crossing, folder, needs):
    simulate("pump", crossing, folder)
    return figures(post("pump_post.py", folder))


def run_filter(crossing, folder, needs):
    found = figures(simulate("filter_values", crossing, folder))
    icp = needs[f"pump/{crossing}"]["icp_ua"]
    resistance = found["r1_kohm"] if crossing == "tt" else needs["filter_values/tt"]["r1_kohm"]
    reference = needs["pump/tt"]["icp_ua"] * resistance / vdd_of("tt")
    found["icp_r_v"] = icp * found["r1_kohm"] * 1e-3
    found["icp_r_norm"] = icp * found["r1_kohm"] / vdd_of(crossing) / reference
    return found


def run_osc_ends(crossing, folder, needs):
    simulate("osc_ends", crossing, folder)
    table = measure.read_table(folder / "osc_ends.txt")
    found = {}
    for name, column in (("low_mhz", "v(osc_low)"), ("high_mhz", "v(osc_high)")):
        wave = table[column]
        edges = measure.crossings(table["scale"], wave, 0.5 * (wave.max() + wave.min()), "rise")
        found[name] = measure.window_frequency(edges, 50e-9, 150e-9) / 1e6
    return found


def run_dividers(ratio):
    def job(crossing, folder, needs):
        fin = DIVIDER_MARGIN * needs[f"osc_ends/{crossing}"]["high_mhz"] * 1e6
        found = figures(simulate("dividers", crossing, folder, [("fin", f"{fin:.6g}"), ("ratio", str(ratio))]))
        found["fin_mhz"] = fin / 1e6
        return found
    return job


def run_clkgate(crossing, folder, needs):
    command = [sys.executable, str(Path(__file__).resolve()), "--clkgate-sweep", crossing, str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT * 2)
    (folder / "clkgate_sweep.log").write_text(done.stdout + done.stderr)
    found = figures(done.stdout.replace(" frequency_mhz", "\nfrequency_mhz"))

    # Keep the figures of a sweep that judged itself failed, since the limits here judge them again.
    if done.returncode != 0 and not {"runts", "min_pulse_share"} <= set(found):
        raise RuntimeError(f"clkgate_sweep failed: {(done.stderr or done.stdout).strip().splitlines()[-1:]}")
    return found


def clkgate_sweep(crossing, folder):
    """Run the clock-gate sweep's own code at one crossing, inside this process."""
    # Give the crossing to the sweep as one more corner, since it takes its models and supply from the corner.
    known = rundeck.corners
    full = setting(crossing)
    rundeck.corners = lambda: known() | {crossing: full}
    import clkgate_sweep as sweep
    sweep.DECK = SNAPSHOT / "bench" / "clkgate.sp"
    sys.argv = ["clkgate_sweep.py", "--corner", crossing, "--phases", str(CLKGATE_PHASES),
                "--frequency", f"{CLKGATE_MHZ * 1e6:g}", "--folder", str(folder)]
    return sweep.main()


def jobs(crossings):
    """Every bench run, as (key, function, needs), the typical pump and filter first."""
    plan = [("pump/tt", run_pump, []), ("filter_values/tt", run_filter, ["pump/tt"])]
    for crossing in crossings:
        plan += [
            (f"clkgate/{crossing}", run_clkgate, []),
            (f"pfd/{crossing}", run_plain("pfd", r"^case (phase) = (\S+)$"), []),
            (f"osc_ends/{crossing}", run_osc_ends, []),
            (f"window/{crossing}", run_plain("window"), []),
            (f"opamp/{crossing}", run_plain("opamp"), []),
            (f"pump_servo/{crossing}", run_plain("pump_servo", r"^(vctrl) = (\S+)$"), []),
            (f"bias/{crossing}", run_plain("bias"), []),
            (f"outbuf/{crossing}", run_plain("outbuf"), []),
            (f"vtoi_loop/{crossing}", run_plain("vtoi_loop", r"^(vctrl) = (\S+)$"), []),
        ]
        plan += [(f"dividers_ratio{ratio}/{crossing}", run_dividers(ratio), [f"osc_ends/{crossing}"]) for ratio in DIVIDER_RATIOS]
        if crossing != "tt":
            plan.append((f"pump/{crossing}", run_pump, []))
            plan.append((f"filter_values/{crossing}", run_filter, [f"pump/{crossing}", "pump/tt", "filter_values/tt"]))

    # Start the longest benches first, so the two simulators finish together.
    return sorted(plan, key=lambda entry: ORDER.index(entry[0].split("/")[0]))


def execute(plan, results, workers):
    """Run the plan on at most workers simulators, each job once its needs are done."""
    waiting = list(plan)
    running = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        while waiting or running:
            for entry in list(waiting):
                key, function, needs = entry
                if len(running) >= workers:
                    break
                if any(need not in results for need in needs):
                    continue
                waiting.remove(entry)
                failed = [need for need in needs if results[need]["status"] != "ok"]
                if failed:
                    results[key] = {"status": "failed", "error": f"needs {', '.join(failed)}, which failed", "figures": {}}
                    print(f"skipped {key}: {results[key]['error']}", flush=True)
                    continue
                bench, crossing = key.split("/")
                folder = BUILD / crossing / bench
                folder.mkdir(parents=True, exist_ok=True)
                inputs = {need: results[need]["figures"] for need in needs}
                print(f"started {key}", flush=True)
                running[pool.submit(timed, function, crossing, folder, inputs)] = key
            if not running:
                if waiting:
                    raise SystemExit(f"crossings: jobs wait on needs that never run: {[entry[0] for entry in waiting]}")
                break
            done, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in done:
                key = running.pop(future)
                results[key] = future.result()
                state = results[key]
                note = "" if state["status"] == "ok" else f": {state['error']}"
                print(f"finished {key} in {state['wall_s']:.0f} s, {state['status']}{note}", flush=True)
                save(results)


def timed(function, crossing, folder, inputs):
    start = time.monotonic()
    try:
        found = function(crossing, folder, inputs)
        state = {"status": "ok", "error": "", "figures": found}
    except Exception as error:  # every failure of a bench is a result, never a pass
        state = {"status": "failed", "error": f"{type(error).__name__}: {error}", "figures": {}}
    state["wall_s"] = time.monotonic() - start
    return state


def save(results, extra=None):
    data = json.loads(RESULTS.read_text()) if RESULTS.exists() else {}
    data["jobs"] = results
    data |= extra or {}
    RESULTS.write_text(json.dumps(data, indent=1, sort_keys=True))


# Verdicts

def bench_keys(bench, crossing):
    if bench == "dividers":
        return [f"dividers_ratio{ratio}/{crossing}" for ratio in DIVIDER_RATIOS]
    return [f"{bench}/{crossing}"]


def values(results, bench, crossing, figure):
    """Every value of a figure at one crossing, as (where, value), over points and runs."""
    found = []
    for key in bench_keys(bench, crossing):
        state = results.get(key, {})
        tag = key.split("/")[0].replace("dividers_", "")
        for name, value in state.get("figures", {}).items():
            base, _, point = name.partition("@")
            if name == figure or ("@" not in figure and base == figure and point):
                where = ", ".join(part for part in (tag if bench == "dividers" else "", point if "@" not in figure else "") if part)
                found.append((where, value))
    return found


def limit_value(limit, crossing):
    return limit(vdd_of(crossing)) if callable(limit) else limit


def judge(found, low, high):
    """Pass and the worst value, or a failure when nothing was printed."""
    if not found:
        return False, None
    def distance(value):
        if math.isnan(value):
            return math.inf
        room = []
        if low is not None:
            room.append(low - value)
        if high is not None:
            room.append(value - high)
        return max(room)
    worst = max(found, key=lambda item: distance(item[1]))
    return distance(worst[1]) <= 1e-12, worst


def number(value):
    if value is None:
        return "none"
    if abs(value) >= 100 or value == int(value):
        return f"{value:.0f}"
    return f"{value:.3g}"


def shown(figure):
    name, _, point = figure.partition("@")
    return f"{name} at {point}" if point else name


def bound(low, high):
    if low is not None and high is not None:
        return f"= {number(low)}" if low == high else f"{number(low)} to {number(high)}"
    return f">= {number(low)}" if low is not None else f"<= {number(high)}"


def verdicts(results, crossings):
    """One row per block and crossing, with its figures and failures."""
    rows = []
    blocks = sorted({check[0] for check in CHECKS}, key=lambda block: [check[0] for check in CHECKS].index(block))
    for block in blocks:
        checks = [check for check in CHECKS if check[0] == block]
        benches = list(dict.fromkeys(check[1] for check in checks))
        for crossing in crossings:
            parts, failures, broken = [], [], set()
            for bench in benches:
                for key in bench_keys(bench, crossing):
                    state = results.get(key, {"error": "not run"})
                    if state.get("status") != "ok":
                        broken.add(bench)
                        failures.append(f"{key.split('/')[0]} did not finish ({state['error']})")
            for _, bench, figure, low, high, source in checks:
                low, high = limit_value(low, crossing), limit_value(high, crossing)
                passed, worst = judge(values(results, bench, crossing, figure), low, high)
                if worst is None:
                    parts.append(f"{shown(figure)} not printed")
                    if bench not in broken:
                        failures.append(f"{shown(figure)} not printed")
                    continue
                where = f" ({worst[0]})" if worst[0] else ""
                mark = "" if passed else " **FAIL**"
                parts.append(f"{shown(figure)} {number(worst[1])}{where} [{bound(low, high)}]{mark}")
                if not passed:
                    failures.append(f"{shown(figure)} {number(worst[1])}{where} against {bound(low, high)}, {source}")
            for bench in benches:
                for figure in SHOWN.get(bench, []):
                    found = values(results, bench, crossing, figure)
                    if found:
                        least = min(found, key=lambda item: item[1])
                        alike = len({value for _, value in found}) == 1
                        parts.append(f"{shown(figure)} {number(least[1])}" + (f" ({least[0]})" if least[0] and not alike else ""))
            rows.append({"block": block, "benches": benches, "crossing": crossing, "figures": parts,
                         "failures": list(dict.fromkeys(failures))})
    return rows


def cause(block, crossing):
    return CAUSES.get((block, crossing)) or CAUSES.get((block, "*"))


def run_table(data, cpu_s, at_once):
    """The page's Run section: commit, start, CPU and wall time, and the files run as they stood."""
    lines = [
        "",
        "## Run",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Commit | {data['commit']} |",
        f"| Started | {data['started']} |",
        f"| CPU time of all simulations | {cpu_s:.0f} s |",
        f"| Wall time | {data['wall_s']:.0f} s, {at_once} |",
    ]
    if data["changed"]:
        lines.append("| Run as they stood, differing from the commit | " + ", ".join(data["changed"]) + " |")
    return lines


def report():
    """Write doc/crossings.md from the saved results."""
    data = json.loads(RESULTS.read_text())
    results = data["jobs"]
    crossings = data.get("crossings", list(CROSSINGS))
    rows = verdicts(results, crossings)
    failed = [row for row in rows if row["failures"]]
    typical = " The typical corner (tt) was run beside them for comparison." if "tt" in crossings else ""
    lines = [
        "Generated by bench/crossings.py (`make crossings`) from the results of its run. Edit the script, not this file.",
        "",
        "# Blocks at the crossings",
        "",
        "The sign-off corners pair slow transistors with 125 C and wcs passives, and fast transistors with -40 C and "
        "bcs passives. The ranges of the specification allow other pairings, so every block's shortest bench is run "
        "once more at the four crossings below." + typical + " The runs are made outside CI by `make crossings` on "
        "the schematic netlists, so every figure on this page comes from the schematic.",
        "",
        "The pump is drawn, and its schematic no longer carries estimated wire loads, since the sign-off takes them "
        "from its extraction. Its figures here are therefore those of the schematic without wiring. The servo margins of the extracted pump at the crossings are given in the design note Charge pump: servo loop margin on the extracted pump. The pump's "
        "op-amp (canlume_opamp_drawn) shares every device of canlume_opamp but the output mirror's sinks (XMN5 and "
        "XMN6, 8 um by 2 um against 4 um by 1 um) and has none of its wire loads, so the op-amp rows judge the "
        "oscillator's copy, and the pump's copy is run in the servo bench. The clock gate's "
        "power-on case, which exercises its supply-ramp detector, is not run at the crossings.",
        "",
        "| Crossing | Process | vdd (V) | Temperature (C) | rppd and cap_cmim | Pairing |",
        "|---|---|---|---|---|---|",
    ]
    for name in crossings:
        full = setting(name)
        label = (CROSSINGS | REFERENCE)[name]["label"]
        lines.append(f"| {name} | {full['process']} | {full['vdd']} | {full['temp']} | {full['res']} | {label} |")
    lines += [
        "",
        "The hbt section stays with the process, because no block holds an HBT.",
        "",
        "Each bench runs once at each crossing.",
        "",
        "| Bench | What runs |",
        "|---|---|",
    ]
    lines += [f"| {name} | {text} |" for name, text in BENCHES.items()]
    lines += [
        "",
        "## Results",
        "",
        "Each judged figure is followed by its limit in brackets. A figure taken at several points (Vctrl, phase "
        "or divider ratio) shows its worst point. Figures without brackets are shown for reference only. A bench "
        "that does not finish, or a judged figure that it does not print, fails its row.",
        "",
        "| Block | Bench | Crossing | Figures | Verdict |",
        "|---|---|---|---|---|",
    ]
    for row in rows:
        verdict = "**fail**" if row["failures"] else "pass"
        lines.append(f"| {row['block']} | {', '.join(row['benches'])} | {row['crossing']} | "
                     f"{'; '.join(row['figures'])} | {verdict} |")
    lines += ["", "## Failures", ""]
    if not failed:
        lines.append("Every block met its limits at every crossing.")
    for row in failed:
        known = cause(row["block"], row["crossing"])
        lines.append(f"- {row['block']} at {row['crossing']}: {'; '.join(row['failures'])}. "
                     + (known if known else "The cause has not been traced yet."))
    lines += [
        "",
        "## Limits",
        "",
        "| Block | Bench | Figure | Limit | Source |",
        "|---|---|---|---|---|",
    ]
    for block, bench, figure, low, high, source in CHECKS:
        if callable(low) or callable(high):
            limit = "within 25 mV of its tap"
        else:
            limit = bound(low, high)
        lines.append(f"| {block} | {bench} | {shown(figure)} | {limit} | {source} |")
    lines += run_table(data, data["cpu_s"], f"at most {data['workers']} simulators at once")
    lines += [
        "",
        "Every run takes a copy of netlist/ and of the decks at its start, so a block that changes during the run "
        "does not mix two versions. The logs and waveforms are kept under build/crossings/, one folder a crossing "
        "and bench, with the saved figures in build/crossings/results.json.",
        "",
        "## Running it",
        "",
        "You run the whole set with `make crossings`, which exits non-zero when a row fails. "
        "`python3 bench/crossings.py --typical` adds the typical corner, and `--crossing` and `--bench` pick a part. "
        "`python3 bench/crossings.py --report` rewrites this page from the saved results without simulating. "
        "To repeat one bench at one crossing by hand, give the deck runner the model sections, for example:",
        "",
        "    python3 bench/rundeck.py bench/opamp.sp --corner ff --vdd 1.14 --temp 125 --res typ --cap typ",
        "",
    ]
    DOC.write_text("\n".join(lines))
    print(f"wrote {DOC.relative_to(ROOT)}: {len(rows)} rows, {len(failed)} failing")
    return len(failed)


def main():
    parser = argparse.ArgumentParser(description="Run every block's shortest bench at the crossings of the ranges.")
    parser.add_argument("--crossing", action="append", choices=sorted(CROSSINGS), help="run only this crossing")
    parser.add_argument("--bench", action="append", help="run only this bench (key before the slash)")
    parser.add_argument("--workers", type=int, choices=[1, 2], default=WORKERS, help="simulators run at once")
    parser.add_argument("--typical", action="store_true", help="run the typical corner too, for comparison")
    parser.add_argument("--report", action="store_true", help="rewrite the document from the saved results")
    parser.add_argument("--clkgate-sweep", nargs=2, metavar=("CROSSING", "FOLDER"), help=argparse.SUPPRESS)
    args = parser.parse_args()
    if args.clkgate_sweep:
        return clkgate_sweep(*args.clkgate_sweep)
    crossings = (["tt"] if args.typical else []) + (args.crossing or list(CROSSINGS))
    if args.report:
        report()
        return 0

    BUILD.mkdir(parents=True, exist_ok=True)
    commit, changed = source_state()
    print(f"commit {commit}, {len(changed)} changed files under netlist/, bench/ and measure/", flush=True)
    snapshot()
    plan = jobs(crossings)
    if args.bench:
        wanted = set(args.bench)
        keep = {entry[0] for entry in plan if entry[0].split("/")[0] in wanted}
        needed = {need for entry in plan if entry[0] in keep for need in entry[2]}
        plan = [entry for entry in plan if entry[0] in keep | needed]
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    RESULTS.unlink(missing_ok=True)
    save({}, {"commit": commit, "changed": changed, "started": started, "crossings": crossings})
    print(f"running {len(plan)} benches on at most {args.workers} simulators", flush=True)
    clock = time.monotonic()
    results = {}
    execute(plan, results, args.workers)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    extra = {"cpu_s": usage.ru_utime + usage.ru_stime, "wall_s": time.monotonic() - clock, "workers": args.workers}
    save(results, extra)
    print(f"cpu_s = {extra['cpu_s']:.0f}", flush=True)
    print(f"wall_s = {extra['wall_s']:.0f}", flush=True)
    failures = report()
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
