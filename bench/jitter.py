#!/usr/bin/env python3
"""Jitter estimate"""

import argparse
import importlib.util
import json
import math
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# Put the root ahead of bench/, whose model.py would hide the model package
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
import model  # noqa: E402
import model.noise as noise  # noqa: E402
import rundeck  # noqa: E402
from measure.raw import read_raw  # noqa: E402
from setting import Setting, level_sources  # noqa: E402

BAND_BITS = 5
BANDS = 1 << BAND_BITS
NODES = ("ring1", "ring2", "ring3")
STEPS = 200
WARMUP = 20e-9

# Kick plan
# A 5 fC kick is about 1 % of a ring node's charge swing, small enough to stay linear,
# and moves the edges by up to 3 ps against a fit residual near 15 fs.
KICKS_PER_NODE = 10
SPACING = 4
CHARGE = 5e-15
KICK_EDGE = 2e-12
KICK_FLAT = 6e-12

# Edge fit: skip two cycles after each kick, follow the bias's slow drift with a cubic, start eight cycles ahead
SETTLE = 2
DRIFT = 3
LEAD = 8

# Noise analyses and the integration band
BIAS_POINTS = 16
SWEEP = "dec 5 1e3 1e9"
LOW, HIGH = 10e3, 25e6
GRID = np.logspace(3, 8, 101)

# Group the devices at the oscillator input by instance path
INPUT_GROUPS = (
    ("filter_resistor", ("xfilter.xr1.",)),
    ("vtoi_amplifier", ("xvco.xamp.",)),
    ("vtoi_sense", ("xvco.xsense.",)),
    ("fixed_current", ("xvco.xrf.", "xvco.xmsw.", "xvco.xmcf.", "xvco.xmf.", "xvco.xmfd.", "xvco.xmrf.")),
    ("bias_cell", ("xbias.",)),
)


def log(message):
    print(f"jitter: {message}", flush=True)


def lock_point(params, ratio):
    """Band, Vctrl and Kvco of the rate at the corner's own temperature: the serving band that locks nearest 0.6 V."""
    target = ratio * params.fref
    bands = model.serving_bands(params, target)
    if not bands:
        raise SystemExit(f"jitter: no band reaches {target / 1e6:.0f} MHz inside the window")
    band = min(bands, key=lambda code: abs(model.lock_vctrl(params, code, target) - 0.6))

    # A band at the table's edge may have a better neighbour outside it
    codes = params.codes
    if band in (codes[0], codes[-1]) and 0 < band < BANDS - 1:
        raise SystemExit(f"jitter: band {band} locks nearest 0.6 V but lies at the edge of the table's bands "
                         f"{codes[0]} to {codes[-1]}, so a band outside it may lock nearer")
    vctrl = model.lock_vctrl(params, band, target)
    return band, vctrl, model.kvco(params, band, vctrl)


def oscillator_body(setting, band, vctrl_line, loaded=True):
    """The oscillator with its bias cell, loaded by the divider and the clock gate as in the core.

    The noise decks hold the ring nodes, so the logic behind the squarer
    changes nothing there, and they take its input capacitance alone.
    """
    load = """xdiv2 vdd 0 pd osc half canlume_div2
xgate vdd 0 pd settle osc enable rst_n gated canlume_clkgate
xwireosc osc 0 cparasitic c=15f
xwirehalf half 0 cparasitic c=8f
xwiregated gated 0 cparasitic c=10f"""
    bits = [(band >> bit) & 1 for bit in reversed(range(BAND_BITS))]
    pins = [f"band{bit}" for bit in reversed(range(BAND_BITS))]
    return f"""
vsupply vdd 0 {setting.vdd}
{level_sources(["pd", "settle", "enable", "rst_n"] + pins, [0, 0, 0, 1] + bits, setting.vdd)}
{vctrl_line}
xbias vdd 0 pd ib_pump ib_amp ib_cmp ib_osc canlume_bias
xvco vdd 0 pd settle vctrl ib_osc ib_amp {" ".join(pins)} osc canlume_vco
{load if loaded else "xloadosc osc 0 cparasitic c=20f"}
xwireosc_bias ib_osc 0 cparasitic c=10f
xwireamp_bias ib_amp 0 cparasitic c=20f
"""


