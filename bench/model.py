#!/usr/bin/env python3
"""Loop model bench"""

import argparse
import dataclasses
import importlib.util
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402
import osc_deck  # noqa: E402
from setting import Setting  # noqa: E402


def package():
    """The model package, loaded by path because this file shares its name and bench/ may come first."""
    found = sys.modules.get("model")
    if found is not None and hasattr(found, "__path__"):
        return found
    spec = importlib.util.spec_from_file_location("model", ROOT / "model" / "__init__.py",
                                                  submodule_search_locations=[str(ROOT / "model")])
    loaded = importlib.util.module_from_spec(spec)
    sys.modules["model"] = loaded
    spec.loader.exec_module(loaded)
    return loaded


model = package()

FREF = 50e6
RATIOS = (12, 14, 16, 18)
WINDOW = (0.45, 0.6, 0.75)
TEMPS = (-40, 27, 125)
GROUPS = ("freq", "pump", "pulse", "edge", "divider", "filter", "vtoi", "preset", "window")
FIGURE = re.compile(r"(?m)^\s*([a-z_0-9]+)\s+=\s+([-+0-9.eE]+)\s*$")


def log(message):
    print(f"model: {message}", flush=True)


def corner_temp(setting):
    """Temperature of the setting's corner, or of the crossing that it runs at."""
    return setting.temp


def child(setting, name, temp=None):
    """A copy of the setting that runs in its own subfolder, at another temperature if asked."""
    other = setting.child(name)
    if temp is not None:
        other.header, found = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp:g}", setting.header)
        if found != 1:
            raise SystemExit(f"model: the corner header sets the temperature {found} times, so {name} cannot move it")
        other.temp = float(temp)
    return other


def figures(text, names, deck):
    """Figures printed as name = number, failing on any that is missing."""
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise SystemExit(f"model: {deck} printed no {', '.join(missing)}")
    return found


def bench_body(path):
    """A bench deck without its title, its own includes and its .end, for Setting.deck."""
    return deck_body(Path(path).read_text())


def deck_body(text):
    """Deck text without its title, its own includes and its .end."""
    lines = text.split("\n")[1:]
    kept = [line for line in lines if not re.match(r"(?i)\s*\.(include|lib|end)\s*($|\s)", line)]
    return "\n".join(kept)


# Oscillator tuning table
def oscillator_table(setting, temp, codes=None, points=None, name=None):
    """f(band, V) at one temperature from the osc bench and its table writer.

    codes and points narrow the deck to some bands and some of its Vctrl points; by default it is the whole
    nine-point deck over every band.
    """
    run = child(setting, name or f"osc_{temp:+d}", temp)
    options = []
    if codes is None and points is None:
        body = bench_body(ROOT / "bench" / "osc_model.sp")
    else:
        codes = list(range(osc_deck.BANDS) if codes is None else codes)
        points = list(osc_deck.MODEL_POINTS if points is None else points)
        body = deck_body(osc_deck.deck("osc_model.sp", codes=codes, points=points)[0])
        options = ["--codes", ",".join(map(str, codes)), "--points", ",".join(f"{point:g}" for point in points)]
    run.simulate(run.deck("osc", f"Oscillator tuning at {temp} C", body), 30)
    post = subprocess.run([sys.executable, str(ROOT / "bench" / "osc_post.py"), "--model", *options], cwd=ROOT,
                          capture_output=True, text=True, env=os.environ | {"SIGNOFF_DIR": str(run.folder)}, timeout=300)
    if post.returncode != 0:
        raise SystemExit(f"model: osc_post failed at {temp} C: {post.stderr.strip()[-300:]}")
    table = {}
    for number, line in enumerate((run.folder / "osc_table.csv").read_text().split("\n")[1:], 2):
        if not line.strip():
            continue
        fields = line.split(",")
        try:
            table[(int(fields[0]), float(fields[1]))] = float(fields[2]) * 1e6
        except (IndexError, ValueError):
            raise SystemExit(f"model: osc_table.csv at {temp} C line {number} is garbled: {line!r}") from None
    bands = sorted({band for band, _ in table})
    points = sorted({point for _, point in table})
    try:
        freq = [[table[(band, point)] for point in points] for band in bands]
    except KeyError as key:
        raise SystemExit(f"model: osc_table.csv at {temp} C lacks {key}") from None
    log(f"oscillator table at {temp} C: {len(bands)} bands, {freq[0][0] / 1e6:.0f} to {freq[-1][-1] / 1e6:.0f} MHz")
    return {"points": points, "freq": freq, "temp": temp, "codes": bands}


# The band scan reads every code at one Vctrl point, where the logic's search and the loop benches place the rate.
# The loop and jitter benches work near the lock point, so their table reads the window's points alone, which halves
# the waits after the Vctrl steps that set the deck's length.
SCAN_POINT = 0.6
NEAR_POINTS = (0.45, 0.525, 0.6, 0.675, 0.75)


def near_table(setting, temp, target, spread=0):
    """Tuning table of the band nearest the target at SCAN_POINT and of `spread` bands either side, over the Vctrl
    window, from a scan of every band at SCAN_POINT and a deck over those bands alone."""
    scan = oscillator_table(setting, temp, points=(SCAN_POINT,), name=f"osc_scan_{temp:+d}")
    middle = np.array([row[0] for row in scan["freq"]])
    code = scan["codes"][int(np.argmin(abs(middle - target)))]
    codes = [near for near in range(code - spread, code + spread + 1) if 0 <= near < osc_deck.BANDS]
    log(f"band scan at {SCAN_POINT} V and {temp} C: band {code} runs nearest {target / 1e6:.0f} MHz, at "
        f"{middle[scan['codes'].index(code)] / 1e6:.1f} MHz, so the table reads bands {codes[0]} to {codes[-1]}")
    table = oscillator_table(setting, temp, codes=codes, points=NEAR_POINTS, name=f"osc_{temp:+d}")
    table["nearest"] = code
    return table


