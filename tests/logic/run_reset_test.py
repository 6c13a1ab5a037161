#!/usr/bin/env python3
"""Reset test runner."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RUN_DIR = (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build") / "logic" / "reset_test"
RESULT = re.compile(r"^reset_test failures (\d+) cases (\d+)$")


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else RUN_DIR
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        print("reset test: no sources in rtl/", file=sys.stderr)
        return 1
    image = folder / "reset_test.vvp"
    if image.exists():
        image.unlink()

    # Compile
    print(f"reset test: compiling {len(sources)} files", flush=True)
    command = ["iverilog", "-g2012", "-o", str(image), *sources, str(ROOT / "tests" / "logic" / "reset_test.sv")]
    compiled = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0 or not image.exists():
        print(compiled.stdout + compiled.stderr, file=sys.stderr)
        print("reset test: compile failed", file=sys.stderr)
        return 1

    # Run and echo the cases
    print("reset test: running", flush=True)
    process = subprocess.Popen(["vvp", "-n", str(image)], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    result = None
    for line in process.stdout:
        line = line.rstrip()
        print(line, flush=True)
        match = RESULT.match(line)
        if match:
            result = (int(match.group(1)), int(match.group(2)))
    code = process.wait()
    if code != 0 or result is None:
        print(f"reset test: simulation ended with code {code} and {'no' if result is None else 'a'} result line",
              file=sys.stderr)
        return 1

    failures, cases = result
    print(f"reset_failures = {failures}")
    print(f"reset_cases = {cases}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
