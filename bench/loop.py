#!/usr/bin/env python3
"""Whole-loop bench"""

import argparse
import concurrent.futures
import importlib.util
import json
import math
import multiprocessing
import re
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# Put the root ahead of bench/, so that "model" is the model package and not bench/model.py
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
import model  # noqa: E402
from measure import loop  # noqa: E402
from setting import Setting, level_sources, start_state  # noqa: E402

FREF = 50e6
RATIOS = {12: "0 0", 14: "0 1", 16: "1 0", 18: "1 1"}
RATES = {600: 12, 700: 14, 800: 16, 900: 18}
BAND_BITS = 5
PRERUN = 100e-9
PRERUN_EDGE = 60e-9
STEP = 1e-9
SETTLED = 20e-12
WAVE = "loop_wave.txt"
RUN = "loop_run.json"
# Runs by corner: the whole deck at tt only, since it passes 30 minutes of CPU at ss and ff (doc/notes/loop-cpu-time.md)
METHOD = {"tt": ("whole", "split"), "ss": ("split",), "ff": ("split",)}
# The settling run starts near the in-loop Vctrl with the reference on the feedback edge, and C1 relaxes from there with
# R x C1 (0.68 us at ss); at 0.8 us ss was still 0.085 mV from rest (doc/notes/loop-rest-at-step.md)
STEP_AT = 1.2e-6
AFTER_STEP = 1.6e-6
# C1 at rest: under 0.1 mV of movement over ten reference cycles, read clear of the pump's pulses
REST = 0.1e-3
REST_SPAN = 10
C1_READ = 2e-9
# The settling run's relaxation fit before the step starts after the loop's fast transient
REST_FIT_START = 0.3e-6
# Nodes of the settling run whose f_ref ripple the spur lines print
SETTLING_RIPPLE = ("vctrl", "sense")
# The core's estimated wire loads on the nodes that the settling run holds on transistors
SETTLING_WIRES = """XCW1 vctrl 0 cparasitic c=40f
XCW4 fb 0 cparasitic c=15f
XCW5 up 0 cparasitic c=5f
XCW6 upb 0 cparasitic c=5f
XCW7 dn 0 cparasitic c=5f
XCW8 dnb 0 cparasitic c=5f
XCW10 vmid 0 cparasitic c=10f
XCW11 ib_pump 0 cparasitic c=10f
XCW12 ib_amp 0 cparasitic c=20f
XCW13 ib_osc 0 cparasitic c=10f
XCW14 ib_cmp 0 cparasitic c=10f"""
# The whole deck closes the loop with fb this far after the reference at the PFD's first comparison. Late is the side
# that an enable raised on the rising reference edge got wrong (doc/notes/loop-whole-deck-placement.md). The first
# comparison pumps since preset falls before enable rises, and a release 1 ns late lifted C1 by 2.5 mV, more than the
# deck could relax in 1.5 us (doc/notes/loop-whole-deck-release-order.md).
START_ERROR = 0.2e-9
PLACEMENT_FIRST = 12e-9
# The whole deck ends with its lock window, found inside the run, and runs at most this long after enable rises.
# With fb placed 0.2 ns late and C1 started at rest under preset, C1 comes to rest 1.15 us after enable rises at tt,
# and its lock window ends 0.2 us later, so the bound keeps 0.12 us in hand.
WHOLE_AFTER = 1.5e-6
# The whole deck pauses where each reference edge's source starts to fall, a breakpoint of the source, so that the
# pauses add no time point. It looks for the edge from this far ahead of it, and ends this many periods after the lock
# window's last edge, past the fb edges that the static phase reads.
EDGE_BEFORE = 0.5e-9
WINDOW_AFTER = 0.75
# The ten-cycle run's second pre-run, for the in-core Kvco
KVCO_OFFSET = 0.03
# The ten-cycle run raises enable this long before the fb edge on which it places the reference, and fails when the ring
# reaches that edge further than PLACED_MISS from where it predicted it one or two fb periods ahead
PLACED_LEAD = 5e-9
PLACED_MISS = 20e-12
# Nodes from fb back to osc through the dividers, each with the direction that carries a rising fb edge. fb follows the
# slave of the last counter bit, which moves only while ck is high, and half follows qb, which falls only while clk is high.
DIVIDER_PATH = [("xdivn.xbit3.s", "rise"), ("xdivn.ck", "rise"), ("half", "rise"), ("xdiv2.qb", "fall"), ("xdiv2.clk", "rise")]
# The ten-cycle run's reference is late for its first cycles and early for the rest
OFFSET = 0.3e-9
LATE_CYCLES = 5
CYCLES = 10
# Cycles on each side that the zero-charge phase reads, the first of each side
READ_CYCLES = 3
# Logic in the whole deck, its sources compiled with the bench's wrapper into the run folder
LOGIC = "loop_logic"
LOGIC_INPUTS = ["ref", "logic_rst_n", "fb", "late", "early", "hi", "lo"]
LOGIC_OUTPUTS = ["pd", "settle", "preset", "enable", "gate_enable", "rst_n", "ratio1", "ratio0",
                 *(f"band{bit}" for bit in reversed(range(BAND_BITS))), "clock_good"]
LOGIC_RELEASE = 2e-9
# d_cosim runs on with no ports when the simulation fails to load, so its log lines are faults
COSIM_FAULTS = ("Unable to open", "Cannot open", "mismatched XSPICE/co-simulator", "d_cosim failed", "impossible delay",
                "in the past", "time reversal")
LOGIC_ALONE = 1.5e-6
# The operating point's message that ngspice reports at a deck's first pause after gmin stepping
STALE_PAUSE = "Too many iterations without convergence"
# Block figures that the model's step response and pulse dip need, the tuning table at the corner's own temperature only
NEED = ("freq", "pump", "pulse", "edge", "divider", "filter", "vtoi")


OUTPUT = threading.Lock()


def log(message):
    emit(f"loop: {message}")


def emit(line):
    """Write one whole line, since the whole deck reports from a thread of its own."""
    with OUTPUT:
        sys.stdout.write(line + "\n")
        sys.stdout.flush()


def band_bits(code):
    return [(code >> bit) & 1 for bit in reversed(range(BAND_BITS))]


def operating_point(table, target):
    """Band, Vctrl and Kvco that put the oscillator on the target, from the tuning table of the band that the scan found
    nearest it."""
    # The model's tuning functions read only these fields of its parameters
    code = table["nearest"]
    tuning = model.oscillator.one_table(table["points"], table["freq"], table["temp"], table["codes"])
    log(f"band {code} runs at {model.frequency(tuning, code, 0.6) / 1e6:.1f} MHz with Vctrl at 0.6 V")
    vctrl = model.lock_vctrl(tuning, code, target)
    if vctrl is None:
        raise SystemExit(f"loop: band {code} does not reach {target / 1e6:.0f} MHz inside the tuning table")
    curve = ([float(volt) for volt in table["points"]], [float(value) for value in table["freq"][table["codes"].index(code)]])
    log("tuning " + ", ".join(f"{volt} V {value / 1e6:.1f} MHz" for volt, value in zip(*curve)))
    return code, vctrl, model.kvco(tuning, code, vctrl), curve


def tuning_table(setting, target):
    """The tuning table at the corner's own temperature of the band nearest the target, and the CPU seconds that it took."""
    before = cpu_now()
    module = bench_model()
    table = module.near_table(setting, int(module.corner_temp(setting)), target)
    return table, cpu_now() - before


def reference_edges(first, stop, step_at, step):
    """Edge times of the reference: 50 MHz from the first rising edge, delayed by step from step_at on."""
    period = 1 / FREF
    rises = np.arange(first, stop, period)
    rises = np.where(rises >= step_at, rises + step, rises)
    return rises


def reference_source(rises, stop, vdd):
    """A PWL source with real edges for the given rising edges, high for half a period."""
    points = ["0 0"] + [f"{time:.5e} {level:g}" for time, level in reference_pairs(rises, stop, vdd)]
    return "vrefsrc refsrc 0 pwl(" + " ".join(points) + ")"


def control_sources(setting, code, ratio, enable_at):
    """The logic's outputs as the deck's sources: static codes, and settle, rst_n, enable and the gate enable with real edges."""
    vdd = setting.vdd
    pins = [f"band{bit}" for bit in reversed(range(BAND_BITS))]
    ratio_levels = [int(bit) for bit in RATIOS[ratio].split()]
    static = level_sources(["pd", "preset", "ratio1", "ratio0"] + pins, [0, 0] + ratio_levels + band_bits(code), vdd)
    return f"""{static}
vsettlesrc settlesrc 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
rsettle settlesrc settle 1k
vrstsrc rstsrc 0 pwl(0 0 20n 0 20.1n {vdd})
rrst rstsrc rst_n 1k
venablesrc enablesrc 0 pwl(0 0 {enable_at * 1e9:.4f}n 0 {enable_at * 1e9 + 0.1:.4f}n {vdd})
renable enablesrc enable 1k
vgatesrc gatesrc 0 pwl(0 0 60n 0 60.1n {vdd})
rgate gatesrc gate_enable 1k"""


def logic_path(setting, vvp):
    """The logic through d_cosim, its inputs and outputs through bridges with set delays, its pins through 1 kohm."""
    vdd = setting.vdd
    digital_in = " ".join(f"d_{name}" for name in LOGIC_INPUTS)
    digital_out = " ".join(f"d_{name}" for name in LOGIC_OUTPUTS)
    sources = " ".join(f"{name}src" for name in LOGIC_OUTPUTS[:-1])
    resistors = "\n".join(f"r{name} {name}src {name} 1k" for name in LOGIC_OUTPUTS[:-1])
    release = LOGIC_RELEASE * 1e9
    return f"""vlogicrst logic_rst_n 0 pwl(0 0 {release:g}n 0 {release + 0.1:g}n {vdd})
.model logic_in adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise=100p t_fall=100p
.model logic_sim d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1p
alogicin [{' '.join(LOGIC_INPUTS)}] [{digital_in}] logic_in
alogic [{digital_in}] [{digital_out}] logic_sim
alogicout [{digital_out}] [{sources} clock_good] logic_out
{resistors}"""