# Pump currents against Vctrl
def pump_currents(setting):
    run = child(setting, "pump")
    run.simulate(run.deck("pump", "Pump currents against Vctrl", bench_body(ROOT / "bench" / "pump.sp")), 10)
    table = measure.read_table(run.folder / "pump_currents.txt")
    vctrl, up, down = table["v(vctrl)"], np.abs(table["i_up"]), np.abs(table["i_dn"])
    if vctrl.size < 10 or vctrl.min() > 0.1 or vctrl.max() < setting.vdd - 0.1:
        raise SystemExit(f"model: the pump sweep covers {vctrl.min():.2f} to {vctrl.max():.2f} V, not to 0.1 V of both rails")
    log(f"pump {np.interp(0.6, vctrl, up) * 1e6:.2f} uA up, {np.interp(0.6, vctrl, down) * 1e6:.2f} uA down at 0.6 V")
    log(f"pump {up[0] * 1e6:.2f} uA up, {down[0] * 1e6:.2f} uA down at {vctrl[0]:.2f} V, "
        f"{up[-1] * 1e6:.2f} and {down[-1] * 1e6:.2f} uA at {vctrl[-1]:.2f} V")
    return {"pump_vctrl": vctrl.tolist(), "i_up": up.tolist(), "i_dn": down.tolist()}


# PFD reset overlap and sampler threshold, loaded by the pump
PULSE_DECK = """
vsupply vdd 0 {vdd}
vpd pd 0 0
vpreset preset 0 0
xbias vdd 0 pd ib_pump ib_amp ib_cmp ib_osc canlume_bias
vhold vctrl 0 0.6
vtap tap 0 {vdd/2}
rtap tap vmid 50k
vref refsrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rref refsrc refin 1k
xrefa refn refin vdd 0 sg13g2_inv_1
xrefb ref refn vdd 0 sg13g2_inv_2
vfb fbsrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rfb fbsrc fbin 1k
xfba fbn fbin vdd 0 sg13g2_inv_1
xfbb fb fbn vdd 0 sg13g2_inv_2
venable enable 0 pwl(0 0 2n 0 2.1n {vdd})
xpfd vdd 0 ref fb enable up upb dn dnb late early canlume_pfd
xpump vdd 0 up upb dn dnb ib_pump ib_amp preset vmid vctrl canlume_pump
.control
tran 20p 36n 0 20p
let half = v(vdd)[0] / 2
meas tran up_width trig v(up) val=half rise=2 targ v(up) val=half fall=2
meas tran dn_width trig v(dn) val=half rise=2 targ v(dn) val=half fall=2
meas tran sample_delay trig v(ref) val=half rise=2 targ v(xpfd.ref_late) val=half rise=2
meas tran clock_to_up trig v(ref) val=half rise=2 targ v(up) val=half rise=2
echo "up_width = $&up_width"
echo "dn_width = $&dn_width"
echo "sample_delay = $&sample_delay"
echo "clock_to_up = $&clock_to_up"
.endc
"""


def reset_pulse(setting):
    run = child(setting, "pulse")
    text = run.simulate(run.deck("pulse", "PFD reset overlap into the pump", PULSE_DECK), 10)
    found = figures(text, ["up_width", "dn_width", "sample_delay", "clock_to_up"], "the pulse deck")
    pulse = (found["up_width"] + found["dn_width"]) / 2
    threshold = found["sample_delay"] - found["clock_to_up"] - pulse
    log(f"reset pulse {pulse * 1e12:.0f} ps, late and early past {threshold * 1e12:.0f} ps")
    return {"reset_pulse": pulse, "late_threshold": threshold}


# Capacitance that a pump pulse reaches on vctrl, and the charges of the switches' edges
EDGE_DECK = """
vsupply vdd 0 {vdd}
vpd pd 0 0
vpreset preset 0 0
xbias vdd 0 pd ib_pump ib_amp ib_cmp ib_osc canlume_bias
vrefsrc refsrc 0 pwl(REF)
rref refsrc refin 1k
xrefa refn refin vdd 0 sg13g2_inv_1
xrefb ref refn vdd 0 sg13g2_inv_2
vfbsrc fbsrc 0 pwl(FB)
rfb fbsrc fbin 1k
xfba fbn fbin vdd 0 sg13g2_inv_1
xfbb fb fbn vdd 0 sg13g2_inv_2
venablesrc enablesrc 0 pwl(0 0 1n 0 1.1n {vdd})
renable enablesrc enable 1k
xpfd vdd 0 ref fb enable up upb dn dnb late early canlume_pfd
xpump vdd 0 up upb dn dnb ib_pump ib_amp preset vmid vctrl canlume_pump
xfilter vctrl 0 canlume_filter
xwindow vdd 0 pd vctrl ib_cmp vmid hi lo canlume_window
xamp vdd 0 sense vctrl gate ib_amp canlume_opamp
xsense vdd 0 vdd gate sense rail canlume_vco_vtoi
vrail rail 0 RAIL
XCW1 vctrl 0 cparasitic c=40f
XCW4 fb 0 cparasitic c=15f
XCW5 up 0 cparasitic c=5f
XCW6 upb 0 cparasitic c=5f
XCW7 dn 0 cparasitic c=5f
XCW8 dnb 0 cparasitic c=5f
XCW10 vmid 0 cparasitic c=10f
XCW11 ib_pump 0 cparasitic c=10f
XCW12 ib_amp 0 cparasitic c=20f
XCW13 ib_osc 0 cparasitic c=10f
XCW14 ib_cmp 0 cparasitic c=10f
clate late 0 2f
cearly early 0 2f
chi hi 0 2f
clo lo 0 2f
.ic v(vctrl)=EDGE_VCTRL v(xfilter.zero)=EDGE_VCTRL
.control
set wr_singlescale
set wr_vecnames
tran 10p STOP 0 10p
wrdata edge_wave.txt v(ref) v(fb) v(up) v(dn) v(vctrl)
rusage trantime
.endc
"""
EDGE_VCTRL = 0.6
# Two down pulses whose leads bracket the ten-cycle run's first pulse, each from rest. Enable puts about 1 mV on vctrl,
# which relaxes over some 15 ns, so the first pulse waits for it, and each pulse's fall relaxes with R and the
# capacitance on vctrl, about 19 ns, so the second waits two of those.
EDGE_LEADS = (0.2e-9, 0.6e-9)
EDGE_REFS = (30e-9, 70e-9)
EDGE_STOP = 74e-9