def transient(setting, name, band, vctrl, stop, step, kicks=""):
    """Run the ring from a stopped state and return its waveforms."""
    body = oscillator_body(setting, band, f"vctrlsrc vctrlsrc 0 {vctrl:.6f}\nrctrl vctrlsrc vctrl 1k") + f"""{kicks}
.ic v(xvco.ring1)=0
.control
set wr_singlescale
set wr_vecnames
tran {step:.4e} {stop:.5e} 0 {step:.4e}
wrdata {name}.txt v(osc) v(xvco.ring1) v(xvco.ring2) v(xvco.ring3) v(xvco.rail)
.endc
"""
    clear(setting, [f"{name}.txt"])
    setting.simulate(setting.deck(name, f"Ring {name}", body), 30)
    table = measure.read_table(setting.folder / f"{name}.txt")
    return {"time": table["scale"], "osc": table["v(osc)"], "rail": table["v(xvco.rail)"],
            **{node: table[f"v(xvco.{node})"] for node in NODES}}


def clear(setting, names):
    """Remove the outputs of an earlier run, so a run that writes nothing can never be read as this one."""
    for name in names:
        (setting.folder / name).unlink(missing_ok=True)


def rising(wave, name, level):
    return measure.crossings(wave["time"], wave[name], level, "rise")


def kick_sources(plan, current):
    """One PWL current source into each ring node, with a short trapezoid for each kick."""
    lines = []
    for node in NODES:
        points = ["0 0"]
        for target, moment, _ in plan:
            if target != node:
                continue
            half = KICK_FLAT / 2 + KICK_EDGE
            points.append(f"{moment - half:.6e} 0 {moment - KICK_FLAT / 2:.6e} {current:.6e} "
                          f"{moment + KICK_FLAT / 2:.6e} {current:.6e} {moment + half:.6e} 0")
        lines.append(f"ikick{node} 0 xvco.{node} pwl({' '.join(points)})")
    return "\n".join(lines)