def compile_logic(setting, code, sources, ratio=18):
    """Compile the logic's sources and the bench's wrapper with the rate and the band override into the run folder."""
    files = sorted(Path(sources).glob("*.sv"))
    if not files:
        raise SystemExit(f"loop: no logic sources in {sources}")
    vvp = setting.folder.resolve() / f"{LOGIC}.vvp"
    rate = sorted(RATIOS).index(ratio)
    command = ["iverilog", "-g2012", "-s", LOGIC, f"-P{LOGIC}.BAND={code}", f"-P{LOGIC}.RATE={rate}", "-o", str(vvp),
               *map(str, files), str(ROOT / "bench" / f"{LOGIC}.sv")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not vvp.is_file():
        raise SystemExit(f"loop: iverilog failed on the logic: {(done.stderr or done.stdout).strip()}")
    log(f"logic from {len(files)} files in {sources} compiled for band {code} at N = {ratio}")
    return vvp


def cosim_faults(text):
    """Lines of an ngspice log that show the logic not running as it should."""
    return [line.strip() for line in text.split("\n") if any(fault in line for fault in COSIM_FAULTS)]


def solver_faults(text):
    """Lines of a paused deck's log where the transient stopped for anything but its own pause.

    ngspice keeps the message of the operating point's failed Newton attempt, the one that sends it to gmin
    stepping, and prints it in place of "pause requested" at the first pause. That one line is let through, and
    every other stop of the analysis is a fault.
    """
    lines = [line.strip() for line in text.split("\n")]
    stepped = "Dynamic gmin stepping completed" in text
    stops = [index for index, line in enumerate(lines) if line.startswith("doAnalyses:")]
    faults = []
    for count, index in enumerate(stops):
        line = lines[index]
        if line == "doAnalyses: pause requested":
            continue
        stale = (count == 0 and stepped and line == f"doAnalyses: {STALE_PAUSE}"
                 and index > 0 and "condition met: stop" in lines[index - 1])
        if not stale:
            faults.append(line)
    faults += [line for line in lines if "Timestep too small" in line or "timestep too small" in line]
    return faults


def logic_alone(setting, vvp, code, ratio=18):
    """Run the compiled logic with an ideal reference and feedback in lock, fail unless it starts the loop at the rate,
    and return the number of reference edges before preset falls."""
    vdd = setting.vdd
    period = 1e9 / FREF
    waves = ["clock_good", "preset", "enable", "settle", "gate_enable", "rst_n", "pd", "ratio1", "ratio0",
             *(f"band{bit}" for bit in reversed(range(BAND_BITS)))]
    text = f"""
vrefsrc ref 0 pulse(0 {vdd} 10n 0.1n 0.1n {period / 2 - 0.1:g}n {period:g}n)
vfbsrc fb 0 pulse(0 {vdd} 10.2n 0.1n 0.1n {period / 2 - 0.1:g}n {period:g}n)
{level_sources(["late", "early", "hi", "lo"], [0, 0, 0, 0], vdd)}
{logic_path(setting, vvp)}
.control
set wr_singlescale
set wr_vecnames
tran 20p {LOGIC_ALONE:.3e}
wrdata logic_alone.txt v(ref) {' '.join(f"v({name})" for name in waves)}
.endc
"""
    log_text = setting.simulate(setting.deck("logic_alone", "Logic alone with the loop in lock", text), 10)
    faults = cosim_faults(log_text)
    if faults:
        raise SystemExit(f"loop: the logic does not run in ngspice: {faults[0]}")
    table = measure.read_table(setting.folder / "logic_alone.txt")
    t = table["scale"]
    rise = clock_good_rise(t, table["v(clock_good)"], vdd / 2)
    final = {name: int(table[f"v({name})"][-1] > vdd / 2) for name in waves}
    band = sum(final[f"band{bit}"] << bit for bit in range(BAND_BITS))
    ratio_pins = [int(bit) for bit in RATIOS[ratio].split()]
    wanted = {"preset": 0, "enable": 1, "settle": 0, "gate_enable": 1, "rst_n": 1, "pd": 0,
              "ratio1": ratio_pins[0], "ratio0": ratio_pins[1]}
    wrong = [name for name, level in wanted.items() if final[name] != level]
    if rise is None or band != code or wrong:
        raise SystemExit(f"loop: the logic alone ends with clock good {final['clock_good']}, band {band} "
                         f"against {code} and {wrong or 'no'} pins wrong")
    released = measure.crossings(t, table["v(preset)"], vdd / 2, edge="fall")
    if released.size != 1:
        raise SystemExit(f"loop: preset falls {released.size} times in the logic alone, once expected")
    edges_before = int(np.sum(measure.crossings(t, table["v(ref)"], vdd / 2) < released[0]))
    log(f"logic alone: preset falls after reference edge {edges_before}, clock good at {rise * 1e6:.3f} us, band {band}")
    return edges_before


def clock_good_rise(t, wave, half):
    """Time at which clock good rises to stay, or None when it never does or falls again."""
    rising = measure.crossings(t, wave, half)
    if rising.size == 0 or wave[-1] < half:
        return None
    falling = measure.crossings(t, wave, half, edge="fall")
    if falling.size and falling[-1] > rising[-1]:
        return None
    return float(rising[-1])


def reference_path(rises, stop, vdd):
    """Reference through 1 kohm and two kit inverters, so the PFD sees real edges."""
    return f"""{reference_source(rises, stop, vdd)}
rref refsrc refin 1k
xrefa refn refin vdd 0 sg13g2_inv_1
xrefb ref refn vdd 0 sg13g2_inv_2"""


def whole_deck(setting, code, vctrl, ratio, rises, stop, enable_at, maxstep, saved, wave=WAVE, vvp=None, c1=None,
               window=False):
    """The whole loop on transistors with its bench and the 200 fF load, driven by the logic when vvp is given.

    vctrl and C1 start on vctrl unless c1 is given. With window, the deck ends after its lock window, stop being
    only its bound.
    """
    pins = " ".join(f"band{bit}" for bit in reversed(range(BAND_BITS)))
    controls = logic_path(setting, vvp) if vvp else control_sources(setting, code, ratio, enable_at)
    run = f"tran {maxstep:.3e} {stop:.4e} 0 {maxstep:.3e}"
    if window:
        run = window_control(rises, stop, run, setting.vdd / 2)
    return f"""
.include "{ROOT / 'netlist' / 'canlume_core.spice'}"
vsupply vdd 0 {setting.vdd}
{reference_path(rises, stop, setting.vdd)}
{controls}
xcore vdd 0 ref pd settle preset enable gate_enable rst_n ratio1 ratio0 {pins}
+ clk_out fb late early hi lo vctrl canlume_core
cload clk_out 0 200f
.ic v(vctrl)={vctrl:.4f} v(xcore.xfilter.zero)={vctrl if c1 is None else c1:.4f} {start_state(setting)}
.save {saved}
.control
set wr_singlescale
set wr_vecnames
{run}
wrdata {wave} {saved}
rusage traniter tranpoints trantime
.endc
"""


def window_checks(rises, stop, edge=100e-12):
    """Pause times of the whole deck, one a reference edge, and the start of each edge's search.

    A pause falls on the corner where reference_source() starts the edge's fall, written to the same six digits that
    $& gives back to stop, so the pause adds no breakpoint of its own.
    """
    rises = np.asarray(rises, dtype=float)
    falls = rises + 0.5 / FREF
    inside = falls < stop
    checks = np.array([float(f"{fall - edge / 2:.5e}") for fall in falls[inside]])
    return checks, rises[inside] - EDGE_BEFORE


def window_control(rises, stop, run, half):
    """Lines of the whole deck's control block that run it, pausing after each reference edge, and end it WINDOW_AFTER
    of a period after the lock window once C1 is at rest behind clock good.

    At each pause the block reads C1 as c1_samples() does, ahead of the edge that v(ref) shows, while clock good has
    been high since the pause before, and tests the newest sample with REST_SPAN samples on each side as rest_point()
    does. Indices come from counts of time points, since a meas that finds nothing prints an error line and $& gives
    a value to six digits only.
    """
    checks, starts = window_checks(rises, stop)
    if checks.size == 0:
        raise SystemExit(f"loop: no reference edge lies inside the whole deck's {stop * 1e6:.3f} us")
    period = 1 / FREF

    def values(name, times, digits):
        return f"compose {name} values " + " ".join(f"{value:.{digits}e}" for value in times)

    def index(condition):
        return f"floor(mean({condition}) * length(time) + 0.5)"

    def between(wave, point, scale, at):
        slope = f"({wave}[{point} + 1] - {wave}[{point}]) / ({scale}[{point} + 1] - {scale}[{point}])"
        return f"{wave}[{point}] + ({at} - {scale}[{point}]) * {slope}"

    crossing = between("time", "below", "v(ref)", f"{half:g}")
    sample = between("v(xcore.xfilter.zero)", "point", "time", "read")

    return f"""stop when time > {checks[0]:.5e}
{run}
{values("window_checks", checks, 5)}
{values("window_starts", starts, 9)}
let window_samples = vector({checks.size})
let window_count = 0
let window_good = 0
let window_end = 0
let window_step = 0
dowhile window_step lt length(window_checks)
  let last = length(time) - 1
  let good = v(clock_good)[last] ge {half:g}
  let taken = 0
  if good & window_good & (v(ref)[last] ge {half:g})
    let start = window_starts[window_step]
    let first = {index("time lt start")}
    if v(ref)[first] lt {half:g}
      let below = first + {index(f"(time ge start) * (v(ref) lt {half:g})")} - 1
      let edge = {crossing}
      let read = edge - {C1_READ:.3e}
      let point = {index("time le read")} - 1
      let window_samples[window_count] = {sample}
      let window_count = window_count + 1
      let taken = 1
    end
  end
  if taken eq 0
    let window_count = 0
  end
  let window_good = good
  if window_count gt {2 * REST_SPAN}
    let middle = window_count - {REST_SPAN + 1}
    let moved_before = abs(window_samples[middle] - window_samples[middle - {REST_SPAN}])
    let moved_after = abs(window_samples[window_count - 1] - window_samples[middle])
    if (moved_before lt {REST:g}) & (moved_after lt {REST:g})
      let window_end = edge + {WINDOW_AFTER * period:.4e}
    end
  end
  delete all
  if window_end gt 0
    stop when time > $&window_end
    resume
    break
  end
  let window_step = window_step + 1
  if window_step lt length(window_checks)
    let pause = window_checks[window_step]
    stop when time > $&pause
  end
  resume
end"""


def settling_deck(setting, curve, delay, ratio, vctrl, rises, stop, enable_at, rail):
    """The settling run: PFD, pump, filter, bias, window and the V-to-I on transistors, the ring and dividers
    behavioural and driven from the V-to-I's sense node."""
    vdd = setting.vdd
    volts, values = curve
    # Sample the model's spline every 12.5 mV or closer, held at its end values out to the rails
    grid = np.unique(np.concatenate([np.linspace(low, high, int(np.ceil((high - low) / 0.0125)) + 1)
                                     for low, high in zip(volts[:-1], volts[1:])]))
    tuning = model.oscillator.one_table(volts, [list(values)], 0.0)
    sampled = model.frequency(tuning, 0, grid, 0.0)
    points = [0.0, *grid, vdd]
    freq = [sampled[0], *sampled, sampled[-1]]
    cntl = " ".join(f"{volt:.5g}" for volt in points)
    table = " ".join(f"{value:.6e}" for value in freq)
    chain = ROOT / "bench" / "behavioural" / "canlume_chain.spice"
    saved = "v(ref) v(fb) v(osc) " + " ".join(f"v({node})" for node in SETTLING_RIPPLE) + " v(xfilter.zero) i(vsupply)"
    return f"""
.include "{chain}"
vsupply vdd 0 {vdd}
{reference_path(rises, stop, vdd)}
{level_sources(["pd", "preset"], [0, 0], vdd)}
venablesrc enablesrc 0 pwl(0 0 {enable_at * 1e9:.4f}n 0 {enable_at * 1e9 + 0.1:.4f}n {vdd})
renable enablesrc enable 1k
xbias vdd 0 pd ib_pump ib_amp ib_cmp ib_osc canlume_bias
xpfd vdd 0 ref fb enable up upb dn dnb late early canlume_pfd
xpump vdd 0 up upb dn dnb ib_pump ib_amp preset vmid vctrl canlume_pump
xfilter vctrl 0 canlume_filter
xwindow vdd 0 pd vctrl ib_cmp vmid hi lo canlume_window
* wire the V-to-I as canlume_vco does, powered up
xamp vdd 0 sense vctrl gate ib_amp canlume_opamp
xsense vdd 0 vdd gate sense rail canlume_vco_vtoi
* Hold the ring's rail where the running ring puts it, since no bench gives the ring's load on the rail.
vrail rail 0 {rail:.5f}
xchain sense osc fb canlume_chain ratio={ratio // 2} delay={delay:.4e} vhigh={vdd}
.model chain_osc d_osc(cntl_array=[{cntl}] freq_array=[{table}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
{SETTLING_WIRES}
.ic v(vctrl)={vctrl:.4f} v(xfilter.zero)={vctrl:.4f}
.save {saved}
.control
set wr_singlescale
set wr_vecnames
tran 20p {stop:.4e} 0 200p
wrdata {WAVE} {saved}
rusage traniter tranpoints trantime
.endc
"""


def cpu_now():
    """CPU seconds of the finished child processes so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(setting, path, minutes):
    """Run one deck and return the CPU seconds of its transient, from its own log."""
    text = setting.simulate(path, minutes)
    found = re.findall(r"(?m)^Transient analysis time = ([0-9.eE+-]+)", text)
    if len(found) != 1:
        raise SystemExit(f"loop: {path.name} printed {len(found)} transient analysis times, one expected")
    return float(found[0])


def disabled_reading(table, output, vdd):
    """First feedback edge after the bias wait and the oscillator's frequency over the pre-run's end, from a wave whose
    PFD is disabled up to PRERUN."""
    t = table["scale"]
    fb = measure.crossings(t, table["v(fb)"], vdd / 2)
    fb = fb[fb > PRERUN_EDGE]
    if len(fb) < 1:
        raise SystemExit(f"loop: the feedback divider gave no edge after {PRERUN_EDGE * 1e9:.0f} ns with the PFD disabled")

    # Time the oscillator over the pre-run's end, where the bias has settled
    swing = table[output][t > PRERUN_EDGE]
    edges = measure.crossings(t, table[output], 0.5 * (swing.max() + swing.min()))
    return fb[0], measure.window_frequency(edges, PRERUN_EDGE, PRERUN)


def feedback_phase(setting, deck_text, name, title, output):
    """Run the deck with the PFD disabled, and return its first feedback edge after the bias wait and its oscillator's frequency."""
    setting.simulate(setting.deck(name, title, deck_text), 60)
    return disabled_reading(measure.read_table(setting.folder / WAVE), output, setting.vdd)


def corrected_vctrl(setting, text_at, vctrl, slope, target, output, name):
    """Vctrl that puts the run's own oscillator on the target, from one pre-run at vctrl."""
    _, freq = feedback_phase(setting, text_at(vctrl), name, "Pre-run, feedback phase with the PFD disabled", output)
    tuned = vctrl + (target - freq) / slope
    log(f"{name}: oscillator at {freq / 1e6:.3f} MHz with Vctrl at {vctrl:.4f} V, so the run starts at {tuned:.4f} V")
    return tuned


def on_target(freq, target, name):
    """Fail when the oscillator missed the target after the Vctrl correction, and return its error."""
    error = freq / target - 1
    # A correction that misses by this much means a misread oscillator, not a curved tuning curve
    if abs(error) > 2e-3:
        raise SystemExit(f"loop: the {name}'s oscillator is {error * 100:+.2f} % off the target after the Vctrl correction")
    return error


def tuned_prerun(setting, text_at, vctrl, slope, target, output, name):
    """Vctrl that puts the run's own oscillator on the target, and the feedback edge there, from two pre-runs."""
    tuned = corrected_vctrl(setting, text_at, vctrl, slope, target, output, name)
    fb, freq = feedback_phase(setting, text_at(tuned), f"{name}_tuned",
                              "Pre-run on the target, feedback phase with the PFD disabled", output)
    error = on_target(freq, target, "pre-run")
    log(f"{name}: oscillator at {freq / 1e6:.3f} MHz ({error * 1e6:+.0f} ppm), feedback edge at {fb * 1e9:.3f} ns")
    return tuned, fb, freq


def step_edge(ref_edges, step_at):
    """Index of the first reference edge that the step delays."""
    period = 1 / FREF
    gaps = np.flatnonzero((np.diff(ref_edges) > period + STEP / 2) & (ref_edges[1:] > step_at - period))
    if gaps.size == 0:
        raise SystemExit(f"loop: no reference edge after {step_at * 1e9:.0f} ns is {STEP * 1e9:.0f} ns late")
    return int(gaps[0]) + 1


def loop_figures(setting, ratio, step_at, output, zero):
    """Figures of a run that locked and took the reference step, and its state just before the step."""
    table = measure.read_table(setting.folder / WAVE)
    t = table["scale"]
    half = setting.vdd / 2
    ref_edges = measure.crossings(t, table["v(ref)"], half)
    fb_edges = measure.crossings(t, table["v(fb)"], half)
    out_edges = measure.crossings(t, table[output], half)
    times, errors = measure.phase_error_series(ref_edges, fb_edges)
    static = measure.static_phase(ref_edges, fb_edges, cycles=10)

    # Read the state one nanosecond ahead of the undelayed edge, clear of the pump's pulses
    index = step_edge(times, step_at)
    origin = times[index] - STEP
    state = {
        "vctrl": float(np.interp(origin - 1e-9, t, table["v(vctrl)"])),
        "vzero": float(np.interp(origin - 1e-9, t, table[zero])),
        "phase": float(errors[index - 1]),
        "origin": float(origin),
    }

    # Judge the step from the undelayed edge time
    after = times[index:] - origin
    deviation = errors[index:] - static
    peak, settle = measure.settling(after, deviation, SETTLED, 0.0)
    tail = ref_edges[-11]
    last = ref_edges.size - 1
    nodes = {name: table[f"v({name})"] for name in SETTLING_RIPPLE}
    spur = rest_spur(t, ref_edges, out_edges, nodes, ratio, last - 2 * CYCLES, last)
    return spur | {
        "lock": measure.lock_error(ref_edges, out_edges, ratio, cycles=10),
        "static": static,
        "power": measure.average_power(t, table["i(vsupply)"], setting.vdd, tail, ref_edges[-1]),
        "peak": peak,
        "overshoot": loop.overshoot(deviation),
        "settle": settle,
        "cycles": int(after.size),
        "vctrl_end": float(np.mean(table["v(vctrl)"][t > tail])),
        "state": state,
        "response": (after, deviation),
    }


def bench_model():
    """bench/model.py as a module, apart from the model package of the same name."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def characterise_child(setting, jobs, tables):
    """The model's block simulations, with the CPU seconds that they took."""
    module = bench_model()
    params = module.characterise(setting, temps=(module.corner_temp(setting),), jobs=jobs, need=NEED, tables=tables)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return params, cpu_now() + own.ru_utime + own.ru_stime


def start_characterise(pool, setting, jobs, tables=()):
    """Start characterise() in the pool's process, so that its CPU is counted apart from the deck's."""
    log(f"characterising the blocks for the model, {jobs} run{'s' if jobs > 1 else ''} at once")
    return pool.submit(characterise_child, setting, jobs, tables)


def new_pool():
    """A one-process pool, started before any simulation thread."""
    pool = concurrent.futures.ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("fork"))
    pool.submit(int).result()
    return pool