def edge_source(rises, vdd, stop, edge=100e-12):
    """PWL points with real edges, high for half a reference period from each rise."""
    points = ["0 0"]
    for rise in rises:
        for start, low, high in ((rise, 0, vdd), (rise + 0.5 / FREF, vdd, 0)):
            if start < stop:
                points.append(f"{(start - edge / 2) * 1e9:.4f}n {low:g} {(start + edge / 2) * 1e9:.4f}n {high:g}")
    return " ".join(points)


def edge_readings(setting, rail):
    """Each of the EDGE_LEADS down pulses on vctrl, read as the ten-cycle run reads the core's, from one transient of
    the PFD into the pump with the filter, the window comparators and the V-to-I's input on vctrl.

    The V-to-I's rail is held where the running ring puts it, and every wire load on the pump's and the PFD's nodes is
    the core's.
    """
    run = child(setting, "edge")
    vdd = setting.vdd
    bench = EDGE_DECK.replace("REF", edge_source(EDGE_REFS, vdd, EDGE_STOP))
    bench = bench.replace("FB", edge_source([ref - lead for ref, lead in zip(EDGE_REFS, EDGE_LEADS)], vdd, EDGE_STOP))
    bench = bench.replace("RAIL", f"{rail:.5f}").replace("EDGE_VCTRL", f"{EDGE_VCTRL:g}")
    body = bench.replace("STOP", f"{EDGE_STOP * 1e9:g}n")
    text = run.simulate(run.deck("edge", "Pump pulses on vctrl, PFD into the pump, filter and vctrl's loads", body), 10)
    cpu = re.findall(r"(?m)^Transient analysis time = ([0-9.eE+-]+)", text)
    if len(cpu) != 1:
        raise SystemExit("model: the edge deck printed no transient time")
    log(f"edge deck took {float(cpu[0]):.1f} s of CPU")
    table = measure.read_table(run.folder / "edge_wave.txt")
    t, vctrl, up, dn = table["scale"], table["v(vctrl)"], table["v(up)"], table["v(dn)"]
    half = vdd / 2

    # Take each lead at the PFD's inputs, where the ten-cycle run takes the core's, since fb carries the core's wire
    refs, fbs = (measure.crossings(t, table[name], half) for name in ("v(ref)", "v(fb)"))
    readings = []
    for ref, lead in zip(EDGE_REFS, EDGE_LEADS):
        if not (refs.size and fbs.size):
            raise SystemExit("model: the edge deck shows no reference or no fb edge at the PFD")
        ref_edge, fb_edge = refs[np.argmin(abs(refs - ref))], fbs[np.argmin(abs(fbs - ref + lead))]
        if max(abs(ref_edge - ref), abs(fb_edge - ref + lead)) > 0.5e-9:
            raise SystemExit(f"model: the edge deck's PFD inputs show no edges near the pulse with fb {lead * 1e9:g} ns early")
        try:
            found = measure.loop.pulse_readings(t, vctrl, up, dn, fb_edge, ref_edge, half)
        except ValueError as error:
            raise SystemExit(f"model: the edge deck's pulse with fb {lead * 1e9:g} ns early: {error}") from None
        readings.append(found | {"lead": ref_edge - fb_edge})
    return readings


def pulse_fit(params, readings):
    """Parameters with c_pulse and q_edge that put the model's pulse dip on the dips of two readings, and q_return
    that puts its step back on their mean step back.

    Charge over capacitance gives (Idn lead + q_edge) / c_pulse = dip at both leads, two linear equations. The
    model also loses charge through R during the pulse, so each dip is raised by that loss and the two solved again.
    """
    first, second = readings
    charges = [float(np.interp(reading["start"], params.pump_vctrl, params.i_dn)) * reading["lead"] for reading in readings]
    lost = [0.0, 0.0]
    for _ in range(20):
        capacitance = (charges[1] - charges[0]) / (second["dip"] + lost[1] - first["dip"] - lost[0])
        charge = capacitance * (first["dip"] + lost[0]) - charges[0]
        fitted = dataclasses.replace(params, c_pulse=capacitance, q_edge=charge)
        misses = [reading["dip"] - model.loop.pulse_dip(fitted, reading["start"], reading["lead"]) for reading in readings]
        if max(abs(miss) for miss in misses) < 1e-7:
            step = float(np.mean([reading["step"] for reading in readings]))
            return dataclasses.replace(fitted, q_return=step * capacitance)
        lost = [loss + miss for loss, miss in zip(lost, misses)]
    raise SystemExit(f"model: the pulse fit misses the edge deck by {max(map(abs, misses)) * 1e3:.3f} mV")


