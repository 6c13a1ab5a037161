#!/usr/bin/env python3
"""Logic bench around the loop model"""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTS = ROOT / "tests" / "logic"
CORNERS = ("tt", "ss", "ff")


def log(message):
    print(f"logic: {message}", flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_folder():
    """The sign-off's run folder when there is one, build/logic otherwise."""
    named = os.environ.get("SIGNOFF_DIR")
    return Path(named) / "logic" if named else ROOT / "build" / "logic"


def sources():
    found = sorted((ROOT / "rtl").glob("*.sv"))
    if not (ROOT / "rtl" / "canlume_logic.sv").is_file():
        raise SystemExit("logic: rtl/canlume_logic.sv is missing")
    return found + [TESTS / "plant_top.sv"]


def simulate(module, folder, environment, testcase=None):
    """Build the plant and run one cocotb module in Icarus; return the results file."""
    from cocotb_tools.runner import get_runner
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel="plant_top", build_args=["-g2012"], build_dir=folder, always=True,
                 timescale=("1ns", "1ps"))
    # The runner passes sys.path on as the simulator's PYTHONPATH
    for entry in (str(ROOT), str(TESTS)):
        if entry not in sys.path:
            sys.path.insert(0, entry)
    return runner.test(test_module=module, hdl_toplevel="plant_top", build_dir=folder, test_dir=folder,
                       extra_env=environment, test_filter=testcase, seed=1)