def whole_placement(setting, vvp, code, vctrl, ratio, maxstep, saved, release_edges):
    """Shift of the reference grid that closes the loop with fb START_ERROR after the reference (negative: before it),
    and the level at which preset holds vctrl, from one pre-run with the logic.

    Until preset falls nothing in the core sees the reference, so a shift of the reference and the logic's clock
    moves the band step and the release with it, while the ring runs on. The phase at the first comparison then
    moves by f_old / f_new of the shift, f_old and f_new being the ring's frequencies before and after the band step.
    """
    period = 1 / FREF
    first = PLACEMENT_FIRST
    stop = first + (release_edges + 0.6) * period
    rises = reference_edges(first, stop, math.inf, 0.0)
    text = whole_deck(setting, code, vctrl, ratio, rises, stop, None, maxstep, saved, vvp=vvp)
    setting.simulate(setting.deck("placement", "Whole loop to its first comparison, for the reference's placement", text), 60)
    table = measure.read_table(setting.folder / WAVE)
    t = table["scale"]
    half = setting.vdd / 2
    ref_edges = measure.crossings(t, table["v(ref)"], half)
    fb_edges = measure.crossings(t, table["v(fb)"], half)
    osc_edges = measure.crossings(t, table["v(xcore.osc)"], half)
    if ref_edges.size < release_edges + 1:
        raise SystemExit(f"loop: the placement pre-run shows {ref_edges.size} reference edges, {release_edges + 1} needed")

    # The band steps one edge before preset falls, and the PFD first compares on the edge after the release
    step_edge_time = ref_edges[release_edges - 2]
    compared = ref_edges[release_edges]
    # Accept an fb edge up to a whole period from the compared edge, since an enabled PFD can pair the first one with
    # the next reference edge and its down pulse then pushes the next fb edge past half a period
    nearest = fb_edges[np.argmin(abs(fb_edges - compared))] if fb_edges.size else math.nan
    error = nearest - compared
    if not abs(error) < period:
        raise SystemExit("loop: the placement pre-run shows no fb edge within a period of the first comparison")
    old = measure.window_frequency(osc_edges, step_edge_time - 40e-9, step_edge_time)
    new = measure.window_frequency(osc_edges, step_edge_time + 3e-9, compared)
    share = old / new
    read = compared - period - C1_READ
    held = float(np.interp(read, t, table["v(vctrl)"]))
    c1_then = float(np.interp(read, t, table["v(xcore.xfilter.zero)"]))

    # Shift by the least positive amount that puts fb START_ERROR from the reference
    fb_period = ratio / new
    shift = ((error - START_ERROR) % fb_period) / share
    log(f"placement: fb {error * 1e9:+.3f} ns from the first comparison, ring at {old / 1e6:.1f} MHz before the band step "
        f"and {new / 1e6:.1f} MHz after, so the reference moves {shift * 1e9:.3f} ns; preset holds vctrl at {held:.4f} V "
        f"with C1 at {c1_then:.4f} V")
    return first + shift, held, c1_then


