#!/usr/bin/env python3
"""Servo margin on the extracted pump"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import crossings
import rundeck

ROOT = rundeck.ROOT
rundeck.LIMITS = ROOT / "signoff" / "canlume_pump.limits.toml"
EXTRACTED = ROOT / "build" / "extracted" / "canlume_pump.spice"
LEVELS = (0.40, 0.45, 0.60, 0.75, 0.82)
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")

DECK = """Canlume pump servo loop gain, {source}
.include {root}/netlist/canlume_bias.spice
.include canlume_pump_open.spice

* supply and bias
vsupply vdd 0 {{vdd}}
vpd pd 0 0
XBIAS vdd 0 pd ib_pump ib_amp ib_cmp ib_osc canlume_bias

* switch drives, both off, preset released
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
vpreset preset 0 0
vmidpoint tap 0 {{vdd/2}}
rladder tap vmid 50k
vcontrol vctrl 0 0.6

* pump with the servo loop opened by a Tian probe at the amplifier output
XPUMP vdd 0 up upb dn dnb ib_pump ib_amp preset vmid vctrl vgn amplified canlume_pump_open
vprobe vgn amplified dc 0 ac 1
iprobe 0 amplified dc 0 ac 0

.nodeset v(vgn)=0.35 v(amplified)=0.35 v(xpump.rep)=0.6 v(xpump.dump)=0.6 v(xpump.vsense)=0.6

.control
set wr_singlescale
foreach level {levels}
  alter vcontrol dc=$level

  * record the operating point
  op
  let gate = v(vgn)
  let offset = v(xpump.rep) - v(vctrl)
  echo "operating point $level $&gate $&offset"

  * inject voltage
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 50 1k 2g
  let tv = -v(amplified)/v(vgn)
  set voltage_plot = $curplot

  * inject current
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 50 1k 2g
  let ti = -(1 + i(vprobe))/i(vprobe)
  let tv = {{$voltage_plot}}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let gain = mag(loop)
  let phase = 180/pi*cph(loop)
  wrdata loop_$level gain phase
  echo "loop written at vctrl $level"
end
.endc
.end
"""


def read_cells(paths):
    """Subcircuits of the given files, by name, as port list and body lines."""
    cells = {}
    for path in paths:
        name = None
        for raw in Path(path).read_text().split("\n"):
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                name, ports, body = words[1], words[2:], []
            elif words[0].lower() == ".ends":
                cells[name] = (ports, body)
                name = None
            elif name:
                body.append(words)
    return cells


def split_nodes(words):
    """Nodes, model and parameters of one instance line."""
    parameters = [word for word in words[1:] if "=" in word]
    rest = [word for word in words[1:] if "=" not in word]
    return rest[:-1], rest[-1], parameters


def flatten(cells, top, prefix="", mapping=None):
    """Instance lines of top with the project's own subcircuits expanded, named as the extraction names them."""
    ports, body = cells[top]
    mapping = mapping or {port: port for port in ports}
    lines = []
    for words in body:
        nodes, model, parameters = split_nodes(words)
        local = [node if node == "0" else mapping.get(node, prefix + node) for node in nodes]
        if model in cells:
            inner = dict(zip(cells[model][0], local))
            lines += flatten(cells, model, f"{prefix}{words[0].lower()}_", inner)
        else:
            lines.append([prefix + words[0]] + local + [model] + parameters)
    return lines


def schematic_lines():
    """The schematic pump flattened as the extraction flattens it."""
    cells = read_cells([ROOT / "netlist" / "canlume_opamp.spice", ROOT / "netlist" / "canlume_pump.spice"])
    return cells["canlume_pump"][0], flatten(cells, "canlume_pump")


def extracted_lines(folder):
    """The extracted pump, copied into the run folder."""
    if not EXTRACTED.is_file():
        raise SystemExit(f"pump_servo_extracted: no {EXTRACTED.relative_to(ROOT)}, run make gds and signoff extract first")
    copy = folder / EXTRACTED.name
    shutil.copyfile(EXTRACTED, copy)
    cells = read_cells([copy])
    return cells["canlume_pump"][0], cells["canlume_pump"][1]


def amplifier_side(words):
    """Whether an element on vgn belongs to the servo amplifier's output side of the break."""
    if words[0][0].upper() == "C":
        return words[1].startswith("xservo_") or words[2].startswith("xservo_")
    nodes, model, _ = split_nodes(words)
    if model in MOS:
        return "vgn" in (nodes[0], nodes[2])
    return model == "cap_cmim"


def open_loop(ports, lines):
    """The pump as a subcircuit with vgn split at the servo amplifier's output."""
    # Split vgn at the servo amplifier's output. The amplifier side, renamed amplified, takes
    # every transistor whose channel ends on vgn (the XMP6 and XMN4 fingers), the cap_cmim
    # from vgn to ground (XC1) and the wiring capacitors from vgn to XSERVO's inner nets,
    # which load that stage as its own overlap capacitance does. The mirror side keeps the
    # gates of XMN1 and XMN1R, the nulling resistor XRZ with XCC behind it, and the wiring
    # capacitors to every other net. That includes the amplifier's inputs rep and vsense,
    # since those capacitors return the output to the input as the Miller path does.
    # Capacitors to ground or supply give the same loop gain on either side.
    counts = {"amplified": 0, "vgn": 0}
    text = [f".subckt canlume_pump_open {' '.join(ports)} vgn amplified"]
    for words in lines:
        if "vgn" in words:
            side = "amplified" if amplifier_side(words) else "vgn"
            counts[side] += 1
            words = [side if word == "vgn" else word for word in words]
        text.append(" ".join(words))
    text.append(".ends canlume_pump_open")
    return "\n".join(text) + "\n", counts


