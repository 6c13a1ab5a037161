#!/usr/bin/env python3
"""Canlume logic through the stock OpenROAD flow"""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = "ihp-sg13g2/canlume_logic/base"
# Two threads: CI may get only two cores, and one count keeps the routed result the same on every machine
THREADS = 2


def fail(message):
    raise SystemExit(f"flow: {message}")


def read_json(path):
    if not path.is_file():
        fail(f"{path.relative_to(ROOT)} is missing")
    try:
        return json.loads(path.read_text())
    except ValueError as error:
        fail(f"{path.relative_to(ROOT)} can't be read: {error}")


def number(metrics, key, path):
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        fail(f"{path.relative_to(ROOT)} has no number for {key} (found {value!r})")
    return float(value)


def timed_corners(text):
    """Corners named by the report's path checks, leaving out the power section, which names both corners whatever
    was timed."""
    parts = re.split(r"(?m)^finish (.+)$", text)
    sections = dict(zip(parts[1::2], parts[2::2]))
    checks = [name for name in sections if name.startswith("report_checks -path_delay min")
              or name.startswith("report_checks -path_delay max")]
    if not checks:
        fail("6_finish.rpt has no report_checks -path_delay min or max section")
    return {corner for name in checks for corner in re.findall(r"(?m)^Corner: (\w+)$", sections[name])}


def figures(folder):
    """Read the run's figures from its own reports; fail on any that is missing or unreadable."""
    logs = folder / "logs" / RUN
    reports = folder / "reports" / RUN
    results = folder / "results" / RUN

    # Both corners timed, with the derate in force
    finish = reports / "6_finish.rpt"
    if not finish.is_file():
        fail(f"{finish.relative_to(ROOT)} is missing")
    corners = timed_corners(finish.read_text())
    if not {"slow", "fast"} <= corners:
        fail(f"6_finish.rpt times the corners {sorted(corners)}, not slow and fast")
    sdc = results / "6_final.sdc"
    if not sdc.is_file():
        fail(f"{sdc.relative_to(ROOT)} is missing")
    derates = dict(re.findall(r"(?m)^set_timing_derate -(early|late) ([0-9.]+)\s*$", sdc.read_text()))
    if derates != {"early": "0.9500", "late": "1.0500"}:
        fail(f"6_final.sdc carries the derates {derates}, not early 0.95 and late 1.05")

    final_path = logs / "6_report.json"
    final = read_json(final_path)
    route_path = logs / "5_2_route.json"
    route = read_json(route_path)

    # The router's violations, in its metrics and in its report, which must agree
    drc = number(route, "detailedroute__route__drc_errors", route_path)
    antenna = number(route, "detailedroute__antenna__violating__nets", route_path)
    report = reports / "5_route_drc.rpt"
    if not report.is_file():
        fail(f"{report.relative_to(ROOT)} is missing")
    listed = len(re.findall(r"(?m)^\s*violation type:", report.read_text()))
    if listed != drc:
        fail(f"5_route_drc.rpt lists {listed} violations against {drc:g} in 5_2_route.json")

    return {
        "setup_slack_ns": number(final, "finish__timing__setup__ws", final_path),
        "hold_slack_ns": number(final, "finish__timing__hold__ws", final_path),
        "route_violations": drc + antenna,
        "area_um2": number(final, "finish__design__instance__area__stdcell", final_path),
        "die_area_um2": number(final, "finish__design__die__area", final_path),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    # Under signoff, the bench's own folder; by hand, build/flow
    default = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    parser.add_argument("--folder", default=str(default), help="run folder, emptied first")
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        fail("FLOW_HOME does not name OpenROAD-flow-scripts' flow folder")
    folder = Path(args.folder).resolve()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # Yosys's abc hangs where TERM is unset and TMPDIR is long
    environment = dict(os.environ, CANLUME_ROOT=str(ROOT), TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={folder}", f"NUM_CORES={THREADS}"]
    print(f"flow: {' '.join(command)} (log in {folder / 'flow.log'})", flush=True)
    with open(folder / "flow.log", "w") as log:
        status = subprocess.run(command, cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT).returncode
    if status:
        tail = (folder / "flow.log").read_text().splitlines()[-15:]
        print("\n".join(tail))
        fail(f"the flow stopped with status {status}")

    for name, value in figures(folder).items():
        print(f"{name} = {value:.4g}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
