# VCO: oscillator bench settling

The oscillator bench reads each band's frequency in a window after a change of band code or of Vctrl. A reading is only good once the oscillator has settled from that change, and three things set how long that takes: the V-to-I loop after a Vctrl step, the capacitor bank after a code change, and the filtered fixed current after the settle bypass opens.

## Faults of the first bench

The first bench stepped Vctrl and moved to code 0 at the same moment, then read code 0 from 7 to 23 ns later. The V-to-I loop had not settled by then. Its gate node then carried a 25 pF capacitor, and the op-amp pulled the sense node onto Vctrl with a slightly underdamped response (0.1 to 0.9 mV of overshoot on a 75 mV step). The table below gives the frequency error of a reading against the same code read late in the same group, from the reference runs described below (schematic, 20 ps step, 9 ns windows).

| Time after the Vctrl step | tt, 1.2 V, 27 C | ss, 1.14 V, -40 C |
|---|---|---|
| 6 to 15 ns | -2.9 to -3.3 % | -3.8 to -4.3 % |
| 22 to 31 ns | -0.45 to -0.79 % | -0.91 to -1.74 % |
| 38 to 47 ns | -0.01 to +0.03 % | -0.56 to +0.08 % |
| 54 to 63 ns | within 0.01 % | within 0.06 % |
| 70 to 127 ns | within 0.02 % | within 0.04 % |

The slowest step is the last one (0.675 to 0.75 V) at ss and -40 C. The first bench, run with `rundeck.py` at tt, read code 0 from 1.9 to 2.3 % low at every Vctrl point after the first, against the reference run.

The first bench also released settle 20 ns into the run. The bypass switch then injected charge into the filtered fixed current's gate (a 0.24 mV step at tt), and the gate then drifted on with the filter's 4.7 us time constant, to 0.41 mV below the bias level after 1.7 us (probe run at tt). The readings of later groups therefore came from a slowly moving fixed current.

Finally, the first bench used a fixed 40 ps step. At tt, with Vctrl at 0.75 V, code 31 (1380 MHz) read 0.61 % slow against a 10 ps step and 0.09 % slow at 20 ps (single-band runs of 60 ns, schematic).

## Fix

The bench now holds code 0 for 80 ns after each Vctrl step, and for 80 ns after the start of the run while the ring starts, and reads code 0 only after that wait. A 20 ns wait at the start read code 0 at 0.45 V 0.25 % low at ss, 1.14 V and -40 C. The code then counts up with short segments, because a code change settles much faster than a Vctrl step.

Every figure of this note was taken with the V-to-I's earlier 25 pF gate capacitor. Its present compensation, a 13.5 pF capacitor with a series resistor, settles faster after a Vctrl step (note "VCO: V-to-I bandwidth for the loop's phase margin"), so the waits hold with margin.

A code change settles within 2 ns to 0.08 %, except where bit 3 or 4 sets (codes 8, 16 and 24). The change from 15 to 16 switches the whole bank, and code 16 reads up to 2.3 % low 1 ns after the change, 0.22 % high after 2 ns and 0.06 % after 4 ns (reference run at tt, windows of two periods). Those three codes get 5 ns, the others 2 ns.

The settle input is tied low from the start, so the operating point already holds the filter at rest and no charge is injected.

Each window is two slowest-case periods of its band long, and the frequency is taken from the whole periods of both the rising and the falling edges inside it. The step comes from ngspice's truncation-error control (trtol 3), so the fast bands get short steps, and it is held to at most 40 ps. With steps of up to 100 ps the slow bands read up to 0.2 % low.

## Check

The reference runs were made with `rundeck.py` on a deck kept only in the run folder, not in the repository. It counted the code freely in 16 ns segments, spent eight segments (128 ns) after each Vctrl step before the 32 measured ones, read each code from 6 to 15 ns after its change, held settle low and used a fixed 20 ps step (50 steps a cycle at 1 GHz). The runs took 532 s (tt) and 525 s (ss, 1.14 V, -40 C) of CPU.

In the reference runs, a reading taken 70 to 127 ns after a Vctrl step differs from the same code read 134 to 639 ns after the step by no more than 0.02 % (tt) and 0.04 % (ss), so a wait longer than 80 ns moves no reading by more than 0.1 %.

| Run (schematic, `rundeck.py`) | Largest difference from the reference, 160 readings | Mean difference |
|---|---|---|
| first bench, tt | -2.28 % (code 0, 0.525 V) | +0.04 % |
| new bench, tt (`make osc CORNER=tt` at the time, now `make tuning CORNER=tt`) | -0.090 % (code 31, 0.6 V) | -0.032 % |
| new bench, ss, 1.14 V, -40 C | +0.095 % (code 28, 0.75 V) | -0.010 % |

