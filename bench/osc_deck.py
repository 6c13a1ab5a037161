#!/usr/bin/env python3
"""Oscillator bench deck writer"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
ROW_POINTS = (0.45, 0.75)
MODEL_POINTS = (0.15, 0.3, 0.45, 0.525, 0.6, 0.675, 0.75, 0.9, 1.05)
BANDS = 32
BITS = 5

# Title, Vctrl points and the wait at code 0 after each Vctrl step.
# The V-to-I gate slews for about 160 ns after the row deck's single 0.3 V step at ss, 1.14 V and -40 C,
# so that deck waits 200 ns where the model deck waits 80 ns after each 75 mV step and 120 ns after each 150 mV step.
# The model deck reaches 0.15 and 1.05 V because the first pump pulses after preset release take Vctrl to 0.21 and 0.95 V
# in the loop model, and the hold-mode drift ramps to 0.35 and 0.78 V.
DECKS = {
    "osc.sp": ("Canlume oscillator range at the Vctrl window ends", ROW_POINTS, (200e-9,)),
    "osc_model.sp": ("Canlume oscillator tuning range", MODEL_POINTS, (120e-9, 120e-9, 80e-9, 80e-9, 80e-9, 80e-9, 120e-9, 120e-9)),
}

# Period at tt, 1.2 V and 27 C, fitted to a long reference run as
# (TYPICAL[0] + code * TYPICAL[1]) / (1 + SPEEDUP * (vctrl - 0.45)).
# ss at 1.14 V and -40 C runs at up to 1.50 times that period, and SLOWEST leaves room above it.
TYPICAL = (3.08e-9, -0.0709e-9)
SPEEDUP = 0.75
SLOWEST = 1.7


def period_bound(code, vctrl):
    """Upper bound on the period of a band at a Vctrl point over every condition, in s."""
    # Hold the speed-up at its 0.825 V figure above it, where the V-to-I leaves its linear range
    return SLOWEST * (TYPICAL[0] + code * TYPICAL[1]) / (1 + SPEEDUP * (min(vctrl, 0.825) - 0.45))


def settle_time(code, settle):
    """Wait from a code change to its window, longer where bit 3 or 4 sets."""
    return 2.5 * settle if code % 8 == 0 else settle


def schedule(points, first_wait, wait, settle, periods, tail, codes=range(BANDS)):
    """Start, window start and window end of every segment, by Vctrl point and code.

    wait is one time for every Vctrl step, or one for each step in turn.
    """
    waits = tuple(wait) if np.iterable(wait) else (wait,) * (len(points) - 1)
    if len(waits) != len(points) - 1:
        raise ValueError(f"{len(waits)} waits for the {len(points) - 1} steps between {len(points)} Vctrl points")
    segments = []
    now = 0.0
    for point, vctrl in enumerate(points):
        for index, code in enumerate(codes):
            begin = now
            if index == 0:
                now += first_wait if point == 0 else waits[point - 1]
            opens = now + settle_time(code, settle)
            closes = opens + periods * period_bound(code, vctrl)
            now = closes + tail
            segments.append((point, code, begin, opens, closes))
    return segments, now


def pwl(times_values):
    """PWL points, four pairs a line."""
    pairs = [f"{time * 1e9:.4f}n {value}" for time, value in times_values]
    lines = [" ".join(pairs[index:index + 4]) for index in range(0, len(pairs), 4)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def deck(name="osc.sp", first_wait=80e-9, wait=None, settle=2e-9, periods=2, tail=0.3e-9, step=40e-12, trtol=3, usage=False,
         codes=range(BANDS), points=None):
    """Text of one of DECKS and its length in s, over some codes and Vctrl points if asked."""
    title, levels, step_wait = DECKS[name]
    if points is not None:
        if any(point not in levels[1:] for point in points[1:]) or list(points) != sorted(points):
            raise ValueError(f"points: {points} must rise through the points of {name}, {levels}")
        step_wait = tuple(step_wait[levels.index(point) - 1] for point in points[1:])
        levels = tuple(points)
    segments, stop = schedule(levels, first_wait, step_wait if wait is None else wait, settle, periods, tail, codes)
    edge = 100e-12
    ramp = 0.25e-9

    # band bits, each inverter input falls when its bit sets
    bit_lines = []
    for bit in range(BITS):
        level = (codes[0] >> bit) & 1
        pairs = [(0.0, "0" if level else "{vdd}")]
        for _, code, begin, _, _ in segments:
            value = (code >> bit) & 1
            if value != level and begin > 0:
                pairs += [(begin, "0" if level else "{vdd}"), (begin + edge, "{vdd}" if level else "0")]
            level = value
        bit_lines.append(f"vbit{bit} bit{bit}_in 0 {pwl(pairs)}")

    # Vctrl, stepped in 1 ns as each point's code 0 starts
    vctrl_points = [(0.0, levels[0])]
    for point, code, begin, _, _ in segments:
        if code == codes[0] and point > 0:
            vctrl_points += [(begin, levels[point - 1]), (begin + 1e-9, levels[point])]

    # window marker, 0.5 at the window's ends
    marker = [(0.0, 0)]
    for _, _, _, opens, closes in segments:
        marker += [(opens - ramp, 0), (opens + ramp, 1), (closes - ramp, 1), (closes + ramp, 0)]

    saved = "v(osc) v(window) i(vvco) v(vctrl) " + " ".join(f"v(band{bit})" for bit in range(BITS))
    text = f"""* {title}
