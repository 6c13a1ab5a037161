"""Corner setting shared by the command benches"""

import copy
import os
import subprocess
from pathlib import Path

import rundeck

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bias", "pfd", "pump", "filter", "vco", "div2", "divn", "window", "clkgate", "outbuf"]
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def level_sources(pins, levels, vdd):
    """Static control inputs as sources through 1 kohm."""
    lines = []
    for pin, level in zip(pins, levels):
        lines.append(f"v{pin}src {pin}src 0 {vdd * level:g}")
        lines.append(f"r{pin} {pin}src {pin} 1k")
    return "\n".join(lines)


class Setting:
    """Where the bench runs and what it simulates."""

    def __init__(self, name, corner="tt", folder=None, behavioural=""):
        self.name = name
        self.signoff = "SIGNOFF_DIR" in os.environ
        if self.signoff:
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.cells = f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n'
            self.behavioural = []
        else:
            self.corner = corner
            self.folder = Path(folder) if folder else ROOT / "build" / name / corner
            self.folder.mkdir(parents=True, exist_ok=True)
            self.vdd = rundeck.corners()[corner]["vdd"]
            self.header = rundeck.header(corner)
            self.behavioural = [block for block in behavioural.split(",") if block]
            unknown = set(self.behavioural) - set(CELLS)
            if unknown:
                raise SystemExit(f"{self.name}: no such block {sorted(unknown)}")
            lines = []
            for block in CELLS:
                place = "bench/behavioural" if block in self.behavioural else "netlist"
                lines.append(f'.include "{ROOT / place / f"canlume_{block}.spice"}"')
            self.cells = "\n".join(lines) + "\n"
        if not self.signoff:
            rundeck.spiceinit(self.folder)
        pdk = os.environ.get("PDK_ROOT")
        if not pdk or not Path(pdk, STDCELL).is_file():
            raise SystemExit(f"{self.name}: PDK_ROOT does not hold the SG13G2 standard cells")
        self.stdcell = Path(pdk, STDCELL)

    def child(self, name):
        """A copy of the setting that runs in a subfolder of its own."""
        other = copy.copy(self)
        other.folder = self.folder / name
        other.folder.mkdir(parents=True, exist_ok=True)
        if not self.signoff:
            rundeck.spiceinit(other.folder)
        return other

    def deck(self, name, title, body):
        """Write a deck with the corner's models and the cells, and return its path."""
        text = f"* {title}\n{self.header}\n{self.cells}.include \"{self.stdcell}\"\n{body}\n.end\n"
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        return path

    def simulate(self, path, minutes):
        """Run ngspice on one deck and return its log, failing on any error."""
        environment = os.environ | {"OMP_NUM_THREADS": "1"}
        if not self.signoff:
            environment["SPICE_USERINIT_DIR"] = str(self.folder)
        # Write the log as ngspice runs, so a long run can be followed
        log_path = path.with_suffix(".log")
        with open(log_path, "w") as stream:
            done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=self.folder, env=environment,
                                  stdout=stream, stderr=subprocess.STDOUT, timeout=minutes * 60)
        text = log_path.read_text()
        bad = [line for line in text.split("\n") if line.lstrip().lower().startswith(("error", "fatal"))
               or "Timestep too small" in line or "simulation(s) aborted" in line]
        if done.returncode != 0 or bad:
            raise SystemExit(f"{self.name}: ngspice failed on {path.name}: {bad[0] if bad else done.returncode}")
        return text
