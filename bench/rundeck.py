#!/usr/bin/env python3
"""Design deck runner"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "canlume.limits.toml"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"


def corners():
    """Corners of the specification, by name."""
    table = tomllib.loads(LIMITS.read_text())
    found = {}
    for corner in table["corner"]:
        found[corner["name"]] = {
            "process": corner["process"],
            "vdd": corner["vdd"],
            "temp": corner["temp"],
            "res": corner.get("res", "typ"),
            "cap": corner.get("cap", "typ"),
            "hbt": corner.get("hbt", "typ"),
        }
    return found


def header(corner, vdd=None, temp=None, process=None, res=None, cap=None, hbt=None):
    """Model sections, temperature and supply of one corner, any of them overridden."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not Path(pdk, MODELS).is_dir():
        raise SystemExit("rundeck: PDK_ROOT does not hold the SG13G2 models")
    folder = Path(pdk, MODELS)
    setting = dict(corners()[corner])
    overrides = {"process": process, "res": res, "cap": cap, "hbt": hbt}
    setting |= {name: value for name, value in overrides.items() if value is not None}
    process = setting["process"]
    dio = process if process in ("ss", "ff") else "tt"
    lines = [
        f".lib {folder}/cornerMOSlv.lib mos_{process}",
        f".lib {folder}/cornerMOShv.lib mos_{process}",
        f".lib {folder}/cornerRES.lib res_{setting['res']}",
        f".lib {folder}/cornerCAP.lib cap_{setting['cap']}",
        f".lib {folder}/cornerHBT.lib hbt_{setting['hbt']}",
        f".lib {folder}/cornerDIO.lib dio_{dio}",
        f".temp {setting['temp'] if temp is None else temp}",
        f".param vdd={setting['vdd'] if vdd is None else vdd}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """Start-up file with the kit's compiled models and one thread."""
    pdk = os.environ["PDK_ROOT"]
    osdi = sorted(Path(pdk, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def prepare(deck, corner, folder, vdd=None, temp=None, params=(), **models):
    """Write the deck with the corner's header into its run folder."""
    text = Path(deck).read_text()
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), text)
    text = re.sub(r"\$PDK_ROOT\b|\$\{PDK_ROOT\}", os.environ.get("PDK_ROOT", ""), text)
    title, _, body = text.partition("\n")
    # Drop the deck's own model lines, so the corner's are the only ones.
    body = "\n".join(line for line in body.split("\n") if not re.match(r"(?i)\s*\.lib\s", line))
    # Put the overrides after the deck's own defaults, since the last .param wins
    extra = "".join(f".param {name}={value}\n" for name, value in params)
    lines = body.split("\n")
    place = next((index for index, line in enumerate(lines) if re.match(r"(?i)\s*\.(control|end)\b", line)), len(lines))
    body = "\n".join(lines[:place]) + "\n" + extra + "\n".join(lines[place:])
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / Path(deck).name
    path.write_text(f"{title}\n{header(corner, vdd, temp, **models)}{body}")
    return path


def run(deck, corner="tt", folder=None, vdd=None, temp=None, params=(), timeout=3600, **models):
    """Run one deck at one corner and return its log text.

    models may hold process, res, cap and hbt, each replacing the corner's own section.
    """
    folder = Path(folder or ROOT / "build" / "design" / f"{Path(deck).stem}_{corner}")
    path = prepare(deck, corner, folder, vdd, temp, params, **models)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    fatal = re.search(r"(?m)^\s*(Error|Fatal)\b.*|Timestep too small.*|simulation\(s\) aborted", log)
    if done.returncode != 0 or fatal:
        raise RuntimeError(f"ngspice failed on {deck} at {corner}: {fatal[0] if fatal else done.returncode}; see {folder}/run.log")
    return log


def main():
    parser = argparse.ArgumentParser(description="Run a design deck at one corner of the specification.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(corners()))
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE")
    parser.add_argument("--folder")
    parser.add_argument("--process", choices=["tt", "ss", "ff", "sf", "fs"], help="transistor section in place of the corner's")
    for name in ("res", "cap", "hbt"):
        parser.add_argument(f"--{name}", choices=["typ", "bcs", "wcs"], help=f"{name} section in place of the corner's")
    args = parser.parse_args()
    params = [item.split("=", 1) for item in args.param]
    models = {"process": args.process, "res": args.res, "cap": args.cap, "hbt": args.hbt}
    try:
        log = run(args.deck, args.corner, args.folder, args.vdd, args.temp, params, **models)
    except (RuntimeError, subprocess.TimeoutExpired) as error:
        print(error, file=sys.stderr)
        return 1
    print(log)
    return 0


if __name__ == "__main__":
    sys.exit(main())