def block_figures(setting):
    """The preset source, the filter and the pump's currents from the block benches, run in the setting's folder."""
    module = bench_model()
    # Print the block benches' lines through emit(), since print() writes a line in two parts that the other thread can split
    module.log = lambda message: emit(f"model: {message}")
    return module.preset_source(setting), module.filter_values(setting), module.pump_currents(setting)


def preset_rest(held, c1_then, preset, resistor):
    """C1's level at which it sits at rest under preset: the level that preset holds vctrl at with C1 on that level.

    The vmid follower holds vctrl through its output resistance r, and C1 pulls on vctrl through the filter's R, so the
    held level moves with C1 by s = r / (r + R). One reading h at C1 = c then gives the level c* = (h - s c) / (1 - s)
    at which the held level and C1 agree and no current flows through R.
    """
    share = preset["preset_r"] / (preset["preset_r"] + resistor)
    level = (held - share * c1_then) / (1 - share)
    log(f"preset: vctrl held through {preset['preset_r']:.0f} ohm against R {resistor / 1e3:.2f} kohm, so it moves "
        f"{share:.3f} of C1's offset; C1 at rest under preset at {level:.4f} V")
    return level


def c1_samples(t, zero, ref_edges):
    """C1's node read once a reference cycle, ahead of each edge and clear of the pump's pulses."""
    return np.interp(ref_edges - C1_READ, t, zero)


def window_reach(deck_end, ref_edges, end):
    """How far the deck ran past its lock window's last edge, failing when its wave stops short of the fb edges that
    the static phase reads there."""
    period = 1 / FREF
    if end >= len(ref_edges):
        raise SystemExit(f"loop: the deck ends at {deck_end * 1e6:.3f} us, {end - len(ref_edges) + 1} reference edges "
                         "before its lock window's end, so no lock figure is given")
    past = deck_end - ref_edges[end]
    if not past > period / 2:
        raise SystemExit(f"loop: the deck ends {past * 1e9:.1f} ns after its lock window's last edge, short of the "
                         f"{period / 2 * 1e9:.0f} ns that its fb edges need, so no lock figure is given")
    return float(past)


def rest_spur(t, ref_edges, out_edges, nodes, ratio, first, last):
    """The spur over every ten-cycle window between two reference edges at rest, the floor that the run's edge noise
    sets under it, and each node's f_ref ripple over the same windows."""
    spurs, noise = measure.spur_windows(ref_edges, out_edges, ratio, first, last, CYCLES)
    return {
        "spur": float(spurs.max()), "spurs": spurs, "edge_noise": noise,
        "spur_floor": measure.spur_floor(ref_edges, ratio, first, last, noise, CYCLES),
        "ripple": {name: float(measure.ripple_windows(t, wave, ref_edges, first, last, CYCLES).max())
                   for name, wave in nodes.items()},
    }


def whole_figures(setting, ratio, output, release_at, bound=math.inf):
    """Lock figures of the whole deck over the ten cycles after C1 comes to rest behind clock good."""
    table = measure.read_table(setting.folder / WAVE)
    t = table["scale"]
    half = setting.vdd / 2
    period = 1 / FREF
    ref_edges = measure.crossings(t, table["v(ref)"], half)
    fb_edges = measure.crossings(t, table["v(fb)"], half)
    out_edges = measure.crossings(t, table[output], half)

    # Print the phase at the loop's first comparison
    compared = ref_edges[ref_edges > release_at][0]
    start_error = fb_edges[np.argmin(abs(fb_edges - compared))] - compared
    log(f"fb {start_error * 1e9:+.3f} ns from the reference at the loop's first comparison")

    # Print how far C1 moved over the ten cycles before preset fell, as the rest test reads it
    before = ref_edges[ref_edges < release_at][-(REST_SPAN + 1):]
    if before.size < REST_SPAN + 1:
        raise SystemExit(f"loop: the deck shows {before.size} reference edges before preset falls, "
                         f"{REST_SPAN + 1} needed to read C1 there")
    start_samples = c1_samples(t, table["v(xcore.xfilter.zero)"], before)
    start_moved = float(start_samples[-1] - start_samples[0])
    start_held = float(np.interp(before[-1] - C1_READ, t, table["v(vctrl)"]))
    log(f"C1 at {start_samples[-1]:.5f} V as preset falls, {start_moved * 1e3:+.3f} mV over the {REST_SPAN} cycles "
        f"before, vctrl held at {start_held:.5f} V")

    # Find clock good, then C1 at rest behind it
    rise = clock_good_rise(t, table["v(clock_good)"], half)
    if rise is None:
        raise SystemExit("loop: clock good never rose to stay, so no lock figure is given")
    log(f"clock good rose at {rise * 1e6:.3f} us")
    after = np.flatnonzero(ref_edges > rise)
    samples = c1_samples(t, table["v(xcore.xfilter.zero)"], ref_edges[after])
    vctrl_samples = c1_samples(t, table["v(vctrl)"], ref_edges[after])
    rest = loop.rest_point(samples, REST, REST_SPAN)
    if rest is None and t[-1] < bound - period:
        raise SystemExit(f"loop: the deck ended at {t[-1] * 1e6:.3f} us, before its bound at {bound * 1e6:.3f} us, "
                         "yet its wave shows C1 never at rest after clock good")
    if rest is None:
        raise SystemExit(f"loop: C1 never came to rest (under {REST * 1e3:.1f} mV over {REST_SPAN} cycles) after clock good")
    start = int(after[rest])
    end = start + CYCLES
    past = window_reach(t[-1], ref_edges, end)
    moved = samples[rest + REST_SPAN] - samples[rest]
    log(f"C1 at rest from {ref_edges[start] * 1e6:.3f} us, {moved * 1e3:+.3f} mV over the lock window, "
        f"which ends {past * 1e9:.1f} ns before the deck")

    # Read the lock window
    window = ref_edges[:end + 1]
    fb_window = fb_edges[fb_edges < ref_edges[end] + period / 2]
    out_window = out_edges[out_edges < ref_edges[end]]
    figures = {
        "lock": measure.lock_error(window, out_window, ratio, cycles=CYCLES),
        "static": measure.static_phase(window, fb_window, cycles=CYCLES),
        "power": measure.average_power(t, table["i(vsupply)"], setting.vdd, ref_edges[start], ref_edges[end]),
        "vctrl_end": float(np.mean(table["v(vctrl)"][(t > ref_edges[start]) & (t < ref_edges[end])])),
        "start_error": start_error, "start_c1": float(start_samples[-1]), "start_moved": start_moved,
        "start_held": start_held, "clock_good": rise, "rest": ref_edges[start], "moved": moved,
        "vctrl_moved": float(vctrl_samples[rest + REST_SPAN] - vctrl_samples[rest]),
        "after_window": past, "deck_end": float(t[-1]),
    }

    # Read the spur over the rest test's cycles and the lock window
    ripple = {"vctrl": table["v(vctrl)"], "sense": table["v(xcore.xvco.sense)"]}
    figures.update(rest_spur(t, ref_edges, out_window, ripple, ratio, start - REST_SPAN, end))
    return figures