def margins(path):
    """Gain at 1 kHz, crossover, phase margin and gain margin of one loop file."""
    data = numpy.loadtxt(path)
    frequency, gain, phase = data[:, 0], data[:, 1], data[:, 2]
    phase = phase - 360 * numpy.round(phase[0] / 360)
    decibel = 20 * numpy.log10(gain)
    result = {"gain_1khz_db": decibel[0]}

    # Find the first unity-gain crossing
    below = numpy.nonzero((decibel[:-1] > 0) & (decibel[1:] <= 0))[0]
    if len(below):
        index = below[0]
        share = decibel[index] / (decibel[index] - decibel[index + 1])
        log_frequency = numpy.log10(frequency[index]) + share * numpy.log10(frequency[index + 1] / frequency[index])
        result["servo_ugf_mhz"] = 10**log_frequency / 1e6
        result["servo_pm_deg"] = 180 + phase[index] + share * (phase[index + 1] - phase[index])

    # Find the first -180 deg crossing
    past = numpy.nonzero((phase[:-1] > -180) & (phase[1:] <= -180))[0]
    if len(past):
        index = past[0]
        share = (phase[index] + 180) / (phase[index] - phase[index + 1])
        log_frequency = numpy.log10(frequency[index]) + share * numpy.log10(frequency[index + 1] / frequency[index])
        result["servo_f180_mhz"] = 10**log_frequency / 1e6
        result["servo_gm_db"] = -(decibel[index] + share * (decibel[index + 1] - decibel[index]))
    return result


def run(corner, schematic, folder):
    """Open the loop, run both injections at every level and print the margins."""
    source = "schematic" if schematic else "extracted"
    folder.mkdir(parents=True, exist_ok=True)
    ports, lines = schematic_lines() if schematic else extracted_lines(folder)
    netlist, counts = open_loop(ports, lines)
    (folder / "canlume_pump_open.spice").write_text(netlist)
    print(f"pump_servo_extracted: {corner}, {source} pump, {counts['amplified']} elements on the amplifier side of vgn and {counts['vgn']} on the mirror side", flush=True)

    # Write and run the deck at the corner
    deck = DECK.format(source=source, root=ROOT, levels=" ".join(f"{level:.2f}" for level in LEVELS))
    title, _, body = deck.partition("\n")
    (folder / "pump_servo.sp").write_text(f"{title}\n{rundeck.header(corner)}.option seed=1\n{body}")
    rundeck.spiceinit(folder)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "pump_servo.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    fatal = re.search(r"(?m)^\s*(Error|Fatal)\b.*|simulation\(s\) aborted", log)
    if done.returncode != 0 or fatal:
        raise SystemExit(f"pump_servo_extracted: ngspice failed at {corner}: {fatal[0] if fatal else done.returncode}, see {folder}/run.log")

    # Print the margins at each level
    points = {float(level): (float(gate), float(offset)) for level, gate, offset in re.findall(r"(?m)^operating point (\S+) (\S+) (\S+)", log)}
    for level in LEVELS:
        gate, offset = points[level]
        figures = {"vgn_v": gate, "rep_offset_mv": 1000 * offset} | margins(folder / f"loop_{level:.2f}")
        shown = ", ".join(f"{name} = {value:.4g}" for name, value in figures.items())
        if "servo_gm_db" not in figures:
            shown += ", phase above -180 deg up to 2 GHz"
        print(f"{corner} {source} vctrl {level:.2f}: {shown}", flush=True)
        if "servo_pm_deg" not in figures:
            raise SystemExit(f"pump_servo_extracted: no unity-gain crossing at {corner}, vctrl {level:.2f}")


def main():
    parser = argparse.ArgumentParser(description="Servo loop margins of the extracted pump, or of its schematic flattened alike.")
    parser.add_argument("--corner", action="append", choices=["tt", "ss", "ff"], help="repeat for more corners, all three by default")
    parser.add_argument("--crossing", action="append", choices=sorted(crossings.CROSSINGS), help="run at a crossing of make crossings too")
    parser.add_argument("--schematic", action="store_true", help="flatten the schematic in place of the extracted netlist")
    parser.add_argument("--folder", default=str(ROOT / "build" / "servo_extracted"))
    args = parser.parse_args()

    # Give each crossing to the deck as one more corner
    known = rundeck.corners
    extra = {name: crossings.setting(name) for name in args.crossing or []}
    rundeck.corners = lambda: known() | extra
    names = (args.corner or []) + (args.crossing or [])
    for corner in names or ["tt", "ss", "ff"]:
        run(corner, args.schematic, Path(args.folder) / f"{'schematic' if args.schematic else 'extracted'}_{corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