* Written by bench/osc_deck.py; change the writer and rerun it.
.include $ROOT/netlist/canlume_bias.spice
.include $ROOT/netlist/canlume_vco.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options trtol={trtol:g}

* supply and bias
vdd vdd 0 {{vdd}}
vpd pd 0 0
xbias vdd 0 pd ib_pump ib_amp ib_cmp ib_osc canlume_bias

* Vctrl through 1 kohm, stepped as each point's code 0 starts
vctrl_source vctrl_drive 0 {pwl(vctrl_points)}
rctrl vctrl_drive vctrl 1k

* band code through kit inverters, held at 0 while Vctrl settles
{chr(10).join(bit_lines)}
xbit0 band0 bit0_in vdd 0 sg13g2_inv_1
xbit1 band1 bit1_in vdd 0 sg13g2_inv_1
xbit2 band2 bit2_in vdd 0 sg13g2_inv_1
xbit3 band3 bit3_in vdd 0 sg13g2_inv_1
xbit4 band4 bit4_in vdd 0 sg13g2_inv_1

* window marker, above 0.5 where a code is measured
vwindow window 0 {pwl(marker)}

* oscillator with the divider and clock gate as its load
* Tie settle low from the start, so the operating point already holds the filtered fixed current at rest.
vvco vdd_vco 0 {{vdd}}
xvco vdd_vco 0 pd 0 vctrl ib_osc ib_amp band4 band3 band2 band1 band0 osc canlume_vco
cload osc 0 15f

* start the ring from a defined state
.ic v(xvco.ring1)=0

.control
set wr_singlescale
set wr_vecnames
save {saved.replace("i(vvco)", "vvco#branch")}
echo "running {len(segments)} segments"
tran {step * 1e12:g}p {stop * 1e9:.1f}n 0 {step * 1e12:g}p
{"rusage all" + chr(10) if usage else ""}wrdata osc_wave.txt {saved}
echo "segments written to osc_wave.txt"
shell exec python3 -c "import os; f = open('/proc/%d/stat' % os.getppid()).read().rsplit(')', 1)[1].split(); print('cpu_s', '=', (int(f[11]) + int(f[12])) / os.sysconf('SC_CLK_TCK'))"
.endc
.end
"""
    return text, stop


def main():
    parser = argparse.ArgumentParser(description="Write the oscillator bench decks.")
    parser.add_argument("--folder", default=str(ROOT / "bench"), help="where osc.sp and osc_model.sp go")
    parser.add_argument("--first-wait", type=float, help="s at code 0 before the first window")
    parser.add_argument("--wait", type=float, help="s at code 0 after each Vctrl step, in place of each deck's own")
    parser.add_argument("--settle", type=float, help="s from a code change to its window")
    parser.add_argument("--periods", type=float, help="window length in slowest periods")
    parser.add_argument("--tail", type=float, help="s from a window's end to the next code")
    parser.add_argument("--step", type=float, help="largest time step, s")
    parser.add_argument("--trtol", type=float)
    parser.add_argument("--usage", action="store_true", help="print ngspice's resource usage")
    args = parser.parse_args()
    chosen = {name: value for name, value in vars(args).items() if name != "folder" and value is not None}

    # write both decks from the same timing
    for name in DECKS:
        text, stop = deck(name, **chosen)
        path = Path(args.folder) / name
        path.write_text(text)
        print(f"osc_deck: wrote {path}, {stop * 1e9:.0f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