def whole_run(setting, args, code, vctrl):
    """The whole loop on transistors with the logic: reset release, preset, acquisition, clock good, rest and ten cycles."""
    saved = ("v(ref) v(fb) v(clk_out) v(xcore.osc) v(vctrl) v(xcore.xfilter.zero) v(xcore.xvco.sense) v(clock_good) "
             "v(preset) i(vsupply)")
    maxstep = 1 / (args.ratio * FREF * 50)
    vvp = compile_logic(setting, code, args.logic, args.ratio)
    release_edges = logic_alone(setting, vvp, code, args.ratio)
    preset, values, currents = block_figures(setting)

    # Place the reference, then run from the logic's reset release
    # The product's preset lasts through a bias wait of 64 cycles and the band search, so C1 starts where preset holds
    # vctrl. vctrl starts as in the placement pre-run, since the ring's phase at the release follows its start.
    first, held, c1_then = whole_placement(setting, vvp, code, vctrl, args.ratio, maxstep, saved, release_edges)
    held = preset_rest(held, c1_then, preset, values["r_filter"])
    release_at = first + (release_edges - 0.5) / FREF
    stop = release_at + args.tail
    rises = reference_edges(first, stop, math.inf, 0.0)
    text = whole_deck(setting, code, vctrl, args.ratio, rises, stop, None, maxstep, saved, vvp=vvp, c1=held, window=True)
    # The sign-off configuration bounds the bench's own time
    cpu = timed(setting, setting.deck("loop", "Whole loop on transistors with the logic", text), 180)
    log(f"whole deck took {cpu:.0f} s of CPU")
    log_text = (setting.folder / "loop.log").read_text()
    faults = cosim_faults(log_text)
    if faults:
        raise SystemExit(f"loop: the logic did not run as it should in the deck: {faults[0]}")
    stops = solver_faults(log_text)
    if stops:
        raise SystemExit(f"loop: the whole deck's transient stopped other than at its pauses: {stops[0]}")
    figures = whole_figures(setting, args.ratio, "v(clk_out)", release_at, stop)
    figures["cpu"] = cpu
    figures["at_rest"] = drift_free_phase(figures, values, currents)

    # Print where the deck stopped
    ended = "ran to its bound" if figures["deck_end"] > stop - 1 / FREF else "ended after its lock window"
    log(f"whole deck {ended} at {figures['deck_end'] * 1e6:.4f} us, bound {stop * 1e6:.4f} us")
    emit(f"whole_after_window_ns = {figures['after_window'] * 1e9:.1f}")
    emit(f"whole_stop_us = {figures['deck_end'] * 1e6:.4f}")

    # Print the static phase with C1's drift over the lock window taken out
    at_rest = figures["at_rest"]
    log(f"lock window: fb {figures['static'] * 1e12:+.2f} ps late on average, C1 {figures['moved'] * 1e3:+.4f} mV and vctrl "
        f"{figures['vctrl_moved'] * 1e3:+.4f} mV over {REST_SPAN} cycles, {at_rest['charge'] * 1e15:+.3f} fC net on "
        f"{values['c1'] * 1e12:.2f} pF and {values['c_vctrl'] * 1e12:.3f} pF, Icp {at_rest['icp'] * 1e6:.2f} uA at "
        f"{figures['vctrl_end']:.4f} V, so fb {at_rest['phase'] * 1e12:+.2f} ps late at zero charge")
    emit(f"whole_fb_late_raw_ps = {figures['static'] * 1e12:.2f}")
    emit(f"whole_drift_phase_ps = {(figures['static'] - at_rest['phase']) * 1e12:.2f}")
    emit(f"whole_rest_charge_fc = {at_rest['charge'] * 1e15:.4f}")
    emit(f"whole_icp_ua = {at_rest['icp'] * 1e6:.2f}")
    emit(f"whole_fb_late_ps = {at_rest['phase'] * 1e12:.2f}")
    return figures


def drift_free_phase(figures, values, currents):
    """The whole deck's static phase with C1's drift over the lock window taken out, with the net charge and the pump
    current at the lock window's vctrl that it takes."""
    icp = model.openloop.pump_current(SimpleNamespace(**currents), figures["vctrl_end"])
    try:
        charge = float(loop.cycle_charges([0.0, figures["moved"]], [0.0, figures["vctrl_moved"]], values["c1"],
                                          values["c_vctrl"])[0])
        phase = loop.drift_corrected_phase(figures["static"], charge, REST_SPAN, icp)
    except ValueError as error:
        raise SystemExit(f"loop: the whole deck's static phase at zero charge: {error}") from None
    return {"phase": phase, "charge": charge, "icp": icp}


def whole_start(setting, args, code, vctrl, slope, maxstep, saved):
    """Vctrl that puts the whole core's ring on the target, from one pre-run with the PFD disabled."""
    def prerun(volts):
        return whole_deck(setting, code, volts, args.ratio, [], PRERUN, 1.0, maxstep, saved)
    return corrected_vctrl(setting, prerun, vctrl, slope, args.ratio * FREF, "v(xcore.osc)", "prerun")


