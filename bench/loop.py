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
import time
import types
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# Put the root ahead of bench/, so that "model" is the model package and not bench/model.py
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
import model  # noqa: E402
from measure import loop  # noqa: E402
from setting import Setting, level_sources  # noqa: E402

FREF = 50e6
RATIOS = {12: "0 0", 14: "0 1", 16: "1 0", 18: "1 1"}
BAND_BITS = 5
PRERUN = 100e-9
PRERUN_EDGE = 60e-9
STEP = 1e-9
SETTLED = 20e-12
WAVE = "loop_wave.txt"
RUN = "loop_run.json"
# Method by corner, from the whole deck's CPU time at each corner
METHOD = {"tt": "whole", "ss": "split", "ff": "split"}
# The settling run starts on the in-loop Vctrl with the reference on the feedback edge, so only the static phase is left to
# settle; started 1 ns late, a deck was still 56 ps from its static phase 0.8 us in (doc/notes/loop-model-agreement.md).
# The whole deck starts from the logic's preset, and its clock good rose at 0.82 us at tt, so its step falls
# 0.6 us later, when the acquisition is a few ps from its end (doc/notes/logic-in-loop-step.md).
STEP_AT = {"whole": 1.4e-6, "split": 0.8e-6}
AFTER_STEP = 1.6e-6
# The ten-cycle run's reference is late for its first cycles and early for the rest
OFFSET = 0.3e-9
LATE_CYCLES = 5
CYCLES = 10
# Logic in the whole deck, its sources compiled with the bench's wrapper into the run folder
LOGIC = "loop_logic"
LOGIC_RATIO = 18
LOGIC_INPUTS = ["ref", "logic_rst_n", "fb", "late", "early", "hi", "lo"]
LOGIC_OUTPUTS = ["pd", "settle", "preset", "enable", "gate_enable", "rst_n", "ratio1", "ratio0",
                 *(f"band{bit}" for bit in reversed(range(BAND_BITS))), "clock_good"]
LOGIC_RELEASE = 2e-9
# d_cosim runs on with no ports when the simulation fails to load, so its log lines are faults
COSIM_FAULTS = ("Unable to open", "Cannot open", "mismatched XSPICE/co-simulator", "d_cosim failed", "impossible delay",
                "in the past", "time reversal")
LOGIC_ALONE = 1.5e-6
# Block figures that the model's step response needs, the tuning table at the corner's own temperature only
NEED = ("freq", "pump", "pulse", "divider", "filter", "vtoi")


def log(message):
    print(f"loop: {message}", flush=True)


def band_bits(code):
    return [(code >> bit) & 1 for bit in reversed(range(BAND_BITS))]


def operating_point(table, target):
    """Band, Vctrl and Kvco that put the oscillator on the target, from a tuning table at one temperature."""
    # The model's tuning functions read only these fields of its parameters
    tuning = types.SimpleNamespace(vctrl_points=table["points"], freq=[table["freq"]], temps=[float(table["temp"])],
                                   temp=float(table["temp"]))
    middle = [model.frequency(tuning, band, 0.6) for band in range(len(table["freq"]))]
    code = int(np.argmin(abs(np.array(middle) - target)))
    log(f"band {code} runs at {middle[code] / 1e6:.1f} MHz with Vctrl at 0.6 V")
    vctrl = model.lock_vctrl(tuning, code, target)
    if vctrl is None:
        raise SystemExit(f"loop: band {code} does not reach {target / 1e6:.0f} MHz inside the tuning table")
    curve = ([float(volt) for volt in table["points"]], [float(value) for value in table["freq"][code]])
    log("tuning " + ", ".join(f"{volt} V {value / 1e6:.1f} MHz" for volt, value in zip(*curve)))
    return code, vctrl, model.kvco(tuning, code, vctrl), curve


def tuning_table(setting):
    """The corner's oscillator table at its own temperature, and the CPU seconds that it took."""
    before = cpu_now()
    module = bench_model()
    table = module.oscillator_table(setting, int(module.corner_temp(setting)))
    return table, cpu_now() - before


def reference_edges(first, stop, step_at, step):
    """Edge times of the reference: 50 MHz from the first rising edge, delayed by step from step_at on."""
    period = 1 / FREF
    rises = np.arange(first, stop, period)
    rises = np.where(rises >= step_at, rises + step, rises)
    return rises