# Divider delay, osc edge to fb edge
def divider_delay(setting):
    run = child(setting, "dividers")
    text = run.simulate(run.deck("dividers", "Divider delay at 900 MHz", bench_body(ROOT / "bench" / "dividers.sp")), 10)
    found = figures(text, ["delay_ps", "ratio_ok"], "the dividers deck")
    if found["ratio_ok"] != 1:
        raise SystemExit("model: the dividers do not divide by 18 at 900 MHz")
    log(f"divider delay {found['delay_ps']:.0f} ps")
    return {"divider_delay": found["delay_ps"] * 1e-12}


# Filter values and the capacitance on vctrl with every block attached
FILTER_DECK = """
vfilter alone 0 dc 0.6 ac 1
xalone alone 0 canlume_filter
vsupply vdd 0 {vdd}
vcontrol vctrl 0 dc 0.6 ac 1
rpd pd 0 1k
rsettle settle 0 1k
rpreset preset 0 1k
renable enable 0 1k
rgate gate_enable 0 1k
rrst rst_n 0 1k
rratio1 ratio1 vdd 1k
rratio0 ratio0 vdd 1k
rref ref 0 1k
xcore vdd 0 ref pd settle preset enable gate_enable rst_n ratio1 ratio0 vdd vdd 0 vdd 0
+ clk_out fb late early hi lo vctrl canlume_core_vctrl
cload clk_out 0 200f
.control
ac lin 1 500k 500k
let filter_re = real(-i(vfilter))
let filter_im = imag(-i(vfilter))
let zero_re = real(v(xalone.zero))
let zero_im = imag(v(xalone.zero))
echo "filter_re = $&filter_re"
echo "filter_im = $&filter_im"
echo "zero_re = $&zero_re"
echo "zero_im = $&zero_im"
ac lin 1 1meg 1meg
let load_filter_im = imag(-i(vfilter))
let load_core_im = imag(-i(vcontrol))
echo "load_filter_im = $&load_filter_im"
echo "load_core_im = $&load_core_im"
.endc
"""


# The dividers, the clock gate and the output buffer load no part of vctrl, and with them in the deck no operating point
# of the core was found at ss, 1.26 V and -40 C, so the filter deck leaves them out and ties their outputs down.
OFF_VCTRL = ("xdiv2", "xdivn", "xgate", "xbuf")
OFF_VCTRL_TIES = ("half", "fb", "gated", "clk_out")


def vctrl_core(core=None):
    """canlume_core, or the given text of it, without the blocks that do not load vctrl, as canlume_core_vctrl."""
    if core is None:
        core = (ROOT / "netlist" / "canlume_core.spice").read_text()
    lines, left = [], set(OFF_VCTRL)
    for line in core.split("\n"):
        words = line.lower().split()
        if words and words[0] in OFF_VCTRL:
            left.discard(words[0])
            continue
        if words and words[0] == ".subckt":
            line = line.replace("canlume_core", "canlume_core_vctrl", 1)
        if words and words[0] == ".ends":
            lines += [f"rtie_{node} {node} vss 1meg" for node in OFF_VCTRL_TIES]
        lines.append(line)
    if left:
        raise SystemExit(f"model: canlume_core holds no instance {', '.join(sorted(left))} to leave out of the filter deck")
    return "\n".join(lines)


def filter_values(setting):
    """R, C1 and C2 of the filter alone, and the capacitance on vctrl inside canlume_core.

    With 1 V across the filter at 500 kHz, the current is j w C2 plus
    (1 - Vz)/R, and (1 - Vz)/R charges C1 through Vz, which gives all three.
    """
    run = child(setting, "filter")
    body = vctrl_core() + "\n" + FILTER_DECK
    text = run.simulate(run.deck("filter", "Filter values and the load on vctrl", body), 10)
    names = ["filter_re", "filter_im", "zero_re", "zero_im", "load_filter_im", "load_core_im"]
    found = figures(text, names, "the filter deck")
    current = complex(found["filter_re"], found["filter_im"])
    zero = complex(found["zero_re"], found["zero_im"])
    across = 1 - zero
    w = 2 * math.pi * 500e3
    resistor = across.real / current.real
    c1 = (across / (1j * w * resistor * zero)).real
    c2 = (current.imag - across.imag / resistor) / w
    total = (found["load_core_im"] - found["load_filter_im"]) / (2 * math.pi * 1e6) + c2
    if not (resistor > 0 and c1 > 0 and c2 > 0 and total > c2):
        raise SystemExit(f"model: the filter deck gave R {resistor:g}, C1 {c1:g}, C2 {c2:g}, total {total:g}")
    log(f"filter R {resistor / 1e3:.2f} kohm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e15:.0f} fF, {total * 1e12:.3f} pF on vctrl in all")
    return {"r_filter": resistor, "c1": c1, "c_vctrl": total, "c2": c2}


# Ring rail while the ring runs, at the V-to-I's Vctrl points
RAIL_DECK = """
vsupply vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd ib_pump ib_amp ib_cmp ib_osc canlume_bias
vcontrol vctrl 0 pwl(STEPS)
BANDS
xvco vdd 0 pd 0 vctrl ib_osc ib_amp band4 band3 band2 band1 band0 osc canlume_vco
cload osc 0 15f
.ic v(xvco.ring1)=0.53 v(xvco.ring2)=0.53 v(xvco.ring3)=0.53
.control
tran 20p STOP 0 20p
MEASURES
.endc
"""
# The rail moves by under 1 mV from band 8 to band 31 at tt, so one band in the middle of the bank serves every rate
RAIL_BAND = 16
RAIL_SEGMENT = 40e-9
RAIL_SETTLE = 25e-9