def reference_pairs(rises, stop, vdd, edge=100e-12):
    """Time and level of every corner of reference_source() after its first, for the given rising edges."""
    pairs = []
    for rise in rises:
        fall = rise + 0.5 / FREF
        pairs += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd)]
        if fall < stop:
            pairs += [(fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    return pairs


def placed_control(run, half, vdd, period):
    """Control lines that run the ten-cycle deck to PRERUN with the PFD disabled, find the first fb edge after
    PRERUN_EDGE as the pre-run on the target did, and then place enable and the reference on a later fb edge, one
    whole fb period on, which the ring reaches on the target within picoseconds."""
    first = PLACED_LEAD + OFFSET
    length = first + (CYCLES + 0.5) * period
    rises = reference_edges(OFFSET, length, OFFSET + (LATE_CYCLES - 0.5) * period, -2 * OFFSET)
    pairs = reference_pairs(rises, length, vdd)
    lets = "\n".join(f"let ref_{index} = placed_fb + {offset:.6e}" for index, (offset, _) in enumerate(pairs))
    points = " ".join(f"$&ref_{index} {level:g}" for index, (_, level) in enumerate(pairs))
    return f"""stop when time > {PRERUN:.4e}
{run}
meas tran prerun_fb when v(fb)={half:g} rise=1 td={PRERUN_EDGE:.4e}
let placed_fb = prerun_fb + ceil(({PRERUN:.4e} + {PLACED_LEAD:.4e} - prerun_fb) / {period:.4e}) * {period:.4e}
{lets}
let enable_on = placed_fb - {PLACED_LEAD:.4e}
let enable_up = enable_on + 1e-10
let placed_end = placed_fb + {length:.6e}
echo "placed_fb = $&placed_fb"
alter @vrefsrc[pwl] = [ 0 0 {points} ]
alter @venablesrc[pwl] = [ 0 0 $&enable_on 0 $&enable_up {vdd:g} ]
delete all
stop when time > $&placed_end
resume"""


def pulse_shape(t, vctrl, dn, up, fb_edge, half, down):
    """The first pump pulse on vctrl: the capacitance that dn alone charges, the fall when up turns on, and the
    step at up's turn-on, all in the core."""
    dn_on = measure.crossings(t, dn, half)
    dn_on = dn_on[dn_on > fb_edge][0]
    up_on = measure.crossings(t, up, half)
    up_on = up_on[up_on > dn_on][0]
    before = float(np.interp(fb_edge - 1e-9, t, vctrl))

    # Fit the slope over the middle half of dn alone
    span = up_on - dn_on
    inside = (t >= dn_on + span / 4) & (t <= dn_on + 3 * span / 4)
    if inside.sum() < 3:
        raise SystemExit("loop: too few time points while dn runs alone in the first pulse")
    slope = np.polyfit(t[inside], vctrl[inside], 1)[0]
    if not slope < 0:
        raise SystemExit("loop: vctrl does not fall while dn runs alone in the first pulse")
    step = float(np.interp(up_on + 150e-12, t, vctrl) - np.interp(up_on - 20e-12, t, vctrl))
    return {"capacitance": down / -slope, "at_up": before - float(np.interp(up_on - 20e-12, t, vctrl)), "up_step": step}


def pulse_checks(params, reading):
    """The model's dip, step back and level for a pulse read in the core, and the error of each against the core's,
    in percent."""
    start, lead = reading["start"], reading["lead"]
    modelled = {"dip": model.loop.pulse_dip(params, start, lead), "step": model.loop.pulse_step(params),
                "level": model.loop.pulse_level(params, start, lead, reading["level_at"])}
    return modelled, {name: percent(value, reading[name]) for name, value in modelled.items()}


def divider_delay(table, fb_edges, osc_edges, half):
    """Median osc-to-fb delay, each fb edge traced back through the dividers' latches to the osc edge that launched it."""
    t = table["scale"]
    path = [measure.crossings(t, table[f"v(xcore.{node})"], half, edge=edge) for node, edge in DIVIDER_PATH]
    launched = loop.launching_edges(fb_edges, path + [osc_edges])
    return float(np.median(fb_edges - launched))


def ten_cycle_run(setting, args, code, vctrl, slope, params):
    """Ten reference cycles on transistors from lock, the reference 0.3 ns late and then 0.3 ns early, with the
    in-core Kvco and the dip of one pump pulse checked against the model."""
    saved = "v(ref) v(fb) v(xcore.osc) v(xcore.xfilter.zero) v(clk_out) v(vctrl) i(vsupply)"
    maxstep = 1 / (args.ratio * FREF * 50)
    period = 1 / FREF
    cycles_saved = saved + " " + " ".join(f"v(xcore.{node})" for node, _ in DIVIDER_PATH) + " v(xcore.up) v(xcore.dn)"

    # Find the in-loop Vctrl, then the ring's frequency 30 mV above it
    vctrl = whole_start(setting, args, code, vctrl, slope, maxstep, saved)
    kvco_text = whole_deck(setting, code, vctrl + KVCO_OFFSET, args.ratio, [], PRERUN, 1.0, maxstep, saved)
    _, offset_freq = feedback_phase(setting, kvco_text, "prerun_kvco", "Pre-run 30 mV above the tuned Vctrl, PFD disabled",
                                    "v(xcore.osc)")

    # Run on the target with the PFD disabled, then the late cycles and the early ones from an fb edge after the pause
    half = setting.vdd / 2
    bound = PRERUN + PLACED_LEAD + period + OFFSET + (CYCLES + 0.5) * period
    wave = "cycles_wave.txt"
    text = whole_deck(setting, code, vctrl, args.ratio, [], bound, 1.0, maxstep, cycles_saved, wave)
    run = f"tran {maxstep:.3e} {bound:.4e} 0 {maxstep:.3e}"
    if text.count(run) != 1:
        raise SystemExit("loop: the ten-cycle deck does not hold its transient line once")
    text = text.replace(run, placed_control(run, half, setting.vdd, period))
    title = f"Ten reference cycles on transistors, reference {OFFSET * 1e9:.1f} ns late and then early"
    cpu = timed(setting, setting.deck("cycles", title, text), 60)
    log(f"ten-cycle run took {cpu:.0f} s of CPU")

    # Read the ring on the target before the PFD starts, as the pre-run on the target did
    table = measure.read_table(setting.folder / wave)
    t = table["scale"]
    osc_edges = measure.crossings(t, table["v(xcore.osc)"], half)
    fb_edges = measure.crossings(t, table["v(fb)"], half)
    _, freq = disabled_reading(table, "v(xcore.osc)", setting.vdd)
    error = on_target(freq, args.ratio * FREF, "ten-cycle run")
    log(f"ten-cycle run: oscillator at {freq / 1e6:.3f} MHz ({error * 1e6:+.0f} ppm) before the PFD starts")
    in_core = (offset_freq - freq) / KVCO_OFFSET
    kvco_model = (model.frequency(params, code, vctrl + KVCO_OFFSET) - model.frequency(params, code, vctrl)) / KVCO_OFFSET
    log(f"Kvco from {vctrl:.4f} to {vctrl + KVCO_OFFSET:.4f} V: {in_core / 1e6:.1f} MHz/V in the core, "
        f"{kvco_model / 1e6:.1f} MHz/V in the model")

    # Take the fb edge on which the deck placed the reference, and check that the ring reached it where predicted
    placed = re.findall(r"(?m)^placed_fb = (\S+)$", (setting.folder / "cycles.log").read_text())
    ref_edges = measure.crossings(t, table["v(ref)"], half)
    if len(placed) != 1 or ref_edges.size == 0 or fb_edges.size == 0:
        raise SystemExit("loop: the ten-cycle run printed no placed fb edge, or shows no reference or no fb edge")
    placed = float(placed[0])
    first = ref_edges[0]
    fb = fb_edges[np.argmin(abs(fb_edges - placed))]
    if abs(fb - placed) > PLACED_MISS:
        raise SystemExit(f"loop: the ten-cycle run's fb edge came {(fb - placed) * 1e12:+.0f} ps from where the deck placed "
                         f"the reference on it, {PLACED_MISS * 1e12:.0f} ps allowed")
    if not 0 < first - fb < 2 * OFFSET:
        raise SystemExit(f"loop: the ten-cycle run's first reference edge is {(first - fb) * 1e9:.3f} ns after its placed "
                         f"fb edge, {OFFSET * 1e9:.1f} ns and the reference path's delay intended")
    log(f"ten-cycle run: fb edge at {fb * 1e9:.3f} ns, {(fb - placed) * 1e12:+.1f} ps from the deck's prediction, first "
        f"reference edge {(first - fb) * 1e12:.0f} ps after it")
    fb_edges = fb_edges[fb_edges > fb - 1e-9]
    if len(ref_edges) < CYCLES or fb_edges.size == 0:
        raise SystemExit(f"loop: the ten-cycle run shows {len(ref_edges)} reference edges, {CYCLES} needed")
    counts = [int(np.sum((osc_edges > low) & (osc_edges <= high))) for low, high in zip(fb_edges[:-1], fb_edges[1:])]
    per_cycle = [int(np.sum((fb_edges > edge - 0.5 * period) & (fb_edges <= edge + 0.5 * period))) for edge in ref_edges[:CYCLES]]
    faults = loop.count_faults(counts, per_cycle, args.ratio, CYCLES)

    # Read C1 clear of the pulses, over three late cycles and three early ones
    zero = table["v(xcore.xfilter.zero)"]

    def c1_before(edge):
        return float(np.interp(edge - C1_READ, t, zero))
    late = c1_before(ref_edges[3]) - c1_before(min(first, fb))
    early = c1_before(ref_edges[LATE_CYCLES + 3]) - c1_before(ref_edges[LATE_CYCLES])
    faults += loop.correction_faults(late, early)
    rest = zero_charge(t, zero, table["v(vctrl)"], ref_edges, fb_edges, params)
    if isinstance(rest, str):
        faults.append(rest)
    delay = divider_delay(table, fb_edges, osc_edges, half)

    # Compare the first pulse with the model's for the same lead
    try:
        reading = loop.pulse_readings(t, table["v(vctrl)"], table["v(xcore.up)"], table["v(xcore.dn)"], fb_edges[0],
                                      ref_edges[0], half)
    except ValueError as error:
        raise SystemExit(f"loop: the ten-cycle run's first pulse: {error}") from None
    reading["lead"] = ref_edges[0] - fb_edges[0]
    modelled, errors = pulse_checks(params, reading)
    down = float(np.interp(reading["start"], params.pump_vctrl, params.i_dn))
    shape = pulse_shape(t, table["v(vctrl)"], table["v(xcore.dn)"], table["v(xcore.up)"], fb_edges[0], half, down)
    log(f"osc edges a feedback period {sorted(set(counts))}, C1 moved {late * 1e3:+.3f} mV with the reference late "
        f"and {early * 1e3:+.3f} mV early in three cycles each, osc-to-fb delay {delay * 1e12:.0f} ps")
    log(f"first pulse, fb {reading['lead'] * 1e12:.0f} ps ahead: " + ", ".join(
        f"{name} {reading[name] * 1e3:.3f} mV in the core and {modelled[name] * 1e3:.3f} mV in the model"
        for name in ("dip", "step", "level")))
    log(f"first pulse in the core: {shape['capacitance'] * 1e12:.3f} pF on vctrl while dn runs alone, "
        f"{shape['at_up'] * 1e3:.3f} mV down when up turns on, {shape['up_step'] * 1e3:+.3f} mV at up's turn-on")
    return {"faults": faults, "late_mv": late * 1e3, "early_mv": early * 1e3, "delay": delay, "cpu": cpu, "vctrl": vctrl,
            "power": measure.average_power(t, table["i(vsupply)"], setting.vdd, ref_edges[1], ref_edges[-1]),
            "kvco": in_core, "kvco_model": kvco_model, "pulse": reading, "pulse_model": modelled, "pulse_errors": errors,
            "shape": shape, "params": params, "rest": None if isinstance(rest, str) else rest}


def zero_charge(t, zero, vctrl, ref_edges, fb_edges, params):
    """The core's zero-charge phase from the ten-cycle run, or the fault that stops it.

    Each cycle's phase is its fb edge minus its reference edge, both read from the wave, and its net charge is read on
    C1 and vctrl ahead of the earlier of the two edges. The phase is interpolated between the first READ_CYCLES cycles
    with the reference late and the first READ_CYCLES with it early. The same is done with C1's steps alone, which
    count part of each cycle's charge in the next, and C1's steps over every cycle are fitted with that spill as a
    check that needs no capacitance on vctrl.
    """
    try:
        times, phases = measure.phase_error_series(ref_edges[:CYCLES], fb_edges)
    except ValueError as error:
        return f"no phase a cycle: {error}"
    if times.size != CYCLES or not np.array_equal(times, ref_edges[:CYCLES]):
        return f"{times.size} of the first {CYCLES} reference edges have an fb edge beside them"

    # Read C1 and vctrl ahead of each cycle's first edge
    reads = np.minimum(times, times + phases) - C1_READ
    zero_samples, vctrl_samples = np.interp(reads, t, zero), np.interp(reads, t, vctrl)
    late = slice(0, READ_CYCLES)
    early = slice(LATE_CYCLES, LATE_CYCLES + READ_CYCLES)
    try:
        charges = loop.cycle_charges(zero_samples, vctrl_samples, params.c1, params.c_vctrl)
        phase, gain = loop.zero_charge_phase(phases[late], charges[late], phases[early], charges[early])
        steps = loop.cycle_charges(zero_samples, vctrl_samples, params.c1, 0.0)
        c1_phase, _ = loop.zero_charge_phase(phases[late], steps[late], phases[early], steps[early])
        spill_phase, _, spill = loop.spill_fit(phases[:steps.size], steps)
    except ValueError as error:
        return f"no zero-charge phase: {error}"
    tau = params.r_filter * params.c1 * params.c_vctrl / (params.c1 + params.c_vctrl)
    return {"phase": phase, "gain": gain, "c1_phase": c1_phase, "phases": phases, "charges": charges,
            "spill_phase": spill_phase, "spill": spill, "spill_rc": math.exp(-(1 / FREF - C1_READ) / tau),
            "late_phase": float(np.mean(phases[late])), "early_phase": float(np.mean(phases[early])),
            "late_charge": float(np.mean(charges[late])), "early_charge": float(np.mean(charges[early])),
            "icp": model.openloop.pump_current(params, float(np.mean(vctrl_samples)))}


def vtoi_rail(params, vctrl):
    """The ring's rail at vctrl with the ring running, interpolated between the rail deck's points."""
    return float(np.interp(vctrl, params.vtoi_vctrl, params.vtoi_rail))


def rest_at_step(setting, params, output_table, step_origin):
    """C1's end value fitted from its relaxation before the step, its distance from it at the step and the misfit."""
    t = output_table["scale"]
    ref_edges = measure.crossings(t, output_table["v(ref)"], setting.vdd / 2)
    before = ref_edges[(ref_edges > REST_FIT_START) & (ref_edges <= step_origin + 1e-12)]
    samples = c1_samples(t, output_table["v(xfilter.zero)"], before)
    tau = params.r_filter * params.c1
    end, distance, misfit = loop.relaxation_fit(before, samples, tau)
    log(f"C1 before the step: relaxes with R x C1 = {tau * 1e6:.2f} us to {end:.5f} V, {distance * 1e3:+.4f} mV from it "
        f"at the step, misfit {misfit * 1e3:.4f} mV rms over {before.size} cycles")
    return end, distance, misfit


def settling_run(setting, args, vctrl, slope, curve, delay, params):
    """Settling run with the V-to-I on transistors and the behavioural oscillator and dividers fitted at this corner,
    stepped at rest."""
    log(f"settling run: V-to-I on transistors, its rail held at {vtoi_rail(params, vctrl):.4f} V; the model takes "
        f"the V-to-I pole {model.openloop.vtoi_pole(params, vctrl) / 1e6:.1f} MHz and {params.c_vctrl * 1e12:.3f} pF "
        "on vctrl from its own block benches")

    # Find the chain's Vctrl on the target and the feedback phase there
    def prerun(volts):
        return settling_deck(setting, curve, delay, args.ratio, volts, [], PRERUN, 1.0, vtoi_rail(params, volts))
    vctrl, fb, _ = tuned_prerun(setting, prerun, vctrl, slope, args.ratio * FREF, "v(osc)", "settling_prerun")

    # Run the deck
    step_at = STEP_AT
    stop = step_at + AFTER_STEP
    rises = reference_edges(fb, stop, step_at, STEP)
    text = settling_deck(setting, curve, delay, args.ratio, vctrl, rises, stop, fb - 5e-9, vtoi_rail(params, vctrl))
    cpu = timed(setting, setting.deck("settling", "Settling run, V-to-I on transistors, behavioural ring and dividers",
                                      text), 120)
    log(f"settling run took {cpu:.0f} s of CPU")
    figures = loop_figures(setting, args.ratio, step_at, "v(osc)", "v(xfilter.zero)")

    # Step only at rest
    table = measure.read_table(setting.folder / WAVE)
    end, distance, misfit = rest_at_step(setting, params, table, figures["state"]["origin"])
    figures.update(cpu=cpu, run="settling run", vctrl_start=vctrl, residual=distance, misfit=misfit)
    return figures


def compare(params, ratio, code, figures):
    """The model's response to the same step, started on its own lock plus the run's C1 residual and phase before it."""
    state, cycles = figures["state"], figures["cycles"]
    lock = model.lock_vctrl(params, code, ratio * params.fref, near=state["vzero"])
    if lock is None:
        raise SystemExit(f"loop: band {code} does not reach {ratio * params.fref / 1e6:.0f} MHz in the model")
    start = lock + figures["residual"]
    errors = sampled_run(params, ratio, code, start, start + state["vctrl"] - state["vzero"], state["phase"] - STEP, cycles)
    times = np.arange(cycles) / params.fref
    deviation = errors - float(np.mean(errors[-10:]))
    peak, settle = measure.settling(times, deviation, SETTLED, 0.0)
    return {"peak": peak, "overshoot": loop.overshoot(deviation), "settle": settle, "static": float(np.mean(errors[-10:])),
            "response": (times, deviation), "lock": lock}


def sampled_run(params, ratio, code, vzero, vctrl, phase, cycles):
    """Phase errors of the model's sampled loop from one state, a reference edge each."""
    sampled = model.loop.Loop(params, ratio, code)
    sampled.vzero, sampled.vctrl, sampled.ring, sampled.phase = vzero, vctrl, vzero, phase
    errors = []
    for _ in range(cycles):
        errors.append(sampled.phase)
        sampled.cycle()
    return np.array(errors)


def percent(model_value, transistor_value):
    return 100 * abs(model_value - transistor_value) / abs(transistor_value)


def report_comparison(setting, figures, result):
    """Print the agreement figures, and return False when one of them is missing."""
    run = figures["run"]
    state = figures["state"]

    # Keep both responses for the plot
    (times, errors), (model_times, model_errors) = figures["response"], result["response"]
    count = min(times.size, model_times.size)
    rows = np.column_stack([times[:count], errors[:count], model_times[:count], model_errors[:count]])
    np.savetxt(setting.folder / "step_response.txt", rows, fmt="%.6e",
               header=f"time_s {run.replace(' ', '_')}_s model_time_s model_s", comments="")

    log(f"model started on its own lock, C1 {result['lock']:.5f} V plus the run's {figures['residual'] * 1e3:+.4f} mV, "
        f"with the run's phase before the step, fb {state['phase'] * 1e12:+.1f} ps from ref")
    log(f"overshoot {figures['overshoot'] * 1e12:.1f} ps ({run}), {result['overshoot'] * 1e12:.1f} ps (model)")
    emit(f"step_overshoot_ps = {figures['overshoot'] * 1e12:.1f}")
    emit(f"model_overshoot_ps = {result['overshoot'] * 1e12:.1f}")
    emit(f"model_peak_ps = {result['peak'] * 1e12:.1f}")
    emit(f"model_static_ps = {result['static'] * 1e12:.2f}")
    complete = True
    if figures["overshoot"] > 0:
        emit(f"peak_error_pct = {percent(result['overshoot'], figures['overshoot']):.1f}")
    else:
        log(f"the {run} does not overshoot, so peak_error_pct has no base")
        complete = False
    if result["settle"] is None:
        log("the model's phase error never stays within 20 ps")
        complete = False
    else:
        log(f"settling {result['settle'] * 1e9:.1f} ns (model)")
        emit(f"model_settle_ns = {result['settle'] * 1e9:.1f}")
        if figures["settle"]:
            emit(f"settle_error_pct = {percent(result['settle'], figures['settle']):.1f}")
        else:
            complete = False
    return complete


def record(setting, args, code, vctrl, figures):
    """Keep the run's operating point and the model's parameters beside its waves."""
    data = {"corner": setting.corner, "ratio": args.ratio, "band": code, "vctrl": vctrl}
    (setting.folder / RUN).write_text(json.dumps(data, indent=1) + "\n")
    if figures.get("params") is not None:
        figures["params"].to_json(setting.folder / "model_parameters.json")


def in_core_checks(cycles):
    """Print the model's Kvco and pulse against the ten-cycle run's, for the rows that judge them.

    in_core_dip judges the worst of the pulse's dip, step back and level.
    """
    pulse, modelled, errors, params = cycles["pulse"], cycles["pulse_model"], cycles["pulse_errors"], cycles["params"]
    emit(f"in_core_kvco_error_pct = {percent(cycles['kvco_model'], cycles['kvco']):.2f}")
    emit(f"in_core_dip_error_pct = {max(errors.values()):.2f}")
    emit(f"in_core_kvco_mhz_per_v = {cycles['kvco'] / 1e6:.1f}")
    emit(f"model_kvco_mhz_per_v = {cycles['kvco_model'] / 1e6:.1f}")
    emit(f"in_core_pulse_lead_ps = {pulse['lead'] * 1e12:.1f}")
    for name in ("dip", "step", "level"):
        emit(f"in_core_{name}_mv = {pulse[name] * 1e3:.3f}")
        emit(f"model_{name}_mv = {modelled[name] * 1e3:.3f}")
        emit(f"pulse_{name}_error_pct = {errors[name]:.2f}")
    emit(f"in_core_pulse_c_pf = {cycles['shape']['capacitance'] * 1e12:.3f}")
    emit(f"in_core_dip_at_up_mv = {cycles['shape']['at_up'] * 1e3:.3f}")
    emit(f"model_pulse_c_pf = {params.c_pulse * 1e12:.3f}")
    emit(f"model_edge_fc = {params.q_edge * 1e15:.2f}")
    emit(f"model_return_fc = {params.q_return * 1e15:.2f}")


def two_runs(setting, args, code, vctrl, slope, curve, params):
    """The ten-cycle transistor run with its in-core checks, then the settling run stepped at rest and the model."""
    cycles = ten_cycle_run(setting.child("cycles"), args, code, vctrl, slope, params)
    emit(f"cycles_late_c1_mv = {cycles['late_mv']:.3f}")
    emit(f"cycles_early_c1_mv = {cycles['early_mv']:.3f}")
    emit(f"divider_delay_ps = {cycles['delay'] * 1e12:.0f}")
    emit(f"cycles_cpu_s = {cycles['cpu']:.0f}")
    if cycles["faults"]:
        for fault in cycles["faults"]:
            log(f"ten-cycle run: {fault}")
        raise SystemExit("loop: the ten-cycle transistor run shows a wrong count or correction, so no lock figure is given")
    log("ten-cycle run: every feedback period counts right, and C1 moves against the reference's offset")
    in_core_checks(cycles)
    zero_charge_figures(cycles["rest"])
    failed = []

    settling = settling_run(setting.child("settling"), args, vctrl, slope, curve, cycles["delay"], params)
    settling.update(power=cycles["power"])
    emit(f"settling_cpu_s = {settling['cpu']:.0f}")
    emit(f"rest_residual_mv = {settling['residual'] * 1e3:.4f}")
    emit(f"rest_misfit_mv = {settling['misfit'] * 1e3:.4f}")
    if not abs(settling["residual"]) < REST:
        failed.append(f"the settling run is {settling['residual'] * 1e3:+.3f} mV from rest at its step, "
                      f"{REST * 1e3:.1f} mV allowed")
    settling["zero_charge"] = cycles["rest"]["phase"]
    return settling, failed


def zero_charge_figures(rest):
    """Print the ten-cycle run's phase and net charge a cycle on each side, and its zero-charge phase."""
    log("ten-cycle run, fb late and net charge a cycle: " + ", ".join(
        f"{phase * 1e12:+.1f} ps {charge * 1e15:+.3f} fC" for phase, charge in zip(rest["phases"], rest["charges"])))
    log(f"ten-cycle run: {rest['gain'] * 1e6:.2f} uA of charge a second of phase against Icp {rest['icp'] * 1e6:.2f} uA in "
        f"the model, zero charge with fb {rest['phase'] * 1e12:+.2f} ps late ({rest['c1_phase'] * 1e12:+.2f} ps from "
        f"C1's steps alone)")
    emit(f"cycles_late_phase_ps = {rest['late_phase'] * 1e12:.1f}")
    emit(f"cycles_early_phase_ps = {rest['early_phase'] * 1e12:.1f}")
    emit(f"cycles_late_charge_fc = {rest['late_charge'] * 1e15:.3f}")
    emit(f"cycles_early_charge_fc = {rest['early_charge'] * 1e15:.3f}")
    emit(f"cycles_charge_gain_ua = {rest['gain'] * 1e6:.2f}")
    emit(f"cycles_c1_only_fb_late_ps = {rest['c1_phase'] * 1e12:.2f}")
    log(f"ten-cycle run: C1's steps fitted with {rest['spill']:.3f} of each cycle's charge spilling into the next, "
        f"{rest['spill_rc']:.3f} from R and the capacitance on vctrl")
    emit(f"cycles_spill_fb_late_ps = {rest['spill_phase'] * 1e12:.2f}")
    emit(f"cycles_spill = {rest['spill']:.3f}")
    emit(f"cycles_fb_late_ps = {rest['phase'] * 1e12:.2f}")


def main():
    parser = argparse.ArgumentParser(description="Whole PLL loop at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--behavioural", default="", help="comma list of blocks to take from bench/behavioural")
    parser.add_argument("--rate", type=int, default=900, choices=sorted(RATES), help="output rate in MHz")
    parser.add_argument("--folder", help="run folder, build/loop/CORNER by default")
    parser.add_argument("--method", choices=["whole", "split"], help="only the whole deck, or only the two runs")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2],
                        help="ngspice runs at once in the block characterisation")
    parser.add_argument("--logic", default=str(ROOT / "rtl"), help="folder of the logic's sources for the whole deck")
    parser.add_argument("--tail", type=float, default=WHOLE_AFTER, help="longest the whole deck runs after preset release, s; it ends with its lock window")
    args = parser.parse_args()
    args.ratio = RATES[args.rate]
    setting = Setting("loop", args.corner, args.folder, args.behavioural)
    methods = (args.method,) if args.method else METHOD.get(setting.corner, ("whole", "split"))
    if setting.behavioural:
        if "split" in methods and args.method:
            raise SystemExit("loop: the two-run method takes its oscillator and dividers from the transistor benches")
        methods = ("whole",)
    target = args.ratio * FREF
    started = time.time()
    log(f"corner {setting.corner}, {target / 1e6:.0f} MHz, "
        + (f"behavioural blocks {','.join(setting.behavioural)}" if setting.behavioural else "transistor netlists")
        + f", {' and '.join({'whole': 'whole deck', 'split': 'ten-cycle and settling runs'}[name] for name in methods)}")

    # Take the operating point from the corner's tuning table
    table, table_cpu = None, 0.0
    if "vco" in setting.behavioural:
        code, vctrl, slope, curve = 0, 0.6, 600e6, None
    else:
        table, table_cpu = tuning_table(setting, target)
        code, vctrl, slope, curve = operating_point(table, target)
    log(f"start at band {code}, Vctrl {vctrl:.4f} V from the tuning table, Kvco {slope / 1e6:.0f} MHz/V")
    emit(f"band = {code}")
    emit(f"kvco_mhz_per_v = {slope / 1e6:.1f}")

    # Start the model's block simulations and the whole deck, each beside the other
    failed = []
    with new_pool() as pool, concurrent.futures.ThreadPoolExecutor(1) as threads:
        whole = threads.submit(whole_run, setting.child("whole"), args, code, vctrl) if "whole" in methods else None
        settling = None
        if "split" in methods:
            params, model_cpu = start_characterise(pool, setting, 1 if whole else args.jobs, [table]).result()
            emit(f"characterise_cpu_s = {model_cpu + table_cpu:.0f}")
            settling, failed = two_runs(setting, args, code, vctrl, slope, curve, params)
            settling["params"] = params
        figures = whole.result() if whole else None

    # Print the lock figures: from the whole deck where it ran, else from the settling run
    if figures:
        log("lock error, spur, static phase and power come from the whole deck, the static phase with C1's drift over "
            "the lock window taken out")
        emit(f"cpu_s = {figures['cpu']:.0f}")
        emit(f"start_error_ns = {figures['start_error'] * 1e9:.3f}")
        emit(f"start_c1_moved_mv = {figures['start_moved'] * 1e3:.4f}")
        emit(f"start_c1_over_held_mv = {(figures['start_c1'] - figures['start_held']) * 1e3:.3f}")
        emit(f"clock_good_us = {figures['clock_good'] * 1e6:.3f}")
        emit(f"rest_us = {figures['rest'] * 1e6:.3f}")
        emit(f"rest_c1_moved_mv = {figures['moved'] * 1e3:.4f}")
        if settling:
            log("the step response comes from the settling run, with the V-to-I on transistors and a behavioural "
                "oscillator and dividers fitted at this corner from the same block benches as the model")
            emit(f"settling_lock_error_ps = {settling['lock'] * 1e12:.2f}")
        static = figures["at_rest"]["phase"]
    else:
        log("lock error, spur and the step response come from the settling run, with the V-to-I on transistors and a "
            "behavioural oscillator and dividers fitted at this corner from the same block benches as the model; power "
            "comes from the ten-cycle transistor run, and the static phase is its zero-charge phase")
        figures = settling
        static = settling["zero_charge"]
    if settling:
        emit(f"settling_static_phase_ps = {abs(settling['static']) * 1e12:.2f}")
        emit(f"settling_fb_late_ps = {settling['static'] * 1e12:.2f}")
    emit(f"vctrl_end_v = {figures['vctrl_end']:.4f}")
    emit(f"lock_error_ps = {figures['lock'] * 1e12:.2f}")
    emit(f"spur_dbc = {figures['spur']:.1f}")
    spur_detail(figures, slope)
    # The row bounds the size of the static phase error; the sign says which edge leads
    emit(f"static_phase_ps = {abs(static) * 1e12:.2f}")
    emit(f"fb_late_ps = {static * 1e12:.2f}")
    emit(f"power_mw = {figures['power'] * 1e3:.3f}")

    # Print the step response and the model's against it
    complete = True
    if settling:
        emit(f"vctrl_start_v = {settling['vctrl_start']:.4f}")
        record(setting, args, code, settling["vctrl_start"], settling)
        complete = step_figures(settling)
        complete &= report_comparison(setting, settling, compare(settling["params"], args.ratio, code, settling))
    for failure in failed:
        log(failure)
    log(f"done in {time.time() - started:.0f} s")
    return 0 if complete and not failed else 1


