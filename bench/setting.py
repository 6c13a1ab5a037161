"""Corner setting shared by the command benches"""

import copy
import os
import subprocess
from pathlib import Path

import rundeck

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bias", "pfd", "pump", "filter", "vco", "div2", "divn", "window", "clkgate", "outbuf"]
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Start state of the ring and the dividers in every transistor deck of the core: the ring's three nodes on one level near
# its trip point and every latch of the dividers at a rail, in a legal state of the count. Left to the operating point,
# about one start in 200 found no solution (doc/notes/loop-deck-start.md).
RING_START = 0.53
DIVIDER_START = {"xdivn.xbit0.m": 0, "xdivn.xbit0.s": 1, "xdivn.xbit1.m": 1, "xdivn.xbit1.s": 0, "xdivn.xbit2.m": 1,
                 "xdivn.xbit2.s": 0, "xdivn.xbit3.m": 1, "xdivn.xbit3.s": 0, "xdiv2.a": 1, "xdiv2.b": 1, "xdiv2.qb": 0}


def start_state(setting):
    """Initial conditions of the ring's nodes and the dividers' latches in the whole core, where they are transistors."""
    nodes = [] if "vco" in setting.behavioural else [f"v(xcore.xvco.ring{stage})={RING_START:g}" for stage in (1, 2, 3)]
    nodes += [f"v(xcore.{node})={level * setting.vdd:g}" for node, level in DIVIDER_START.items()
              if node.split(".")[0][1:] not in setting.behavioural]
    return " ".join(nodes)


def level_sources(pins, levels, vdd):
    """Static control inputs as sources through 1 kohm."""
    lines = []
    for pin, level in zip(pins, levels):
        lines.append(f"v{pin}src {pin}src 0 {vdd * level:g}")
        lines.append(f"r{pin} {pin}src {pin} 1k")
    return "\n".join(lines)


class Setting:
    """Where the bench runs and what it simulates."""

    def __init__(self, name, corner="tt", folder=None, behavioural="", vdd=None, temp=None, pump=None):
        self.name = name
        self.signoff = "SIGNOFF_DIR" in os.environ
        if self.signoff:
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.cells = f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n'
            self.behavioural = []
        else:
            self.corner = corner
            self.folder = Path(folder) if folder else ROOT / "build" / name / corner
            self.folder.mkdir(parents=True, exist_ok=True)
            # Supply and temperature may move off the corner's own, for the crossings
            self.vdd = rundeck.corners()[corner]["vdd"] if vdd is None else vdd
            self.temp = float(rundeck.corners()[corner]["temp"] if temp is None else temp)
            self.header = rundeck.header(corner, vdd=vdd, temp=temp)
            self.behavioural = [block for block in behavioural.split(",") if block]
            unknown = set(self.behavioural) - set(CELLS)
            if unknown:
                raise SystemExit(f"{self.name}: no such block {sorted(unknown)}")
            lines = []
            for block in CELLS:
                place = "bench/behavioural" if block in self.behavioural else "netlist"
                path = ROOT / place / f"canlume_{block}.spice"

                # Take the drawn pump's extracted netlist where one is given
                if block == "pump" and pump is not None:
                    path = Path(pump).resolve()
                    if not path.is_file():
                        raise SystemExit(f"{self.name}: no pump netlist {path}")
                lines.append(f'.include "{path}"')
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
        log_path = path.with_suffix(".log")

        # Write the log as ngspice runs, so a long run can be followed
        with open(log_path, "w") as stream:
            done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=self.folder, env=environment,
                                  stdout=stream, stderr=subprocess.STDOUT, timeout=minutes * 60)
        text = log_path.read_text()
        bad = [line for line in text.split("\n") if line.lstrip().lower().startswith(("error", "fatal"))
               or "Timestep too small" in line or "simulation(s) aborted" in line]
        if done.returncode != 0 or bad:
            raise SystemExit(f"{self.name}: ngspice failed on {path.name}: {bad[0] if bad else done.returncode}")
        return text