def vtoi_rails(setting):
    """Mean ring rail with the ring running at each V-to-I Vctrl point, from one transient of canlume_vco."""
    run = child(setting, "vtoi_rail")
    steps = []
    for index, point in enumerate(WINDOW):
        start = index * RAIL_SEGMENT
        steps.append(f"{start * 1e9:.1f}n {point}" if index == 0 else f"{start * 1e9:.1f}n {WINDOW[index - 1]} "
                     f"{start * 1e9 + 0.1:.1f}n {point}")
    bands = "\n".join(f"vband{bit} band{bit} 0 {{vdd*{(RAIL_BAND >> bit) & 1}}}" for bit in range(5))
    measures = "\n".join(
        f"meas tran rail_{round(point * 100)} avg v(xvco.rail) from={(index * RAIL_SEGMENT + RAIL_SETTLE) * 1e9:.1f}n "
        f"to={(index + 1) * RAIL_SEGMENT * 1e9:.1f}n\necho \"rail_{round(point * 100)} = $&rail_{round(point * 100)}\""
        for index, point in enumerate(WINDOW))
    body = RAIL_DECK.replace("STEPS", " ".join(steps)).replace("BANDS", bands).replace("MEASURES", measures)
    body = body.replace("STOP", f"{len(WINDOW) * RAIL_SEGMENT * 1e9:.1f}n")
    text = run.simulate(run.deck("vtoi_rail", "Ring rail with the ring running", body), 10)
    names = [f"rail_{round(point * 100)}" for point in WINDOW]
    found = figures(text, names, "the rail deck")
    return [found[name] for name in names]


# V-to-I pole at three Vctrl points
VTOI_DECK = """
.param vc=0.6 rail_dc=RAIL
vsupply vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd ib_pump ib_amp ib_cmp ib_osc canlume_bias
vcontrol vctrl 0 dc {vc} ac 1
vrail rail 0 {rail_dc}
xamp vdd 0 sense vctrl gate ib_amp canlume_opamp
xsense vdd 0 vdd gate sense rail canlume_vco_vtoi
.control
POINTS
.endc
"""


# The V-to-I has more than one pole, so its lag near the loop's crossover exceeds that of a single pole at its -3 dB
# frequency (5.1 degrees at 2 MHz at ss and 0.6 V, against 3.4 for a pole at 33.8 MHz). The model takes the single
# pole that gives the measured lag at PHASE_AT, inside the loop's 1.5 to 2.5 MHz bandwidth.
PHASE_AT = 2e6
VTOI_POINT = """alterparam vc={volts}
alterparam rail_dc={rail}
reset
ac dec 100 10k 1g
let gain = db(i(vrail))
let lag = -ph(i(vrail))
meas ac gain_dc find gain at=10k
let corner = gain_dc - 3
meas ac pole when gain=$&corner
meas ac delay find lag at={phase_at}
echo "corner_{name} = $&pole"
echo "lag_{name} = $&delay"
destroy all
"""


def vtoi_pole(setting):
    """The V-to-I's closed-loop pole, Vctrl to ring current, with the rail held where the running ring puts it."""
    rails = vtoi_rails(setting)
    run = child(setting, "vtoi")
    steps = "".join(VTOI_POINT.format(volts=point, rail=f"{rail:.5f}", name=round(point * 100), phase_at=f"{PHASE_AT:g}")
                    for point, rail in zip(WINDOW, rails))
    body = VTOI_DECK.replace("POINTS", steps).replace("RAIL", f"{rails[1]:.5f}")
    text = run.simulate(run.deck("vtoi", "V-to-I pole", body), 10)
    keys = [round(point * 100) for point in WINDOW]
    found = figures(text, [f"{kind}_{key}" for key in keys for kind in ("corner", "lag")], "the V-to-I deck")

    # Take the single pole with the measured lag at PHASE_AT
    lags = [found[f"lag_{key}"] for key in keys]
    if not all(0 < lag < math.pi / 2 for lag in lags):
        raise SystemExit(f"model: the V-to-I deck gave lags of {lags} rad at {PHASE_AT:g} Hz, outside 0 to 90 degrees")
    poles = [PHASE_AT / math.tan(lag) for lag in lags]
    log("V-to-I pole " + ", ".join(
        f"{pole / 1e6:.1f} MHz at {point} V ({math.degrees(lag):.1f} deg at {PHASE_AT / 1e6:g} MHz, "
        f"-3 dB at {found[f'corner_{key}'] / 1e6:.1f} MHz, rail {rail:.3f} V)"
        for pole, lag, key, point, rail in zip(poles, lags, keys, WINDOW, rails)))
    return {"vtoi_pole": poles, "vtoi_vctrl": list(WINDOW), "vtoi_rail": rails}


# Preset source, vmid and the window trips
PRESET_DECK = """
vsupply vdd 0 {vdd}
vpd pd 0 0
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vpreset preset 0 {vdd}
xbias vdd 0 pd ib_pump ib_amp ib_cmp ib_osc canlume_bias
xpump vdd 0 up upb dn dnb ib_pump ib_amp preset vmid vctrl canlume_pump
xwindow vdd 0 pd vctrl ib_cmp vmid hi lo canlume_window
iprobe 0 vctrl dc 0 ac 1
.control
op
let vmid = v(vmid)
echo "vmid = $&vmid"
ac lin 1 1k 1k
let preset_r = real(v(vctrl))
echo "preset_r = $&preset_r"
.endc
"""