def reference_source(rises, stop, vdd, edge=100e-12):
    """A PWL source with real edges for the given rising edges, high for half a period."""
    points = ["0 0"]
    for rise in rises:
        fall = rise + 0.5 / FREF
        points.append(f"{rise - edge / 2:.5e} 0 {rise + edge / 2:.5e} {vdd:g}")
        if fall < stop:
            points.append(f"{fall - edge / 2:.5e} {vdd:g} {fall + edge / 2:.5e} 0")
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


def compile_logic(setting, code, sources):
    """Compile the logic's sources and the bench's wrapper with the band override into the run folder."""
    files = sorted(Path(sources).glob("*.sv"))
    if not files:
        raise SystemExit(f"loop: no logic sources in {sources}")
    vvp = setting.folder.resolve() / f"{LOGIC}.vvp"
    command = ["iverilog", "-g2012", "-s", LOGIC, f"-P{LOGIC}.BAND={code}", "-o", str(vvp),
               *map(str, files), str(ROOT / "bench" / f"{LOGIC}.sv")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not vvp.is_file():
        raise SystemExit(f"loop: iverilog failed on the logic: {(done.stderr or done.stdout).strip()}")
    log(f"logic from {len(files)} files in {sources} compiled for band {code}")
    return vvp


def cosim_faults(text):
    """Lines of an ngspice log that show the logic not running as it should."""
    return [line.strip() for line in text.split("\n") if any(fault in line for fault in COSIM_FAULTS)]


def logic_alone(setting, vvp, code):
    """Run the compiled logic with an ideal reference and feedback in lock, and fail unless it starts the loop."""
    vdd = setting.vdd
    period = 1e9 / FREF
    waves = ["clock_good", "preset", "enable", "settle", "gate_enable", "rst_n", "pd",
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
wrdata logic_alone.txt {' '.join(f"v({name})" for name in waves)}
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
    wanted = {"preset": 0, "enable": 1, "settle": 0, "gate_enable": 1, "rst_n": 1, "pd": 0}
    wrong = [name for name, level in wanted.items() if final[name] != level]
    if rise is None or band != code or wrong:
        raise SystemExit(f"loop: the logic alone ends with clock good {final['clock_good']}, band {band} "
                         f"against {code} and {wrong or 'no'} pins wrong")
    log(f"logic alone: clock good at {rise * 1e6:.3f} us, band {band}")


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


def whole_deck(setting, code, vctrl, ratio, rises, stop, enable_at, maxstep, saved, wave=WAVE, vvp=None):
    """The whole loop on transistors with its bench and the 200 fF load, driven by the logic when vvp is given."""
    pins = " ".join(f"band{bit}" for bit in reversed(range(BAND_BITS)))
    controls = logic_path(setting, vvp) if vvp else control_sources(setting, code, ratio, enable_at)
    return f"""
.include "{ROOT / 'netlist' / 'canlume_core.spice'}"
vsupply vdd 0 {setting.vdd}
{reference_path(rises, stop, setting.vdd)}
{controls}
xcore vdd 0 ref pd settle preset enable gate_enable rst_n ratio1 ratio0 {pins}
+ clk_out fb late early hi lo vctrl canlume_core
cload clk_out 0 200f
.ic v(vctrl)={vctrl:.4f} v(xcore.xfilter.zero)={vctrl:.4f}
.save {saved}
.control
set wr_singlescale
set wr_vecnames
tran {maxstep:.3e} {stop:.4e} 0 {maxstep:.3e}
wrdata {wave} {saved}
rusage traniter tranpoints trantime
.endc
"""


def settling_deck(setting, curve, delay, ratio, vctrl, rises, stop, enable_at, pole, c_input):
    """The settling run: PFD, pump, filter, bias and window on transistors, oscillator and dividers behavioural."""
    vdd = setting.vdd
    volts, freq = curve
    # Extend the fitted curve linearly to the rails
    low = freq[0] - (freq[1] - freq[0]) / (volts[1] - volts[0]) * volts[0]
    high = freq[-1] + (freq[-1] - freq[-2]) / (volts[-1] - volts[-2]) * (vdd - volts[-1])
    points = [0.0, *volts, vdd]
    values = [max(low, 1e6), *freq, high]
    table = " ".join(f"v{index}={volt:g} f{index}={value:.6e}" for index, (volt, value) in enumerate(zip(points, values)))
    chain = ROOT / "bench" / "behavioural" / "canlume_chain.spice"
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
xchain vctrl osc fb canlume_chain {table} ratio={ratio // 2} delay={delay:.4e} pole={pole:.4e} vhigh={vdd}
* the oscillator's share of the vctrl capacitance, and the divider's input on fb, which the chain leaves out
cvco vctrl 0 {c_input:.4e}
cfb fb 0 15f
.ic v(vctrl)={vctrl:.4f} v(xfilter.zero)={vctrl:.4f}
.save v(ref) v(fb) v(osc) v(vctrl) v(xfilter.zero) i(vsupply)
.control
set wr_singlescale
set wr_vecnames
tran 20p {stop:.4e} 0 200p
wrdata {WAVE} v(ref) v(fb) v(osc) v(vctrl) v(xfilter.zero) i(vsupply)
rusage traniter tranpoints trantime
.endc
"""


def cpu_now():
    """CPU seconds of the finished child processes so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(setting, path, minutes):
    """Run one deck and return the CPU seconds of the runs that finished meanwhile."""
    before = cpu_now()
    setting.simulate(path, minutes)
    return cpu_now() - before


def feedback_phase(setting, deck_text, name, title, output):
    """Run the deck with the PFD disabled, and return its first feedback edge after the bias wait and its oscillator's frequency."""
    setting.simulate(setting.deck(name, title, deck_text), 60)
    table = measure.read_table(setting.folder / WAVE)
    t = table["scale"]
    fb = measure.crossings(t, table["v(fb)"], setting.vdd / 2)
    fb = fb[fb > PRERUN_EDGE]
    if len(fb) < 1:
        raise SystemExit(f"loop: the feedback divider gave no edge after {PRERUN_EDGE * 1e9:.0f} ns in the pre-run")

    # Time the oscillator over the pre-run's end, where the bias has settled
    swing = table[output][t > PRERUN_EDGE]
    edges = measure.crossings(t, table[output], 0.5 * (swing.max() + swing.min()))
    return fb[0], measure.window_frequency(edges, PRERUN_EDGE, PRERUN)


def tuned_prerun(setting, text_at, vctrl, slope, target, output, name):
    """Vctrl that puts the run's own oscillator on the target, and the feedback edge there, from two pre-runs."""
    title = "feedback phase with the PFD disabled"
    _, freq = feedback_phase(setting, text_at(vctrl), name, f"Pre-run, {title}", output)
    tuned = vctrl + (target - freq) / slope
    log(f"{name}: oscillator at {freq / 1e6:.3f} MHz with Vctrl at {vctrl:.4f} V, so the run starts at {tuned:.4f} V")

    fb, freq = feedback_phase(setting, text_at(tuned), f"{name}_tuned", f"Pre-run on the target, {title}", output)
    error = freq / target - 1
    log(f"{name}: oscillator at {freq / 1e6:.3f} MHz ({error * 1e6:+.0f} ppm), feedback edge at {fb * 1e9:.3f} ns")
    # A correction that misses by this much means a misread oscillator, not a curved tuning curve
    if abs(error) > 2e-3:
        raise SystemExit(f"loop: the pre-run's oscillator is {error * 100:+.2f} % off the target after the Vctrl correction")
    return tuned, fb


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
    state["vzero_end"] = float(np.mean(table[zero][t > tail]))
    return {
        "lock": measure.lock_error(ref_edges, out_edges, ratio, cycles=10),
        "spur": measure.spur_dbc(ref_edges, out_edges, ratio, cycles=10),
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


def whole_start(setting, args, code, vctrl, slope, maxstep, saved):
    """Vctrl that puts the whole core's ring on the target, and the feedback edge there."""
    def prerun(volts):
        return whole_deck(setting, code, volts, args.ratio, [], PRERUN, 1.0, maxstep, saved)
    return tuned_prerun(setting, prerun, vctrl, slope, args.ratio * FREF, "v(xcore.osc)", "prerun")


def whole_run(setting, args, code, vctrl, slope, table):
    """The whole loop on transistors: start on the target with the reference on fb, step by 1 ns at step_at, end at stop."""
    saved = "v(ref) v(fb) v(clk_out) v(xcore.osc) v(vctrl) v(xcore.xfilter.zero) i(vsupply)"
    maxstep = 1 / (args.ratio * FREF * 50)
    if args.ratio != LOGIC_RATIO:
        raise SystemExit(f"loop: the logic starts at its reset rate, so the whole deck runs at N = {LOGIC_RATIO} only")
    vvp = compile_logic(setting, code, args.logic)
    logic_alone(setting, vvp, code)
    pool = new_pool()

    # Find the in-loop Vctrl and the feedback phase there
    vctrl, fb = whole_start(setting, args, code, vctrl, slope, maxstep, saved)

    # Clock the logic from its reset release, on the grid of the feedback edge
    first = fb - math.floor((fb - LOGIC_RELEASE - 8e-9) * FREF) / FREF
    log(f"reference runs from {first * 1e9:.3f} ns, the logic's reset ends at {LOGIC_RELEASE * 1e9:.0f} ns")

    # Run the deck, and characterise the blocks beside it
    rises = reference_edges(first, args.stop, args.step_at, STEP)
    text = whole_deck(setting, code, vctrl, args.ratio, rises, args.stop, None, maxstep, saved + " v(clock_good)",
                      vvp=vvp)
    path = setting.deck("loop", "Whole loop on transistors", text)
    with concurrent.futures.ThreadPoolExecutor(1) as threads:
        deck = threads.submit(timed, setting, path, 180)
        characterised = start_characterise(pool, setting, 1, [table]) if args.compare else None
        cpu = deck.result()
    log(f"whole deck took {cpu:.0f} s of CPU")
    params, model_cpu = None, None
    if characterised:
        # Keep the deck's figures when the characterisation fails, and leave the comparison out
        try:
            params, model_cpu = characterised.result()
        except (Exception, SystemExit) as error:
            log(f"the block characterisation failed, so the model is not compared: {error}")
    pool.shutdown()
    faults = cosim_faults((setting.folder / "loop.log").read_text())
    if faults:
        raise SystemExit(f"loop: the logic did not run as it should in the deck: {faults[0]}")
    clock_good_check(setting, args.step_at)
    figures = loop_figures(setting, args.ratio, args.step_at, "v(clk_out)", "v(xcore.xfilter.zero)")
    figures.update(cpu=cpu, run="whole deck", vctrl_start=vctrl, params=params, model_cpu=model_cpu)
    return figures


def clock_good_check(setting, step_at):
    """Print when clock good rose, and fail unless it rose to stay before the step and the last ten reference cycles."""
    table = measure.read_table(setting.folder / WAVE)
    t = table["scale"]
    half = setting.vdd / 2
    rise = clock_good_rise(t, table["v(clock_good)"], half)
    if rise is None:
        raise SystemExit("loop: clock good never rose to stay, so no lock figure is given")
    log(f"clock good rose at {rise * 1e6:.3f} us")
    print(f"clock_good_us = {rise * 1e6:.3f}")
    tail = measure.crossings(t, table["v(ref)"], half)[-CYCLES - 1]
    if rise > tail:
        raise SystemExit(f"loop: clock good rose after the last ten reference cycles began at {tail * 1e6:.3f} us")
    # The lock figures and the step response are taken after clock good
    if rise > step_at:
        raise SystemExit(f"loop: clock good rose after the step at {step_at * 1e6:.3f} us, so the step falls in the acquisition")


def ten_cycle_run(setting, args, code, vctrl, slope):
    """Ten reference cycles on transistors from lock, the reference 0.3 ns late and then 0.3 ns early."""
    saved = "v(ref) v(fb) v(xcore.osc) v(xcore.xfilter.zero) v(clk_out) v(vctrl) i(vsupply)"
    maxstep = 1 / (args.ratio * FREF * 50)
    period = 1 / FREF

    # Find the in-loop Vctrl and the feedback phase there
    vctrl, fb = whole_start(setting, args, code, vctrl, slope, maxstep, saved)

    # Run the late cycles and then the early ones
    first = fb + OFFSET
    stop = first + (CYCLES + 0.5) * period
    rises = reference_edges(first, stop, first + (LATE_CYCLES - 0.5) * period, -2 * OFFSET)
    wave = "cycles_wave.txt"
    text = whole_deck(setting, code, vctrl, args.ratio, rises, stop, fb - 5e-9, maxstep, saved, wave)
    title = f"Ten reference cycles on transistors, reference {OFFSET * 1e9:.1f} ns late and then early"
    cpu = timed(setting, setting.deck("cycles", title, text), 60)
    log(f"ten-cycle run took {cpu:.0f} s of CPU")

    # Count the osc edges of every feedback period
    table = measure.read_table(setting.folder / wave)
    t = table["scale"]
    half = setting.vdd / 2
    ref_edges = measure.crossings(t, table["v(ref)"], half)
    ref_edges = ref_edges[ref_edges > first - 1e-9]
    fb_edges = measure.crossings(t, table["v(fb)"], half)
    fb_edges = fb_edges[fb_edges > fb - 1e-9]
    osc_edges = measure.crossings(t, table["v(xcore.osc)"], half)
    counts = [int(np.sum((osc_edges > low) & (osc_edges <= high))) for low, high in zip(fb_edges[:-1], fb_edges[1:])]
    per_cycle = [int(np.sum((fb_edges > edge - 0.5 * period) & (fb_edges <= edge + 0.5 * period))) for edge in ref_edges[:CYCLES]]
    faults = loop.count_faults(counts, per_cycle, args.ratio, CYCLES)
    if len(ref_edges) < CYCLES:
        raise SystemExit(f"loop: the ten-cycle run shows {len(ref_edges)} reference edges, {CYCLES} needed")

    # Read C1 clear of the pulses, over three late cycles and three early ones
    zero = table["v(xcore.xfilter.zero)"]

    def c1_before(edge):
        return float(np.interp(edge - 2e-9, t, zero))
    late = c1_before(ref_edges[3]) - c1_before(min(first, fb))
    early = c1_before(ref_edges[LATE_CYCLES + 3]) - c1_before(ref_edges[LATE_CYCLES])
    faults += loop.correction_faults(late, early)
    delays = [osc_edges[osc_edges < edge][-1] for edge in fb_edges if np.any(osc_edges < edge)]
    delay = float(np.median(fb_edges[-len(delays):] - np.array(delays)))
    log(f"osc edges a feedback period {sorted(set(counts))}, C1 moved {late * 1e3:+.3f} mV with the reference late "
        f"and {early * 1e3:+.3f} mV early in three cycles each, osc-to-fb delay {delay * 1e12:.0f} ps")
    return {"faults": faults, "late_mv": late * 1e3, "early_mv": early * 1e3, "delay": delay, "cpu": cpu, "vctrl": vctrl,
            "power": measure.average_power(t, table["i(vsupply)"], setting.vdd, ref_edges[1], ref_edges[-1])}


LOAD_DECK = """
vfilter alone 0 dc 0.6 ac 1
xalone alone 0 canlume_filter
vsupply vdd 0 {vdd}
vcontrol vctrl 0 dc 0.6 ac 1
rpd pd 0 1k
rpreset preset 0 1k
renable enable 0 1k
rref ref 0 1k
rfb fb 0 1k
xbias vdd 0 pd ib_pump ib_amp ib_cmp ib_osc canlume_bias
xpfd vdd 0 ref fb enable up upb dn dnb late early canlume_pfd
xpump vdd 0 up upb dn dnb ib_pump ib_amp preset vmid vctrl canlume_pump
xfilter vctrl 0 canlume_filter
xwindow vdd 0 pd vctrl ib_cmp vmid hi lo canlume_window
.control
ac lin 1 1meg 1meg
let alone_im = imag(-i(vfilter))
let blocks_im = imag(-i(vcontrol))
echo "alone_im = $&alone_im"
echo "blocks_im = $&blocks_im"
.endc
"""


def oscillator_input(setting, params):
    """Capacitance on vctrl that the settling run's chain leaves out: the model's total less the settling run's own."""
    text = setting.simulate(setting.deck("settling_load", "Load on vctrl of the settling run's blocks", LOAD_DECK), 10)
    found = {name: float(value) for name, value in re.findall(r"(?m)^(alone_im|blocks_im) = (\S+)$", text)}
    if set(found) != {"alone_im", "blocks_im"}:
        raise SystemExit("loop: the load deck printed no alone_im or blocks_im")
    own = params.source["c2"] + (found["blocks_im"] - found["alone_im"]) / (2 * math.pi * 1e6)
    missing = params.c_vctrl - own
    if not 0 < missing < params.c_vctrl:
        raise SystemExit(f"loop: the settling run's blocks load vctrl with {own * 1e15:.0f} fF "
                         f"against {params.c_vctrl * 1e15:.0f} fF in the whole core")
    return missing


def vtoi_pole(params, vctrl):
    """The V-to-I pole at vctrl, interpolated between the measured points."""
    return float(np.interp(vctrl, params.vtoi_vctrl, params.vtoi_pole))


def settling_run(setting, args, vctrl, slope, curve, delay, params):
    """Settling run with the behavioural oscillator and dividers fitted at this corner."""
    pole = vtoi_pole(params, vctrl)
    c_input = oscillator_input(setting, params)
    log(f"settling run's chain: V-to-I pole {pole / 1e6:.1f} MHz, {c_input * 1e15:.0f} fF on vctrl for the oscillator")

    # Find the chain's Vctrl on the target and the feedback phase there
    def prerun(volts):
        return settling_deck(setting, curve, delay, args.ratio, volts, [], PRERUN, 1.0, pole, c_input)
    vctrl, fb = tuned_prerun(setting, prerun, vctrl, slope, args.ratio * FREF, "v(osc)", "settling_prerun")

    # Run the deck
    rises = reference_edges(fb, args.stop, args.step_at, STEP)
    text = settling_deck(setting, curve, delay, args.ratio, vctrl, rises, args.stop, fb - 5e-9, pole, c_input)
    cpu = timed(setting, setting.deck("settling", "Settling run, behavioural oscillator and dividers", text), 120)
    log(f"settling run took {cpu:.0f} s of CPU")
    figures = loop_figures(setting, args.ratio, args.step_at, "v(osc)", "v(xfilter.zero)")
    figures.update(cpu=cpu, run="settling run", vctrl_start=vctrl)
    return figures


def compare(params, ratio, code, figures):
    """The model's response to the same step from the run's own state, against the run's."""
    state, cycles = figures["state"], figures["cycles"]

    # Hand the model the run's distance from its own static phase, placed on the model's static phase
    # The static phases differ, so the run's raw phase would add a step that the run never took
    vctrl, vzero = state["vctrl"], state["vzero"]
    _, resting = model.loop.step_response(params, ratio, code, vctrl, vzero, 0.0, 0.0, cycles)
    static = float(np.mean(resting[-10:]))
    phase = state["phase"] - figures["static"] + static
    times, at_lock = model.loop.step_response(params, ratio, code, vctrl, vzero, phase, STEP, cycles)
    at_lock = at_lock - float(np.mean(at_lock[-10:]))

    # Start C1 as far from the model's lock as the run's C1 is from its end, for the same reason
    # step_response() puts C1 on the model's lock, which drops what the run has left to settle at the step. The whole
    # deck starts from the logic's preset, so its C1 is still a millivolt or so from its end when the step falls.
    lock = model.lock_vctrl(params, code, ratio * params.fref, near=vzero)
    offset = vzero - state["vzero_end"]
    start = lock + offset
    errors = sampled_run(params, ratio, code, start, start + vctrl - vzero, phase - STEP, cycles)
    deviation = errors - float(np.mean(errors[-10:]))
    peak, settle = measure.settling(times, deviation, SETTLED, 0.0)
    at_lock_settle = measure.settling(times, at_lock, SETTLED, 0.0)[1]
    log(f"model with C1 on its lock instead, {offset * 1e3:+.2f} mV from the run's: overshoot "
        f"{loop.overshoot(at_lock) * 1e12:.1f} ps, settling "
        + (f"{at_lock_settle * 1e9:.1f} ns" if at_lock_settle is not None else "never"))
    return {"peak": peak, "overshoot": loop.overshoot(deviation), "settle": settle, "static": static,
            "response": (times, deviation), "c1_offset": offset, "overshoot_at_lock": loop.overshoot(at_lock)}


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

    log(f"model started from the {run}'s state {state['origin'] * 1e9:.1f} ns in: Vctrl {state['vctrl']:.4f} V, "
        f"C1 {state['vzero']:.4f} V, fb {state['phase'] * 1e12:+.1f} ps from ref "
        f"({(state['phase'] - figures['static']) * 1e12:+.1f} ps from the run's static phase)")
    log(f"overshoot {figures['overshoot'] * 1e12:.1f} ps ({run}), {result['overshoot'] * 1e12:.1f} ps (model)")
    print(f"step_overshoot_ps = {figures['overshoot'] * 1e12:.1f}")
    print(f"model_overshoot_ps = {result['overshoot'] * 1e12:.1f}")
    print(f"model_peak_ps = {result['peak'] * 1e12:.1f}")
    print(f"model_static_ps = {result['static'] * 1e12:.2f}")
    print(f"model_c1_offset_mv = {result['c1_offset'] * 1e3:.3f}")
    print(f"model_overshoot_at_lock_ps = {result['overshoot_at_lock'] * 1e12:.1f}")
    complete = True
    if figures["overshoot"] > 0:
        print(f"peak_error_pct = {percent(result['overshoot'], figures['overshoot']):.1f}")
    else:
        log(f"the {run} does not overshoot, so peak_error_pct has no base")
        complete = False
    if result["settle"] is None:
        log("the model's phase error never stays within 20 ps")
        complete = False
    else:
        log(f"settling {result['settle'] * 1e9:.1f} ns (model)")
        print(f"model_settle_ns = {result['settle'] * 1e9:.1f}")
        if figures["settle"]:
            print(f"settle_error_pct = {percent(result['settle'], figures['settle']):.1f}")
        else:
            complete = False
    return complete


def record(setting, args, code, vctrl, figures):
    """Keep what --compare-only needs beside the run's wave."""
    data = {"corner": setting.corner, "ratio": args.ratio, "band": code, "vctrl": vctrl,
            "step_at": args.step_at, "run": figures["run"]}
    (setting.folder / RUN).write_text(json.dumps(data, indent=1) + "\n")
    if figures.get("params") is not None:
        figures["params"].to_json(setting.folder / "model_parameters.json")


def main():
    parser = argparse.ArgumentParser(description="Whole PLL loop at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--behavioural", default="", help="comma list of blocks to take from bench/behavioural")
    parser.add_argument("--ratio", type=int, default=18, choices=sorted(RATIOS))
    parser.add_argument("--stop", type=float, help="end of the run, 1.6 us after the step by default")
    parser.add_argument("--step-at", type=float, help="time of the 1 ns reference step, by method by default")
    parser.add_argument("--folder", help="run folder, build/loop/CORNER by default")
    parser.add_argument("--method", choices=["whole", "split"], help="whole deck, or the settling and ten-cycle runs")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2],
                        help="ngspice runs at once in the block characterisation")
    parser.add_argument("--logic", default=str(ROOT / "rtl"), help="folder of the logic's sources for the whole deck")
    parser.add_argument("--no-compare", dest="compare", action="store_false", help="leave out the model")
    parser.add_argument("--compare-only", action="store_true", help="compare the model with the run already in the folder")
    args = parser.parse_args()
    setting = Setting("loop", args.corner, args.folder, args.behavioural)
    if args.compare_only:
        return compare_only(setting, args)
    method = args.method or METHOD.get(setting.corner, "whole")
    if method == "split" and setting.behavioural:
        raise SystemExit("loop: the two-run method takes its oscillator and dividers from the transistor benches")
    if args.step_at is None:
        args.step_at = STEP_AT[method]
    if args.stop is None:
        args.stop = args.step_at + AFTER_STEP
    if setting.behavioural:
        args.compare = False
    target = args.ratio * FREF
    started = time.time()
    log(f"corner {setting.corner}, {target / 1e6:.0f} MHz, "
        + (f"behavioural blocks {','.join(setting.behavioural)}" if setting.behavioural else "transistor netlists")
        + f", {'whole deck' if method == 'whole' else 'ten-cycle run and settling run'}")

    # Take the operating point from the corner's tuning table
    table, table_cpu = None, 0.0
    if "vco" in setting.behavioural:
        code, vctrl, slope, curve = 0, 0.6, 600e6, None
    else:
        table, table_cpu = tuning_table(setting)
        code, vctrl, slope, curve = operating_point(table, target)
    log(f"start at band {code}, Vctrl {vctrl:.4f} V from the tuning table, Kvco {slope / 1e6:.0f} MHz/V")
    print(f"band = {code}")
    print(f"kvco_mhz_per_v = {slope / 1e6:.1f}")

    if method == "whole":
        figures = whole_run(setting, args, code, vctrl, slope, table)
        log("lock error, spur, static phase, power and the step response come from the whole deck")
        print(f"cpu_s = {figures['cpu']:.0f}")
    else:
        with new_pool() as pool:
            params, model_cpu = start_characterise(pool, setting, args.jobs, [table]).result()
        cycles = ten_cycle_run(setting, args, code, vctrl, slope)
        print(f"cycles_late_c1_mv = {cycles['late_mv']:.3f}")
        print(f"cycles_early_c1_mv = {cycles['early_mv']:.3f}")
        print(f"divider_delay_ps = {cycles['delay'] * 1e12:.0f}")
        print(f"cycles_cpu_s = {cycles['cpu']:.0f}")
        if cycles["faults"]:
            for fault in cycles["faults"]:
                log(f"ten-cycle run: {fault}")
            raise SystemExit("loop: the ten-cycle transistor run shows a wrong count or correction, so no lock figure is given")
        log("ten-cycle run: every feedback period counts right, and C1 moves against the reference's offset")
        figures = settling_run(setting, args, vctrl, slope, curve, cycles["delay"], params)
        figures.update(power=cycles["power"], params=params, model_cpu=model_cpu)
        log("lock error, spur, static phase and the step response come from the settling run, "
            "with behavioural oscillator and dividers fitted at this corner; power comes from the ten-cycle transistor run")
        print(f"settling_cpu_s = {figures['cpu']:.0f}")
    if figures["model_cpu"] is not None:
        print(f"characterise_cpu_s = {figures['model_cpu'] + table_cpu:.0f}")
    vctrl = figures["vctrl_start"]
    print(f"vctrl_start_v = {vctrl:.4f}")
    record(setting, args, code, vctrl, figures)

    print(f"vctrl_end_v = {figures['vctrl_end']:.4f}")
    print(f"lock_error_ps = {figures['lock'] * 1e12:.2f}")
    print(f"spur_dbc = {figures['spur']:.1f}")
    # The row bounds the size of the static phase error; the sign says which edge leads
    print(f"static_phase_ps = {abs(figures['static']) * 1e12:.2f}")
    print(f"fb_late_ps = {figures['static'] * 1e12:.2f}")
    print(f"power_mw = {figures['power'] * 1e3:.3f}")
    complete = step_figures(figures)
    if args.compare and figures.get("params") is None:
        complete = False
    elif args.compare:
        complete &= report_comparison(setting, figures, compare(figures["params"], args.ratio, code, figures))
    log(f"done in {time.time() - started:.0f} s")
    return 0 if complete else 1


def step_figures(figures):
    """Print the run's own step response, and return False when it never settles."""
    log(f"step response from the {figures['run']}")
    print(f"step_peak_ps = {figures['peak'] * 1e12:.1f}")
    if figures["settle"] is None:
        log("the phase error after the step never stays within 20 ps")
        return False
    print(f"step_settle_ns = {figures['settle'] * 1e9:.1f}")
    return True


def compare_only(setting, args):
    """Compare the model with a finished run in the folder, characterising the blocks again unless they are kept."""
    kept = json.loads((setting.folder / RUN).read_text())
    if kept["corner"] != setting.corner:
        raise SystemExit(f"loop: the run in {setting.folder} is at {kept['corner']}, not {setting.corner}")

    stored = setting.folder / "model_parameters.json"
    if stored.is_file():
        params = model.Parameters.from_json(stored)
        log(f"model parameters from {stored.name}")
    else:
        with new_pool() as pool:
            params, model_cpu = start_characterise(pool, setting, args.jobs).result()
        params.to_json(stored)
        print(f"characterise_cpu_s = {model_cpu:.0f}")
    output = "v(clk_out)" if kept["run"] == "whole deck" else "v(osc)"
    zero = "v(xcore.xfilter.zero)" if kept["run"] == "whole deck" else "v(xfilter.zero)"
    figures = loop_figures(setting, kept["ratio"], kept["step_at"], output, zero)
    figures["run"] = kept["run"]
    complete = step_figures(figures)
    complete &= report_comparison(setting, figures, compare(params, kept["ratio"], kept["band"], figures))
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
