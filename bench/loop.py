#!/usr/bin/env python3
"""Whole-loop bench"""

import argparse
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402
import rundeck  # noqa: E402
from setting import Setting  # noqa: E402

FREF = 50e6
RATIOS = {12: "0 0", 14: "0 1", 16: "1 0", 18: "1 1"}
BAND_BITS = 5
PRERUN = 100e-9
PRERUN_EDGE = 60e-9
# Input capacitance of the V-to-I amplifier on vctrl, left out with the behavioural oscillator
VCO_INPUT_F = "100f"


def log(message):
    print(f"loop: {message}", flush=True)


def level_sources(pins, levels, vdd):
    """Static control inputs as sources through 1 kohm."""
    lines = []
    for pin, level in zip(pins, levels):
        lines.append(f"v{pin}src {pin}src 0 {vdd * level:g}")
        lines.append(f"r{pin} {pin}src {pin} 1k")
    return "\n".join(lines)


def band_bits(code):
    return [(code >> bit) & 1 for bit in reversed(range(BAND_BITS))]


def oscillator_edges(setting, name, title, drives, stop):
    """Run the oscillator alone with its bias cell and a divider-like load, and return its rising edges."""
    pins = " ".join(f"band{bit}" for bit in reversed(range(BAND_BITS)))
    body = f"""
vsupply vdd 0 {setting.vdd}
rctrl vctrlsrc vctrl 1k
{drives}
xbias vdd 0 pd ib_pump ib_amp ib_cmp ib_osc canlume_bias
xvco vdd 0 pd settle vctrl ib_osc ib_amp {pins} osc canlume_vco
xload half osc vdd 0 sg13g2_inv_1
.control
set wr_singlescale
set wr_vecnames
tran 20p {stop:.4e} 0 20p
wrdata {name}.txt v(osc)
.endc
"""
    setting.simulate(setting.deck(name, title, body), 20)
    table = measure.read_table(setting.folder / f"{name}.txt")
    return measure.crossings(table["scale"], table["v(osc)"], setting.vdd / 2)