WINDOW_DECK = """
vsupply vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd ib_pump ib_amp ib_cmp ib_osc canlume_bias
vramp ramp 0 pwl(0 0.35 1u 0.35 11u 0.85 21u 0.35)
rramp ramp vctrl 1k
xwindow vdd 0 pd vctrl ib_cmp vmid hi lo canlume_window
chi hi 0 10f
clo lo 0 10f
.control
tran 2n 21u 0 2n
let half = v(vdd)[0] / 2
meas tran hi_set find v(vctrl) when v(hi)=half rise=1
meas tran hi_clear find v(vctrl) when v(hi)=half fall=1
meas tran lo_clear find v(vctrl) when v(lo)=half fall=1
meas tran lo_set find v(vctrl) when v(lo)=half rise=1 td=11u
echo "hi_set = $&hi_set"
echo "hi_clear = $&hi_clear"
echo "lo_set = $&lo_set"
echo "lo_clear = $&lo_clear"
.endc
"""


def preset_source(setting):
    run = child(setting, "preset")
    text = run.simulate(run.deck("preset", "Preset source and vmid", PRESET_DECK), 10)
    found = figures(text, ["vmid", "preset_r"], "the preset deck")
    log(f"preset drives vctrl to {found['vmid']:.3f} V through {found['preset_r']:.0f} ohm")
    return {"vmid": found["vmid"], "preset_r": found["preset_r"]}


def window_trips(setting):
    run = child(setting, "window")
    text = run.simulate(run.deck("window", "Window trips on a slow ramp", WINDOW_DECK), 10)
    found = figures(text, ["hi_set", "hi_clear", "lo_set", "lo_clear"], "the window deck")
    log(f"window trips lo {found['lo_set']:.3f}/{found['lo_clear']:.3f} V, hi {found['hi_set']:.3f}/{found['hi_clear']:.3f} V")
    return {"trip_lo": found["lo_set"], "trip_lo_release": found["lo_clear"],
            "trip_hi": found["hi_set"], "trip_hi_release": found["hi_clear"]}


# Bands either side of those that serve a rate at 27 C or at the corner's own temperature, which the temperature ramps
# may step into. The tracker stepped at most twice on the ramps of the drift rows.
REACH_MARGIN = 3


def reach_bands(tables, margin=REACH_MARGIN):
    """Bands that serve any rate in one of the whole tables, with margin bands either side."""
    serving = set()
    for table in tables:
        tuning = model.oscillator.one_table(table["points"], table["freq"], table["temp"], table["codes"])
        for ratio in RATIOS:
            serving |= set(model.serving_bands(tuning, ratio * FREF, low=WINDOW[0], high=WINDOW[-1]))
    if not serving:
        raise SystemExit("model: no band serves any rate, so the other temperatures' tables have no bands to read")
    codes = list(range(max(min(serving) - margin, 0), min(max(serving) + margin, osc_deck.BANDS - 1) + 1))
    log(f"bands {min(serving)} to {max(serving)} serve a rate, so the other temperatures read bands {codes[0]} to {codes[-1]}")
    return codes


def characterise(setting, temps=TEMPS, jobs=2, need=None, tables=(), serving_only=False):
    """Block simulations at the setting's corner, as model.Parameters.

    need limits the work to some of GROUPS; the frequency table is then
    taken at the given temps only. Unmeasured preset, window and edge
    figures are NaN, and the other groups are always needed by the loop.
    tables holds oscillator tables already run, which stand in for the runs
    at their temperatures. serving_only reads every band at the corner's own
    temperature alone, and at the others only the bands that serve a rate
    there, which is all that the open loop's figures read.
    """
    need = set(GROUPS if need is None else need)
    unknown = need - set(GROUPS)
    if unknown:
        raise SystemExit(f"model: no such parameter group {sorted(unknown)}")
    need |= {"freq", "pump", "pulse", "divider", "filter", "vtoi"}
    done = {int(table["temp"]) for table in tables}

    # Read every band at 27 C, where the logic's drift ramps calibrate, and at the corner's own temperature, and only
    # the bands that the rows can reach at the other temperatures. A list of temperatures with neither reads every band.
    whole = {int(round(corner_temp(setting)))} if serving_only else {27, int(round(corner_temp(setting)))}
    if not whole & {int(temp) for temp in temps}:
        whole = {int(temp) for temp in temps}
    first = [int(temp) for temp in temps if int(temp) not in done and (int(temp) in whole or len(temps) == 1)]
    later = [int(temp) for temp in temps if int(temp) not in done and int(temp) not in first]
    tasks = [(oscillator_table, (setting, temp)) for temp in first]
    tasks += [(function, (setting,)) for group, function in (
        ("pump", pump_currents), ("pulse", reset_pulse), ("divider", divider_delay), ("filter", filter_values),
        ("vtoi", vtoi_pole), ("preset", preset_source), ("window", window_trips)) if group in need]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        running = [pool.submit(function, *arguments) for function, arguments in tasks]
        if later:
            full = [job.result() for job, (function, _) in zip(running, tasks) if function is oscillator_table]
            codes = reach_bands([table for table in (*tables, *full) if int(table["temp"]) in whole],
                                0 if serving_only else REACH_MARGIN)
            running += [pool.submit(oscillator_table, setting, temp, codes) for temp in later]
        results = [job.result() for job in running]
    tables = [table for table in tables if int(table["temp"]) in {int(temp) for temp in temps}]
    tables += [result for result in results if "freq" in result]
    merged = {}
    for result in results:
        if "freq" not in result:
            merged.update(result)
    if any(table["points"] != tables[0]["points"] for table in tables):
        raise SystemExit("model: the oscillator tables disagree on their Vctrl points")
    order = sorted(range(len(tables)), key=lambda index: tables[index]["temp"])
    source = {"c2": merged.pop("c2")}

    # Leave a band that a table did not read as NaN, and name the bands only where no table reads them all
    codes = sorted(set().union(*(table["codes"] for table in tables)))
    freq = []
    for index in order:
        rows = dict(zip(tables[index]["codes"], tables[index]["freq"]))
        freq.append([rows.get(code, [math.nan] * len(tables[0]["points"])) for code in codes])
    params = model.Parameters(
        corner=setting.corner, vdd=setting.vdd, temp=corner_temp(setting), fref=FREF,
        vctrl_points=tables[0]["points"], temps=[float(tables[index]["temp"]) for index in order], freq=freq,
        source=source, band_codes=[] if codes == list(range(osc_deck.BANDS)) else codes, **merged)

    # Fit the pulse figures last, since the fit runs the model on the other figures
    if "edge" in need:
        rail = float(np.interp(EDGE_VCTRL, params.vtoi_vctrl, params.vtoi_rail))
        readings = edge_readings(setting, rail)
        params = pulse_fit(params, readings)
        log("edge deck: " + ", ".join(f"{reading['dip'] * 1e3:.3f} mV dip, {reading['step'] * 1e3:+.3f} mV step back and "
                                      f"{reading['level'] * 1e3:.3f} mV level with fb {reading['lead'] * 1e12:.0f} ps early"
                                      for reading in readings))
        log(f"pulse fit: {params.c_pulse * 1e12:.3f} pF, {params.q_edge * 1e15:.2f} fC drawn by the switch edges and "
            f"{params.q_return * 1e15:.2f} fC given back at the reset's end; the model's levels " + " and ".join(
                f"{model.loop.pulse_level(params, reading['start'], reading['lead'], reading['level_at']) * 1e3:.3f} mV"
                for reading in readings) + f" on {params.c_vctrl * 1e12:.3f} pF")
    return params


