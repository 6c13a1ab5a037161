"""CI cost by bench"""
import argparse
import sys
from collections import defaultdict
from pathlib import Path


def bench_of(folder, root):
    """Configuration and bench of a run folder under build/signoff, or the folder itself for a run outside it."""
    path = Path(folder)
    inside = path.is_relative_to(root)
    parts = path.relative_to(root).parts if inside else path.parts[1:]
    place = "" if inside else "outside the clone, "

    # Name a sign-off run by what comes before and after its spec folder
    if "spec" in parts:
        index = len(parts) - 1 - parts[::-1].index("spec")
        before = [part for part in parts[:index] if part not in ("build", "signoff")]
        bench = parts[index + 1] if index + 1 < len(parts) else "unknown bench"
        return f"{place}{'/'.join(before if inside else before[-2:])}: {bench}"
    return place + "/".join(parts[:4])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the CPU watcher's file of ngspice runs")
    parser.add_argument("--root", default=".", help="the clone's root")
    arguments = parser.parse_args()
    root = Path(arguments.root).resolve()

    # Add up the runs by bench
    totals = defaultdict(float)
    counts = defaultdict(int)
    lines = Path(arguments.runs).read_text().split("\n")
    if not lines or lines[0] != "cpu_seconds\tpid\tfolder\tdeck":
        sys.exit(f"cpu_table: {arguments.runs} does not start with the watcher's header")
    for number, line in enumerate(lines[1:], 2):
        if not line:
            continue
        fields = line.split("\t")
        if len(fields) != 4:
            sys.exit(f"cpu_table: line {number} of {arguments.runs} has {len(fields)} fields, 4 expected")
        key = bench_of(fields[2], root)
        totals[key] += float(fields[0])
        counts[key] += 1

    # Print the largest first
    for key, seconds in sorted(totals.items(), key=lambda item: -item[1]):
        print(f"ci: ngspice CPU {seconds / 60:6.1f} min in {counts[key]:3d} runs, {key}")
    print(f"ci: ngspice CPU {sum(totals.values()) / 60:6.1f} min in {sum(counts.values()):3d} runs, all")


if __name__ == "__main__":
    main()