def oscillator_point(setting, target):
    """Band and Vctrl that put the oscillator on the target, from two short runs of the oscillator alone."""
    vdd = setting.vdd
    bands = np.arange(2 ** BAND_BITS)
    segment = 24e-9
    pins = [f"band{bit}" for bit in reversed(range(BAND_BITS))]

    # Step every band at mid-window
    drives = ["vctrlsrc vctrlsrc 0 0.6", level_sources(["pd", "settle"], [0, 0], vdd)]
    for index, pin in enumerate(pins):
        weight = 2 ** (BAND_BITS - 1 - index)
        points = ["0 0"]
        for code in bands:
            level = vdd * ((code // weight) & 1)
            start = code * segment
            points.append(f"{start + 0.1e-9:.4e} {level:g} {start + segment:.4e} {level:g}")
        drives.append(f"v{pin}src {pin}src 0 pwl({' '.join(points)})")
        drives.append(f"r{pin} {pin}src {pin} 1k")
    edges = oscillator_edges(setting, "bands", "Oscillator bands at mid-window", "\n".join(drives), len(bands) * segment)
    at_mid = np.array([measure.window_frequency(edges, code * segment + 10e-9, (code + 1) * segment) for code in bands])
    code = int(np.argmin(abs(at_mid - target)))
    log(f"band {code} runs at {at_mid[code] / 1e6:.1f} MHz with Vctrl at 0.6 V")

    # Step Vctrl through the window in that band
    volts = [0.45, 0.525, 0.6, 0.675, 0.75]
    hold = 60e-9
    points = " ".join(f"{index * hold + 0.2e-9:.4e} {volt} {(index + 1) * hold:.4e} {volt}" for index, volt in enumerate(volts))
    drives = f"vctrlsrc vctrlsrc 0 pwl(0 {volts[0]} {points})\n" + level_sources(["pd", "settle"] + pins, [0, 0] + band_bits(code), vdd)
    edges = oscillator_edges(setting, "tuning", "Oscillator tuning in one band", drives, len(volts) * hold)
    freq = np.array([measure.window_frequency(edges, index * hold + 25e-9, (index + 1) * hold) for index in range(len(volts))])
    log("tuning " + ", ".join(f"{volt} V {value / 1e6:.1f} MHz" for volt, value in zip(volts, freq)))
    if not freq.min() <= target <= freq.max():
        raise SystemExit(f"loop: band {code} does not reach {target / 1e6:.0f} MHz inside 0.45 to 0.75 V")
    fine = np.linspace(volts[0], volts[-1], 3001)
    curve = np.polyval(np.polyfit(volts, freq, 2), fine)
    vctrl = float(fine[np.argmin(abs(curve - target))])
    slope = measure.kvco(np.array(volts), freq, vctrl)
    return code, vctrl, slope, (volts, freq)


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


def reference_path(rises, stop, vdd):
    """Reference through 1 kohm and two kit inverters, so the PFD sees real edges."""
    return f"""{reference_source(rises, stop, vdd)}
rref refsrc refin 1k
xrefa refn refin vdd 0 sg13g2_inv_1
xrefb ref refn vdd 0 sg13g2_inv_2"""


def whole_deck(setting, code, vctrl, ratio, rises, stop, enable_at, maxstep, saved):
    """The whole loop on transistors with its bench and the 200 fF load."""
    pins = " ".join(f"band{bit}" for bit in reversed(range(BAND_BITS)))
    return f"""
.include "{ROOT / 'netlist' / 'canlume_core.spice'}"
vsupply vdd 0 {setting.vdd}
{reference_path(rises, stop, setting.vdd)}
{control_sources(setting, code, ratio, enable_at)}
xcore vdd 0 ref pd settle preset enable gate_enable rst_n ratio1 ratio0 {pins}
+ clk_out fb late early hi lo vctrl canlume_core
cload clk_out 0 200f
.ic v(vctrl)={vctrl:.4f} v(xcore.xfilter.zero)={vctrl:.4f}
.save {saved}
.control
set wr_singlescale
set wr_vecnames
tran {maxstep:.3e} {stop:.4e} 0 {maxstep:.3e}
wrdata loop_wave.txt {saved}
rusage traniter tranpoints trantime
.endc
"""


def settling_deck(setting, curve, delay, ratio, vctrl, rises, stop, enable_at):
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
    ratio_levels = RATIOS[ratio].split()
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
xchain vctrl osc fb canlume_chain {table} ratio={ratio // 2} delay={delay:.4e} vhigh={vdd}
* input loads of the oscillator and the dividers that the behavioural chain leaves out
cvco vctrl 0 {VCO_INPUT_F}
cfb fb 0 15f
.ic v(vctrl)={vctrl:.4f} v(xfilter.zero)={vctrl:.4f}
.save v(ref) v(fb) v(osc) v(vctrl) i(vsupply)
.control
set wr_singlescale
set wr_vecnames
tran 20p {stop:.4e} 0 200p
wrdata loop_wave.txt v(ref) v(fb) v(osc) v(vctrl) i(vsupply)
rusage traniter tranpoints trantime
.endc
"""


def feedback_phase(setting, deck_text, name, title):
    """Run the deck with the PFD disabled and return the first feedback edge after the bias wait."""
    setting.simulate(setting.deck(name, title, deck_text), 60)
    table = measure.read_table(setting.folder / "loop_wave.txt")
    fb = measure.crossings(table["scale"], table["v(fb)"], setting.vdd / 2)
    fb = fb[fb > PRERUN_EDGE]
    if len(fb) < 1:
        raise SystemExit(f"loop: the feedback divider gave no edge after {PRERUN_EDGE * 1e9:.0f} ns in the pre-run")
    return fb[0]


def loop_figures(setting, ratio, first, step_at, output):
    """Figures of a run that locked and took the reference step."""
    table = measure.read_table(setting.folder / "loop_wave.txt")
    t = table["scale"]
    half = setting.vdd / 2
    ref_edges = measure.crossings(t, table["v(ref)"], half)
    fb_edges = measure.crossings(t, table["v(fb)"], half)
    out_edges = measure.crossings(t, table[output], half)
    ref_edges = ref_edges[ref_edges > first - 1e-9]
    static = measure.static_phase(ref_edges, fb_edges, cycles=10)
    times, errors = measure.phase_error_series(ref_edges, fb_edges)
    after = times >= step_at
    peak, settle = measure.settling(times[after] - step_at, errors[after] - static, 20e-12, 0.0)
    tail = ref_edges[-11]
    return {
        "lock": measure.lock_error(ref_edges, out_edges, ratio, cycles=10),
        "spur": measure.spur_dbc(ref_edges, out_edges, ratio, cycles=10),
        "static": static,
        "power": measure.average_power(t, table["i(vsupply)"], setting.vdd, tail, ref_edges[-1]),
        "peak": peak,
        "settle": settle,
        "vctrl_end": float(np.mean(table["v(vctrl)"][t > tail])),
    }


def cpu_seconds(function, *args):
    """CPU time of the simulator runs that a call makes."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = function(*args)
    return result, resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before


def whole_run(setting, args, code, vctrl):
    """The whole loop on transistors: pull in from 1 ns, step by 1 ns at step_at, end at stop."""
    saved = "v(ref) v(fb) v(clk_out) v(vctrl) i(vsupply)"
    maxstep = 1 / (args.ratio * FREF * 50)

    # Find the feedback phase
    text = whole_deck(setting, code, vctrl, args.ratio, [], PRERUN, 1.0, maxstep, saved)
    fb = feedback_phase(setting, text, "prerun", "Whole loop, feedback phase with the PFD disabled")
    first = fb + 1e-9
    log(f"feedback edge at {fb * 1e9:.3f} ns, reference set 1 ns late at {first * 1e9:.3f} ns")

    # Run the loop
    rises = reference_edges(first, args.stop, args.step_at, 1e-9)
    text = whole_deck(setting, code, vctrl, args.ratio, rises, args.stop, fb - 5e-9, maxstep, saved)
    _, cpu = cpu_seconds(setting.simulate, setting.deck("loop", "Whole loop on transistors", text), 180)
    log(f"whole run took {cpu:.0f} s of CPU")
    figures = loop_figures(setting, args.ratio, first, args.step_at, "v(clk_out)")
    figures["cpu"] = cpu
    return figures


def ten_cycle_run(setting, args, code, vctrl):
    """Ten reference cycles on transistors started in lock with the reference 0.3 ns late."""
    saved = "v(ref) v(fb) v(xcore.osc) v(clk_out) v(vctrl) i(vsupply)"
    maxstep = 1 / (args.ratio * FREF * 50)
    text = whole_deck(setting, code, vctrl, args.ratio, [], PRERUN, 1.0, maxstep, saved)
    fb = feedback_phase(setting, text, "prerun", "Whole loop, feedback phase with the PFD disabled")
    first = fb + 0.3e-9
    stop = first + 10.5 / FREF
    rises = reference_edges(first, stop, 1.0, 0.0)
    text = whole_deck(setting, code, vctrl, args.ratio, rises, stop, fb - 5e-9, maxstep, saved)
    _, cpu = cpu_seconds(setting.simulate, setting.deck("cycles", "Ten reference cycles on transistors", text), 60)
    log(f"ten-cycle run took {cpu:.0f} s of CPU")

    # Count and correction
    table = measure.read_table(setting.folder / "loop_wave.txt")
    t = table["scale"]
    half = setting.vdd / 2
    ref_edges = measure.crossings(t, table["v(ref)"], half)
    ref_edges = ref_edges[ref_edges > first - 1e-9]
    fb_edges = measure.crossings(t, table["v(fb)"], half)
    osc_edges = measure.crossings(t, table["v(xcore.osc)"], half)
    fb_edges = fb_edges[fb_edges > fb - 1e-9]
    counts = [int(np.sum((osc_edges > low) & (osc_edges <= high))) for low, high in zip(fb_edges[:-1], fb_edges[1:])]
    per_cycle = [int(np.sum((fb_edges > low - 0.5 / FREF) & (fb_edges <= low + 0.5 / FREF))) for low in ref_edges[:10]]
    count_ok = len(counts) >= 10 and all(count == args.ratio for count in counts) and all(count == 1 for count in per_cycle)
    vctrl_wave = table["v(vctrl)"]
    start = float(np.interp(first - 1e-9, t, vctrl_wave))
    after = float(np.interp(ref_edges[3], t, vctrl_wave))
    # The reference is late, so the loop must slow the oscillator: Vctrl falls
    correction_ok = after < start
    delays = [osc_edges[osc_edges < edge][-1] for edge in fb_edges if np.any(osc_edges < edge)]
    delay = float(np.median(fb_edges[-len(delays):] - np.array(delays)))
    power = measure.average_power(t, table["i(vsupply)"], setting.vdd, ref_edges[1], ref_edges[-1])
    log(f"osc edges a feedback period {sorted(set(counts))}, Vctrl {start:.4f} V to {after:.4f} V after three cycles, "
        f"osc-to-fb delay {delay * 1e12:.0f} ps")
    return {"count_ok": count_ok, "correction_ok": correction_ok, "delay": delay, "power": power, "cpu": cpu,
            "vctrl_step_mv": (after - start) * 1e3}


def settling_run(setting, args, vctrl, curve, delay):
    """Settling run with the behavioural oscillator and dividers fitted at this corner."""
    text = settling_deck(setting, curve, delay, args.ratio, vctrl, [], PRERUN, 1.0)
    fb = feedback_phase(setting, text, "settling_prerun", "Settling run, feedback phase with the PFD disabled")
    first = fb + 1e-9
    rises = reference_edges(first, args.stop, args.step_at, 1e-9)
    text = settling_deck(setting, curve, delay, args.ratio, vctrl, rises, args.stop, fb - 5e-9)
    _, cpu = cpu_seconds(setting.simulate, setting.deck("settling", "Settling run, behavioural oscillator and dividers", text), 120)
    log(f"settling run took {cpu:.0f} s of CPU")
    figures = loop_figures(setting, args.ratio, first, args.step_at, "v(osc)")
    figures["cpu"] = cpu
    return figures


def main():
    parser = argparse.ArgumentParser(description="Whole PLL loop at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--behavioural", default="", help="comma list of blocks to take from bench/behavioural")
    parser.add_argument("--ratio", type=int, default=18, choices=sorted(RATIOS))
    parser.add_argument("--stop", type=float, default=2.4e-6)
    parser.add_argument("--step-at", type=float, default=0.8e-6)
    parser.add_argument("--folder", help="run folder, build/loop/CORNER by default")
    parser.add_argument("--method", choices=["whole", "split"], help="whole deck, or the settling and ten-cycle runs")
    args = parser.parse_args()
    setting = Setting("loop", args.corner, args.folder, args.behavioural)
    method = args.method or ("whole" if setting.corner == "tt" else "split")
    if method == "split" and setting.behavioural:
        raise SystemExit("loop: the two-run method takes its oscillator and dividers from the transistor benches")
    target = args.ratio * FREF
    started = time.time()
    log(f"corner {setting.corner}, {target / 1e6:.0f} MHz, "
        + (f"behavioural blocks {','.join(setting.behavioural)}" if setting.behavioural else "transistor netlists")
        + f", {'whole deck' if method == 'whole' else 'settling run and ten-cycle run'}")

    # Find the oscillator's operating point
    if "vco" in setting.behavioural:
        code, vctrl, slope = 0, 0.6, 600e6
    else:
        code, vctrl, slope, curve = oscillator_point(setting, target)
    log(f"start at band {code}, Vctrl {vctrl:.4f} V, Kvco {slope / 1e6:.0f} MHz/V")
    print(f"band = {code}")
    print(f"vctrl_start_v = {vctrl:.4f}")
    print(f"kvco_mhz_per_v = {slope / 1e6:.1f}")

    if method == "whole":
        figures = whole_run(setting, args, code, vctrl)
        log("lock error, spur, static phase, power and the step response come from the whole deck")
        print(f"cpu_s = {figures['cpu']:.0f}")
    else:
        cycles = ten_cycle_run(setting, args, code, vctrl)
        print(f"cycles_count_ok = {int(cycles['count_ok'])}")
        print(f"cycles_correction_ok = {int(cycles['correction_ok'])}")
        print(f"cycles_vctrl_step_mv = {cycles['vctrl_step_mv']:.3f}")
        print(f"divider_delay_ps = {cycles['delay'] * 1e12:.0f}")
        print(f"cycles_cpu_s = {cycles['cpu']:.0f}")
        figures = settling_run(setting, args, vctrl, curve, cycles["delay"])
        figures["power"] = cycles["power"]
        log("lock error, spur, static phase and the step response come from the settling run, "
            "with behavioural oscillator and dividers fitted at this corner; power comes from the ten-cycle transistor run")
        print(f"settling_cpu_s = {figures['cpu']:.0f}")

    print(f"vctrl_end_v = {figures['vctrl_end']:.4f}")
    print(f"lock_error_ps = {figures['lock'] * 1e12:.2f}")
    print(f"spur_dbc = {figures['spur']:.1f}")
    # The row bounds the size of the static phase error; the sign says which edge leads
    print(f"static_phase_ps = {abs(figures['static']) * 1e12:.2f}")
    print(f"fb_late_ps = {figures['static'] * 1e12:.2f}")
    print(f"power_mw = {figures['power'] * 1e3:.3f}")
    print(f"step_peak_ps = {figures['peak'] * 1e12:.1f}")
    if figures["settle"] is None:
        log("the phase error after the step never stays within 20 ps")
    else:
        print(f"step_settle_ns = {figures['settle'] * 1e9:.1f}")
    log(f"done in {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