def lock_point(params, band, target, temp):
    """Vctrl at which the band locks the target at a temperature, held to the window."""
    ends = model.frequency(params, band, [WINDOW[0], WINDOW[-1]], temp)
    if target <= min(ends):
        return WINDOW[0]
    if target >= max(ends):
        return WINDOW[-1]
    return model.lock_vctrl(params, band, target, temp)


def loop_figures(params):
    """Bandwidth and phase margin over every band that serves a rate, at three window points each."""
    rows = []
    temps = sorted(set(params.temps) | {params.temp})
    for ratio in RATIOS:
        target = ratio * FREF
        for band in model.serving_bands(params, target):
            # The band holds the rate over the Vctrl range that temperature moves it through
            reach = [lock_point(params, band, target, temp) for temp in temps]
            low, high = min(reach), max(reach)
            for point in sorted({float(np.clip(volts, low, high)) for volts in WINDOW}):
                bandwidth, phase = model.openloop.margin(params, ratio, band, point)
                rows.append((bandwidth, phase, ratio, band, point))
    if not rows:
        raise SystemExit("model: no band serves any rate")
    return rows


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def generator(setting, args):
    """The command that writes these parameters, as a plant file says it."""
    command = " ".join(["python3", "bench/model.py", *sys.argv[1:]])
    return f"generated by {command}, from block simulations of the schematic at {setting.corner}; regenerate, never edit"


# The blocks whose figures the open loop reads
MARGIN_NEED = ("freq", "pump", "pulse", "divider", "filter", "vtoi")


def print_margins(params):
    """Bandwidth and phase margin over every band that serves a rate, as figures, with where each extreme lies."""
    rows = loop_figures(params)
    slowest = min(rows, key=lambda row: row[0])
    fastest = max(rows, key=lambda row: row[0])
    weakest = min(rows, key=lambda row: row[1])
    log(f"{len(rows)} cases over {len({(row[2], row[3]) for row in rows})} rate and band pairs")
    print(f"bw_min_mhz = {slowest[0] / 1e6:.3f}")
    print(f"bw_max_mhz = {fastest[0] / 1e6:.3f}")
    print(f"pm_min_deg = {weakest[1]:.2f}")
    for name, row in (("bw_min", slowest), ("bw_max", fastest), ("pm_min", weakest)):
        print(f"{name}_rate_mhz = {row[2] * FREF / 1e6:.0f}")
        print(f"{name}_band = {row[3]}")
        print(f"{name}_vctrl_v = {row[4]:.4f}")
    return rows


def print_blocks(params):
    """The block figures that the open loop reads."""
    print(f"icp_ua = {model.openloop.pump_current(params, 0.6) * 1e6:.3f}")
    print(f"c_vctrl_pf = {params.c_vctrl * 1e12:.4f}")
    print(f"r_filter_kohm = {params.r_filter / 1e3:.3f}")
    print(f"c1_pf = {params.c1 * 1e12:.3f}")
    for point, pole in zip(params.vtoi_vctrl, params.vtoi_pole):
        print(f"vtoi_pole_{round(point * 100):03d}_mhz = {pole / 1e6:.2f}")
    for point, rail in zip(params.vtoi_vctrl, params.vtoi_rail):
        print(f"vtoi_rail_{round(point * 100):03d}_v = {rail:.4f}")
    print(f"reset_pulse_ps = {params.reset_pulse * 1e12:.1f}")
    print(f"divider_delay_ps = {params.divider_delay * 1e12:.1f}")