def impulse_sensitivity(setting, band, vctrl, kvco, target):
    """Kick every ring node in one transient and return the ISF, the bias points and the free-running figures."""

    # Find the period and the node edges at 50 steps a cycle, trimming Vctrl once onto the target
    for attempt in range(2):
        warm = transient(setting, "ring_warmup", band, vctrl, WARMUP, 1 / (target * 50))
        osc_edges = rising(warm, "osc", setting.vdd / 2)
        if osc_edges.size < 11:
            raise SystemExit(f"jitter: the ring gave {osc_edges.size} edges in {WARMUP * 1e9:g} ns, so it does not run")
        period = float(np.median(np.diff(osc_edges[-10:])))
        error = 1 / period - target
        log(f"ring runs at {1 / period / 1e6:.2f} MHz in band {band} at {vctrl:.4f} V")
        if abs(error) < 1e-3 * target or attempt:
            break
        vctrl -= error / kvco
    tail = warm["time"] > WARMUP / 2
    levels = {node: (warm[node][tail].min() + warm[node][tail].max()) / 2 for node in NODES}
    last = {node: rising(warm, node, levels[node])[-1] for node in NODES}

    # Plan the kicks, interleaved over the nodes so that their own phases fill the cycle
    plan = []
    for index in range(KICKS_PER_NODE * len(NODES)):
        place = index % len(NODES)
        node = NODES[place]
        phase = (index // len(NODES) + place / len(NODES)) / KICKS_PER_NODE
        cycle = 2 + index * SPACING
        plan.append((node, last[node] + (cycle + phase) * period, phase))
    stop = plan[-1][1] + (SPACING + 1) * period
    current = CHARGE / (KICK_FLAT + KICK_EDGE)
    # Start the kick run like the warm-up. Its phases are measured afterwards, so the plan only has to spread them.
    wave = transient(setting, "ring_kicks", band, vctrl, stop, 1 / (target * STEPS), kick_sources(plan, current))

    # Read each kick's lasting shift from the output edges
    moments = np.array([moment for _, moment, _ in plan])
    osc_edges = rising(wave, "osc", setting.vdd / 2)
    osc_edges = osc_edges[osc_edges > moments[0] - LEAD * period]
    shifts, period, residual = noise.kick_shifts(osc_edges, moments, SETTLE, DRIFT)
    sensitivity = noise.isf(shifts, CHARGE, period)
    node_edges = {node: rising(wave, node, levels[node]) for node in NODES}
    phases = np.empty(len(plan))
    for node in NODES:
        chosen = np.array([target_node == node for target_node, _, _ in plan])
        phases[chosen] = noise.kick_phases(moments[chosen], node_edges[node], period)
    log(f"{len(plan)} kicks of {CHARGE * 1e15:g} fC, edge fit residual {residual * 1e15:.1f} fs, "
        f"shifts {abs(shifts).max() * 1e12:.3f} ps at most")

    # Check the ring's symmetry: each node's kicks against the other two nodes' curve
    names = np.array([node for node, _, _ in plan])
    spread = []
    for node in NODES:
        mine = names == node
        others = noise.periodic_interp(phases[~mine], sensitivity[~mine], phases[mine])
        spread.append(np.sqrt(np.mean((sensitivity[mine] - others) ** 2)))
    symmetry = float(max(spread) / np.sqrt(np.mean(sensitivity ** 2)))
    log(f"symmetry: each node's ISF departs from the other two nodes' by {symmetry * 100:.1f} % rms at most")

    # Take the bias points from the cycle before the first kick
    first = moments[0]
    start = node_edges["ring1"][node_edges["ring1"] < first - period][-1]
    moments_bias = start + np.arange(BIAS_POINTS) / BIAS_POINTS * period
    bias = []
    for moment in moments_bias:
        point = {node: float(np.interp(moment, wave["time"], wave[node])) for node in NODES}
        point["rail"] = float(np.interp(moment, wave["time"], wave["rail"]))
        for node in NODES:
            earlier = node_edges[node][node_edges[node] <= moment][-1]
            point[f"phase_{node}"] = float(((moment - earlier) / period) % 1.0)
        bias.append(point)
    rail = float(np.mean(wave["rail"][(wave["time"] > start) & (wave["time"] < start + period)]))
    return {"vctrl": vctrl, "period": period, "phases": phases.tolist(), "isf": sensitivity.tolist(), "nodes": names.tolist(),
            "residual_s": residual, "symmetry": symmetry, "bias": bias, "rail": rail}


def noise_control(runs):
    """Control lines for (output, file, sweep, setup lines) noise runs, writing each spectrum."""
    lines = [".control", "set filetype=ascii"]
    for index, (output, path, sweep, setup) in enumerate(runs):
        lines += setup
        lines.append(f"noise v({output}) vnoise {sweep} 1")
        lines.append(f"setplot noise{2 * index + 1}")
        lines.append(f"write {path}")
    lines.append(".endc")
    return "\n".join(lines)


def spectrum(path):
    """Frequency, total, flicker part of each device and the device totals of one noise run (densities squared)."""
    columns = read_raw(path)
    names = {name for name, _ in columns}
    frequency = next((values for name, values in columns if name == "frequency"), None)
    total = next((values for name, values in columns if name == "onoise_spectrum"), None)
    if frequency is None or total is None:
        raise SystemExit(f"jitter: {path} holds no noise spectrum")
    flicker = {}
    devices = {}
    for name, values in columns:
        if not name.startswith("onoise_") or name in ("onoise_spectrum",):
            continue
        owner, _, part = name.rpartition("_")
        if owner in names:
            if part in ("flicker", "1overf"):
                flicker[owner] = flicker.get(owner, 0) + values ** 2
        else:
            devices[name] = values ** 2
    if not devices:
        raise SystemExit(f"jitter: {path} holds no device contributions")
    if not np.allclose(sum(devices.values()), total ** 2, rtol=1e-3, atol=0):
        raise SystemExit(f"jitter: the device contributions in {path} do not add up to the total")
    return frequency, total ** 2, flicker, devices


def on_grid(frequency, density):
    """Log-log interpolation of a density onto GRID."""
    floor = np.maximum(density, 1e-300)
    return np.exp(np.interp(np.log(GRID), np.log(frequency), np.log(floor)))


def ring_noise(setting, band, vctrl, bias, f0):
    """White density at f0 of each ring node at each bias point, and each device's flicker density there on GRID."""
    holds = [f"vhold{node} xvco.{node} 0 dc {bias[0][node]:.6f}" for node in NODES]
    holds.append(f"vholdrail xvco.rail 0 dc {bias[0]['rail']:.6f}")
    holds += [f"hsense{node} sense{node} 0 vhold{node} 1" for node in NODES]
    runs = []
    for index, point in enumerate(bias):
        setup = [f"alter vhold{node} dc={point[node]:.6f}" for node in NODES] + [f"alter vholdrail dc={point['rail']:.6f}"]
        for node in NODES:
            runs.append((f"sense{node}", f"ring_{index:02d}_{node}.raw", SWEEP, setup))
            setup = []
    body = oscillator_body(setting, band, f"vctrlsrc vctrl 0 {vctrl:.6f}", loaded=False) + "\n".join(holds) + f"""
vnoise nin 0 dc 0 ac 1
.options sparse
{noise_control(runs)}
"""
    clear(setting, [path for _, path, _, _ in runs])
    setting.simulate(setting.deck("ring_noise", "Ring node noise at the bias points", body), 20)

    # Read every run, keeping each device's flicker apart
    white = np.empty((len(NODES), len(bias)))
    parts = {}
    for index in range(len(bias)):
        for place, node in enumerate(NODES):
            frequency, total, flicker, _ = spectrum(setting.folder / f"ring_{index:02d}_{node}.raw")
            for device, density in flicker.items():
                parts.setdefault(device, np.zeros((len(NODES), len(bias), GRID.size)))[place, index] = on_grid(frequency, density)
            part = sum(flicker.values(), np.zeros_like(total))
            # Read the white part at the oscillation frequency, where the bank's series resistance also counts
            white[place, index] = np.exp(np.interp(math.log(f0), np.log(frequency), np.log(np.maximum(total - part, 1e-300))))
    if not parts:
        raise SystemExit("jitter: the ring noise runs report no flicker part")
    devices = sorted(parts)
    names = [device[len("onoise_"):].partition(".")[2].rpartition(".")[0] or device for device in devices]
    return white, np.stack([parts[device] for device in devices], axis=1), names


def input_noise(setting, band, vctrl, rail):
    """Rail current noise of every source at the oscillator input, by group, with the V-to-I gain."""
    holds = "\n".join(f"vhold{node} xvco.{node} 0 dc {rail:.6f}" for node in NODES)
    body = oscillator_body(setting, band, f"vctrlsrc vctrlsrc 0 {vctrl:.6f}\nlctrl vctrlsrc vctrl 1g", loaded=False) + f"""
* pump idle, filter and window on vctrl as in the core
{level_sources(["up", "upb", "dn", "dnb", "preset"], [0, 1, 0, 1, 0], setting.vdd)}
xpump vdd 0 up upb dn dnb ib_pump ib_amp preset vmid vctrl canlume_pump
xfilter vctrl 0 canlume_filter
xwindow vdd 0 pd vctrl ib_cmp vmid hi lo canlume_window
xwirevctrl vctrl 0 cparasitic c=40f

* The ring nodes sit at the rail, so the ring draws nothing and the rail current is the sources' alone.
{holds}
vholdrail xvco.rail 0 dc {rail:.6f}
hsense sense 0 vholdrail 1
vnoise nin 0 dc 0 ac 1
.options sparse
.control
set filetype=ascii
dc vctrlsrc {vctrl - 0.002:.6f} {vctrl + 0.002:.6f} 0.004
let vtoi_gain = (i(vholdrail)[1] - i(vholdrail)[0]) / 0.004
echo "vtoi_gain = $&vtoi_gain"
noise v(sense) vnoise {SWEEP} 1
setplot noise1
write input_sweep.raw
.endc
"""
    clear(setting, ["input_sweep.raw"])
    text = setting.simulate(setting.deck("input_noise", "Noise at the oscillator input", body), 20)
    gain = [float(line.split("=")[1]) for line in text.split("\n") if line.startswith("vtoi_gain =")]
    if len(gain) != 1 or not gain[0] > 0:
        raise SystemExit("jitter: the input noise deck printed no positive V-to-I gain")
    frequency, total, _, devices = spectrum(setting.folder / "input_sweep.raw")
    groups = {name: np.zeros_like(total) for name, _ in INPUT_GROUPS}
    groups["other_input"] = np.zeros_like(total)
    for name, values in devices.items():
        path = name[len("onoise_"):].partition(".")[2] + "."
        group = next((label for label, prefixes in INPUT_GROUPS if path.startswith(prefixes)), "other_input")
        groups[group] += values
    return gain[0], {name: on_grid(frequency, values) for name, values in groups.items()}


def pump_noise(setting, vctrl):
    """Output current noise of the pump with both switches on, on GRID."""
    body = f"""
vsupply vdd 0 {setting.vdd}
{level_sources(["pd", "up", "upb", "dn", "dnb", "preset"], [0, 1, 0, 1, 0, 0], setting.vdd)}
xbias vdd 0 pd ib_pump ib_amp ib_cmp ib_osc canlume_bias
xpump vdd 0 up upb dn dnb ib_pump ib_amp preset vmid vctrl canlume_pump
xwindow vdd 0 pd vctrl ib_cmp vmid hi lo canlume_window
xwirepump ib_pump 0 cparasitic c=10f
vhold vctrl 0 dc {vctrl:.6f}
hsense sense 0 vhold 1
vnoise nin 0 dc 0 ac 1
.options sparse
.control
set filetype=ascii
noise v(sense) vnoise {SWEEP} 1
setplot noise1
write pump_sweep.raw
.endc
"""
    clear(setting, ["pump_sweep.raw"])
    setting.simulate(setting.deck("pump_noise", "Pump noise with both switches on", body), 20)
    frequency, total, _, _ = spectrum(setting.folder / "pump_sweep.raw")
    return on_grid(frequency, total)


def cpu_seconds():
    """CPU time of this process and its finished simulations."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def estimate(setting, params, ratio=18, jobs=2):
    """Random jitter estimate at the rate's lock point, from the schematic, with each source's share."""
    started = cpu_seconds()
    run = setting.child("jitter")
    band, vctrl, kvco = lock_point(params, ratio)
    target = ratio * params.fref
    log(f"{target / 1e6:.0f} MHz: band {band}, Vctrl {vctrl:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V, runs in {run.folder}")

    # Kick the ring, then take the noise at the Vctrl that puts it on the target
    ring = impulse_sensitivity(run, band, vctrl, kvco, target)
    vctrl = ring["vctrl"]
    kvco = model.kvco(params, band, vctrl)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        input_job = pool.submit(input_noise, run, band, vctrl, ring["rail"])
        pump_job = pool.submit(pump_noise, run, vctrl)
        white, flicker, devices = ring_noise(run, band, vctrl, ring["bias"], 1 / ring["period"])
        gain, sources = input_job.result()
        pump = pump_job.result()

    # Free-running ring from the pooled ISF at each node's own phase
    phases = np.array(ring["phases"])
    sensitivity = np.array(ring["isf"])
    h = np.array([[noise.periodic_interp(phases, sensitivity, point[f"phase_{node}"]) for point in ring["bias"]] for node in NODES])
    ring_white, ring_flicker = noise.ring_phase_noise(GRID, h, white, flicker)
    free = {"ring": ring_white + ring_flicker}

    # Name the devices that set the ring's flicker at 1 MHz
    by_device = noise.device_flicker(GRID, h, flicker)[:, np.argmin(abs(GRID - 1e6))]
    leaders = {devices[index]: float(by_device[index] / by_device.sum() * 100) for index in np.argsort(by_device)[::-1][:6]}
    log("ring flicker at 1 MHz by device: " + ", ".join(f"{name} {share:.1f} %" for name, share in leaders.items()))

    f_out = 1 / ring["period"]

    # Sources at the oscillator input, referred to Vctrl through the V-to-I gain
    for name, current in sources.items():
        free[name] = noise.input_phase_noise(GRID, current / gain ** 2, kvco)
    icp = model.openloop.pump_current(params, vctrl)
    duty = params.reset_pulse * params.fref
    detector = noise.pump_phase_noise(pump, duty, icp)

    # Close the loop
    loop = model.openloop.loop_gain(params, ratio, band, vctrl, GRID)
    closed = {name: value * noise.oscillator_shaping(loop) for name, value in free.items()}
    closed["pump"] = detector * noise.pump_shaping(loop, ratio)
    total = sum(closed.values())

    # Integrate each share
    shares = {name: noise.jitter(GRID, value / 2, f_out, LOW, HIGH) * 1e12 for name, value in closed.items()}
    jitter_ps = noise.jitter(GRID, total / 2, f_out, LOW, HIGH) * 1e12
    at_1mhz = float(np.exp(np.interp(math.log(1e6), np.log(GRID), np.log(free["ring"] / 2))))
    cpu = cpu_seconds() - started
    figures = {
        "f_out_mhz": f_out / 1e6, "band": band, "vctrl_v": vctrl, "kvco_mhz_per_v": kvco / 1e6,
        "vtoi_gain_ms": gain * 1e3, "icp_ua": icp * 1e6, "pump_duty_pct": duty * 100,
        "ring_free_l_1mhz_dbc": 10 * math.log10(at_1mhz),
        "ring_flicker_share_1mhz_pct": float(np.interp(6.0, np.log10(GRID), ring_flicker / (ring_white + ring_flicker))) * 100,
        "isf_symmetry_pct": ring["symmetry"] * 100, "edge_fit_residual_fs": ring["residual_s"] * 1e15,
        "cpu_s": cpu,
    }
    for name, current in sources.items():
        figures[f"input_{name}_nv_1mhz"] = math.sqrt(float(np.interp(6.0, np.log10(GRID), current))) / gain * 1e9

    # Keep the data for the plot and the note
    curves = {"freq": GRID.tolist(), **{name: noise.dbc(value / 2).tolist() for name, value in closed.items()},
              "total": noise.dbc(total / 2).tolist(), "ring_free": noise.dbc(free["ring"] / 2).tolist()}
    (run.folder / "estimate.json").write_text(json.dumps({
        "figures": figures, "sources_ps": shares, "jitter_ps": jitter_ps, "curves": curves,
        "isf": {"phases": ring["phases"], "h": ring["isf"], "nodes": ring["nodes"]},
        "bias": ring["bias"], "white": white.tolist(), "ring_flicker_devices_pct_1mhz": leaders}, indent=1) + "\n")
    log(f"data written to {run.folder / 'estimate.json'}")
    return {"jitter_ps": jitter_ps, "sources": shares, "curves": curves, "figures": figures}


def block_figures(setting, jobs, ratio=18):
    """The model bench's block simulations, limited to what the estimate needs: the tuning table of the bands near
    the rate at the corner's own temperature, the pump, reset pulse, divider, filter and V-to-I."""
    path = ROOT / "bench" / "model.py"
    if not path.is_file():
        raise SystemExit("jitter: bench/model.py is missing, so give the parameters with --params")
    spec = importlib.util.spec_from_file_location("model_bench", path)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    temp = int(round(bench.corner_temp(setting)))
    log(f"block simulations at {setting.corner}, {temp} C")
    table = bench.near_table(setting, temp, ratio * bench.FREF, spread=1)
    params = bench.characterise(setting, temps=(temp,), jobs=jobs, need=("freq", "pump", "pulse", "divider", "filter", "vtoi"),
                                tables=[table])
    params.to_json(setting.folder / "parameters.json")
    return params


def main():
    parser = argparse.ArgumentParser(description="Random jitter estimate at 900 MHz from the impulse sensitivity and .noise.")
    parser.add_argument("--corner", default="tt", choices=sorted(rundeck.corners()))
    parser.add_argument("--folder", help="run folder, build/jitter/CORNER by default")
    parser.add_argument("--params", help="model parameters as JSON; without it the block benches run first")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    setting = Setting("jitter", args.corner, args.folder)
    started = time.time()

    # Take the block figures
    if args.params:
        params = model.Parameters.from_json(args.params)
        log(f"parameters from {args.params}")
    else:
        params = block_figures(setting, args.jobs)
    result = estimate(setting, params, jobs=args.jobs)

    # Print the estimate
    print("note: random jitter is an estimate from .noise and the ring's impulse sensitivity, not a transient noise run")
    print(f"jitter_ps = {result['jitter_ps']:.3f}")
    for name, share in result["sources"].items():
        print(f"jitter_{name}_ps = {share:.3f}")
    for name, value in result["figures"].items():
        print(f"{name} = {value:.6g}")
    log(f"done in {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