def reset_test(folder):
    """Failures and cases of the Icarus reset test in folder, or a failure when it cannot run."""
    script = TESTS / "run_reset_test.py"
    if not script.is_file():
        return 1, ["reset test: tests/logic/run_reset_test.py is missing"]
    try:
        run = subprocess.run([sys.executable, str(script), str(folder)], capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        return 1, ["reset test: timed out"]
    found = dict(re.findall(r"(?m)^\s*(reset_failures|reset_cases)\s*=\s*(\d+)\s*$", run.stdout))
    if run.returncode != 0 and "reset_failures" not in found:
        return 1, [f"reset test: exit {run.returncode}: {run.stderr.strip()[-200:]}"]
    if "reset_failures" not in found or "reset_cases" not in found:
        return 1, ["reset test: no reset_failures or reset_cases line"]
    failures = int(found["reset_failures"])
    return failures, [f"reset test: {failures} of {found['reset_cases']} failed"] if failures else []


def cases(folder):
    """Run every cocotb case; return failures, case count, the failed cases and the listed misses."""
    results = Path(folder) / "checks.jsonl"
    results.unlink(missing_ok=True)
    xml = simulate(["test_logic", "test_release"], folder, {"CANLUME_LOGIC_RESULTS": str(results)})
    recorded = [json.loads(line) for line in results.read_text().splitlines()] if results.is_file() else []
    names = re.findall(r'<testcase\b[^>]*?\bname="([^"]+)"[^>]*?(/>|>(.*?)</testcase>)', Path(xml).read_text(), re.S)
    if not names:
        raise SystemExit("logic: the cocotb run recorded no case")
    failures, failed, listed = 0, [], []
    for name, _, body in names:
        short = name.split(".")[-1]
        record = next((item for item in recorded if item["case"] == short), None)
        broken = "<failure" in (body or "") or "<error" in (body or "")
        if record is None:
            failures += 1
            failed.append(f"{short}: no checks recorded")
        elif record["failures"] or broken:
            failures += max(record["failures"], 1)
            failed.append(f"{short}: " + "; ".join(record["failed"] or ["raised"]))
        if record is not None:
            listed += [f"{short}: {line}" for line in record.get("listed", [])]
        verdict = "pass" if record and not record["failures"] and not broken else "FAIL"
        outside = "no record" if record is None else record["outside_text"]
        expected = ", expected" if record and record["outside_expected"] else ""
        misses = f", {len(record['listed'])} listed misses" if record and record.get("listed") else ""
        log(f"{short}: {verdict}, {outside}{expected}{misses}")
    return failures, len(names), failed, listed


def model_rows(params_path, folder):
    """Lock time and drift losses of the logic around the model of one corner."""
    out = Path(folder) / "rows.json"
    out.unlink(missing_ok=True)
    log(f"lock and drift rows with {params_path}")
    simulate("bench_rows", folder, {"CANLUME_ROWS_PARAMS": str(params_path), "CANLUME_ROWS_OUT": str(out)})
    if not out.is_file():
        raise SystemExit("logic: the model rows run wrote no result")
    rows = json.loads(out.read_text())

    # Name the rows that the plant took outside its tables, and the ramps that gave no figure
    for rate, entry in rows["lock"].items():
        log(f"lock at {rate} MHz: {entry['outside_text']}{', ' + entry['unknown'] if entry['unknown'] else ''}")
    for mode in ("track", "hold"):
        for end, ramp in rows[mode].items():
            unknown = f", {ramp['unknown']}" if ramp["unknown"] else ""
            if ramp["losses"] is None:
                log(f"{mode} ramp to {float(end):g} C: no lock at 27 C, so no figure, {ramp['outside_text']}{unknown}")
            else:
                log(f"{mode} ramp to {float(end):g} C: {ramp['outside_text']}{unknown}")
    return rows


def model_release(params_path, folder, corner, listing=None):
    """Release sweep of one corner on the model bench's parameters; return its record.

    listing names another list of the releases known to leave the window.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "checks.jsonl"
    results.unlink(missing_ok=True)
    log(f"release sweep at {corner} with {params_path}")
    environment = {"CANLUME_RELEASE_PARAMS": str(Path(params_path).resolve()), "CANLUME_RELEASE_CORNER": corner,
                   "CANLUME_LOGIC_RESULTS": str(results)}
    if listing is not None:
        environment["CANLUME_RELEASE_LIST"] = str(listing)
    simulate("test_release", folder, environment)
    recorded = [json.loads(line) for line in results.read_text().splitlines()] if results.is_file() else []
    if len(recorded) != 1 or "sweep" not in recorded[0]:
        raise SystemExit(f"logic: the release sweep at {corner} recorded {len(recorded)} results, not one")
    found = recorded[0]
    sweep = found["sweep"]
    log(f"release sweep at {corner}: {found['failures']} of {found['checks']} checks failed, "
        f"{len(sweep['leaving'])} of {sweep['releases']} releases outside the window, {len(found['listed'])} listed")
    for line in found["failed"]:
        log(f"release sweep at {corner}, failed: {line}")
    return found


def list_text(listing):
    """The release list as JSON with one release a line."""
    parts = [f' "generated_by": {json.dumps(listing["generated_by"])}']
    for source in ("logic_bench", "model_bench"):
        corners = []
        for corner, entries in listing[source].items():
            rows = ",\n".join(f"   {json.dumps(entry)}" for entry in entries)
            corners.append(f'  "{corner}": [\n{rows}\n  ]' if entries else f'  "{corner}": []')
        parts.append(f' "{source}": {{\n' + ",\n".join(corners) + "\n }")
    return "{\n" + ",\n".join(parts) + "\n}\n"


def release_list(path, model_parameters, folder):
    """Write the releases that leave the window, from the sweep on the plants and on each model parameter file."""
    folder = Path(folder).resolve() / "release_list"
    folder.mkdir(parents=True, exist_ok=True)

    # Run every sweep against an empty list, so that each release leaving the window is recorded
    empty = folder / "empty.json"
    empty.write_text(json.dumps({"logic_bench": {corner: [] for corner in CORNERS},
                                 "model_bench": {corner: [] for corner in model_parameters}}) + "\n")
    results = folder / "checks.jsonl"
    results.unlink(missing_ok=True)
    log("release sweep on the committed plants")
    simulate("test_release", folder / "logic_bench", {"CANLUME_LOGIC_RESULTS": str(results),
                                                       "CANLUME_RELEASE_LIST": str(empty)})
    recorded = [json.loads(line) for line in results.read_text().splitlines()] if results.is_file() else []
    for corner, params_path in model_parameters.items():
        recorded.append(model_release(params_path, folder / f"model_bench_{corner}", corner, listing=empty))

    # Gather the releases by source and corner
    command = ["python3", "bench/logic.py", "--release-list", str(path)]
    command += [f"--model-parameters {corner}={params_path}" for corner, params_path in model_parameters.items()]
    listing = {"generated_by": f"generated by {' '.join(command)}; regenerate, never edit", "logic_bench": {},
               "model_bench": {}}
    for found in recorded:
        sweep = found.get("sweep")
        if sweep is None:
            raise SystemExit(f"logic: {found['case']} recorded no sweep")
        listing[sweep["source"]][sweep["corner"]] = sweep["leaving"]
    missing = [f"{source} {corner}" for source, corners in (("logic_bench", CORNERS), ("model_bench", model_parameters))
               for corner in corners if corner not in listing[source]]
    if missing:
        raise SystemExit(f"logic: no sweep recorded for {', '.join(missing)}")
    Path(path).write_text(list_text(listing))
    for source in ("logic_bench", "model_bench"):
        for corner, entries in listing[source].items():
            log(f"{source} at {corner}: {len(entries)} releases outside the window")
    log(f"list written to {path}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="Logic bench around the loop model, and the reset test.")
    parser.add_argument("--folder", help="run folder, the sign-off's or build/logic by default")
    parser.add_argument("--release-list", metavar="PATH",
                        help="only write the releases that leave the window to PATH, from fresh sweeps")
    parser.add_argument("--model-parameters", metavar="CORNER=PATH", action="append", default=[],
                        help="with --release-list, also sweep at CORNER on the model bench's parameters in PATH")
    args = parser.parse_args()
    if args.release_list:
        if any("=" not in item for item in args.model_parameters):
            parser.error("--model-parameters takes CORNER=PATH")
        pairs = dict(item.split("=", 1) for item in args.model_parameters)
        return release_list(args.release_list, pairs, args.folder or run_folder())

    folder = Path(args.folder).resolve() if args.folder else run_folder()
    log("reset test")
    failures, failed = reset_test(folder / "reset_test")
    log("cocotb cases with the tt plant")
    more, count, broken, listed = cases(folder)
    print(f"failures = {failures + more}")
    print(f"cases = {count + 1}")
    print(f"listed_misses = {len(listed)}")
    for line in failed + broken:
        print(f"failed: {line}")

    # Print the misses that signoff/pending lists, which fail no case
    for line in listed:
        print(f"listed miss: {line}")
    print(f"cpu_s = {cpu_seconds():.0f}")

    # Fail on a failed check, except under sign-off, whose row judges the printed count
    # Sign-off reads no figure from a command that exits non-zero, so a planted fault would count as a crash.
    if os.environ.get("SIGNOFF_DIR"):
        return 0
    return 1 if failures + more else 0


if __name__ == "__main__":
    sys.exit(main())