def main():
    parser = argparse.ArgumentParser(description="Loop model at one corner, from its block simulations.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, help="supply in place of the corner's, outside the sign-off")
    parser.add_argument("--temp", type=float, help="temperature in place of the corner's, outside the sign-off")
    parser.add_argument("--folder", help="run folder, build/model/CORNER by default")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--temps", help="comma list of the tuning table's temperatures, -40,27,125 by default")
    parser.add_argument("--parameters-only", action="store_true", help="stop after writing parameters.json")
    parser.add_argument("--pump", help="pump netlist in place of the schematic, such as the extracted pump, outside the sign-off")
    parser.add_argument("--margin-only", action="store_true",
                        help="run only the blocks that the open loop reads and print its bandwidth and phase margin")
    parser.add_argument("--cases", help="also write the parameters to this file, as a plant file of the logic bench")
    args = parser.parse_args()
    setting = Setting("model", args.corner, args.folder, vdd=args.vdd, temp=args.temp, pump=args.pump)
    started = time.time()
    log(f"corner {setting.corner}, vdd {setting.vdd} V, {corner_temp(setting):g} C, block simulations in {setting.folder}")

    # Measure the blocks
    temps = tuple(int(value) for value in args.temps.split(",")) if args.temps else TEMPS
    params = characterise(setting, temps=temps, jobs=args.jobs, need=MARGIN_NEED if args.margin_only else None,
                          serving_only=args.margin_only)
    params.generated_by = generator(setting, args)
    params.to_json(setting.folder / "parameters.json")
    log(f"parameters written to {setting.folder / 'parameters.json'}")
    if args.cases:
        params.to_json(args.cases)
        log(f"parameters written to {args.cases}")
    if args.parameters_only:
        print(f"cpu_s = {cpu_seconds():.0f}")
        log(f"done in {time.time() - started:.0f} s")
        return 0

    # Open loop over every serving band
    print_margins(params)
    if args.margin_only:
        print_blocks(params)
        print(f"cpu_s = {cpu_seconds():.0f}")
        log(f"done in {time.time() - started:.0f} s")
        return 0

    # Parameters measured at this corner
    band = min(model.serving_bands(params, 18 * FREF), key=lambda code: abs(model.lock_vctrl(params, code, 18 * FREF) - 0.6))
    locked = model.lock_vctrl(params, band, 18 * FREF)
    print(f"band_900 = {band}")
    print(f"vctrl_900_v = {locked:.4f}")
    print(f"kvco_900_mhz_per_v = {model.kvco(params, band, locked) / 1e6:.1f}")
    print_blocks(params)
    print(f"c_pulse_pf = {params.c_pulse * 1e12:.4f}")
    print(f"q_edge_fc = {params.q_edge * 1e15:.3f}")
    print(f"q_return_fc = {params.q_return * 1e15:.3f}")
    print(f"preset_r_ohm = {params.preset_r:.0f}")
    print(f"vmid_v = {params.vmid:.4f}")
    print(f"trip_lo_v = {params.trip_lo:.4f}")
    print(f"trip_hi_v = {params.trip_hi:.4f}")
    print(f"cpu_s = {cpu_seconds():.0f}")

    # Logic around the model
    import logic
    rows = logic.model_rows((setting.folder / "parameters.json").resolve(), (setting.folder / "logic").resolve())
    locks = rows["lock"]
    for rate, entry in locks.items():
        print(f"lock_{rate}_band = {entry['band']}")
        print(f"lock_{rate}_vctrl_v = {entry['vctrl']:.4f}")
        print(f"lock_{rate}_outside_cycles = {entry['outside']}")

    # Void a row that rests on a cycle outside the measured tables or on an X or Z read
    def trusted(entry):
        return entry["outside"] == 0 and not entry["unknown"]

    times = [entry["cycles"] for entry in locks.values()]
    whole = None not in times and all(trusted(entry) for entry in locks.values())
    print(f"lock_us = {max(times) / FREF * 1e6:.3f}" if whole else "lock_us = nan")
    for mode in ("track", "hold"):
        ramps = {float(end): ramp for end, ramp in rows[mode].items()}
        for end, ramp in ramps.items():
            print(f"{mode}_{'cold' if end < 27 else 'hot'}_outside_cycles = {ramp['outside']}")
        whole = all(ramp["losses"] is not None and trusted(ramp) for ramp in ramps.values())
        losses = sum(ramp["losses"] for ramp in ramps.values()) if whole else float("nan")
        print(f"{mode}_losses = {losses:g}")
        print(f"{mode}_band_steps = {sum(ramp.get('steps', 0) for ramp in ramps.values()):d}")

    # Release sweep on these parameters
    release = logic.model_release((setting.folder / "parameters.json").resolve(), (setting.folder / "release").resolve(),
                                  setting.corner)
    sweep = release["sweep"]
    log(f"release: lowest Vctrl at {sweep['vctrl_low'][1]}, highest at {sweep['vctrl_high'][1]}, "
        f"longest first pulse at {sweep['first_pulse'][1]}")
    print(f"release_failures = {release['failures']}")
    print(f"release_listed = {len(release['listed'])}")
    print(f"release_outside = {len(sweep['leaving'])}")
    print(f"release_vctrl_low_v = {sweep['vctrl_low'][0]:.4f}")
    print(f"release_vctrl_high_v = {sweep['vctrl_high'][0]:.4f}")
    print(f"release_first_pulse_ns = {sweep['first_pulse'][0] * 1e9:.2f}")
    print(f"cpu_with_logic_s = {cpu_seconds():.0f}")
    log(f"done in {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