def spur_detail(figures, slope):
    """Print the spur of each window at rest, its floor, and the f_ref ripple of the nodes before the ring."""
    spurs = figures["spurs"]
    log("spur of each ten-cycle window at rest, sliding by a cycle: " + ", ".join(f"{spur:.1f}" for spur in spurs) + " dBc")
    emit(f"spur_window_step_db = {np.abs(np.diff(spurs)).max():.1f}")
    emit(f"spur_floor_dbc = {figures['spur_floor']:.1f}")
    emit(f"edge_noise_fs = {figures['edge_noise'] * 1e15:.1f}")

    # A ripple of amplitude A on the ring's input modulates it by beta = Kvco A / f_ref
    for name, amplitude in figures["ripple"].items():
        beta = slope * amplitude / FREF
        emit(f"{name}_ripple_uv = {amplitude * 1e6:.2f}")
        emit(f"{name}_ripple_spur_dbc = {20 * math.log10(beta / 2) if beta > 0 else -200.0:.1f}")


def step_figures(figures):
    """Print the run's own step response, and return False when it never settles."""
    log(f"step response from the {figures['run']}")
    emit(f"step_peak_ps = {figures['peak'] * 1e12:.1f}")
    if figures["settle"] is None:
        log("the phase error after the step never stays within 20 ps")
        return False
    emit(f"step_settle_ns = {figures['settle'] * 1e9:.1f}")
    return True


if __name__ == "__main__":
    sys.exit(main())
