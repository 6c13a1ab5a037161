# Window comparators

The window block tells the logic when vctrl leaves the range where the pump is matched. An rppd ladder of 96 kohm from vdd gives taps at 0.375, 0.5 and 0.625 of vdd. The 0.5 tap is the vmid output, and the outer taps feed two continuous comparators. Because the ladder follows vdd, the trip points are 0.43 and 0.71 V at 1.14 V and 0.47 and 0.79 V at 1.26 V.

The hi comparator has an NMOS input pair, since its common mode is near 0.75 V. The lo comparator has a PMOS input pair, since an NMOS pair has no tail headroom near 0.45 V. Each pair runs on a 5 uA tail, with diode loads in parallel with a cross-coupled pair that sets the hysteresis. A second stage at 2.5 uA and CMOS inverters give full-swing outputs. vctrl reaches only one gate in each comparator.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.14 V to 1.26 V |
| pd | input | power-down, active high |
| vctrl | input | gate only, 12 to 19 fF at tt |
| ib_cmp | bias | ib_cmp gate voltage (5 uA reference diode, w=1u l=1u), no DC current drawn |
| vmid | output | 0.5 of vdd, about 24 kohm source resistance, for a high-impedance input only |
| hi | output | high while vctrl is above 0.625 of vdd |
| lo | output | high while vctrl is below 0.375 of vdd |

The block mirrors ib_cmp with l=1u devices (w=1u for each tail, w=0.5u for each second stage and for the PMOS reference), and at tt the comparators draw about 13 uA from vdd and the ladder 12.4 uA. With pd high the ladder and every mirror are off, the taps and vmid fall to vss, and hi and lo are held low.

## Results

The figures below come from the schematic testbench `bench/window.sp` with a 5 uA bench current into the ib_cmp diode. vctrl sweeps from 0.35 V to 0.85 V and back at 12.5 mV/us through 1 kohm. The delay is measured for a step to 50 mV beyond the tap, from the crossing of the step to the output at vdd/2. The input capacitance is taken from an AC run with vctrl at 0.45, 0.6 and 0.75 V.

| Run | hi rise (V) | hi fall (V) | lo rise (V) | lo fall (V) | vmid (V) | Power (uW) | Delay (ns) | vctrl load (fF) |
|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.759 | 0.741 | 0.439 | 0.459 | 0.600 | 30.3 | 80 | 12 to 19 |
| ss, 1.14 V, 125 C | 0.721 | 0.702 | 0.415 | 0.437 | 0.569 | 25.9 | 92 | 15 to 16 |
| ff, 1.26 V, -40 C | 0.797 | 0.780 | 0.465 | 0.480 | 0.630 | 35.8 | 98 | 11 to 12 |
| ss, 1.14 V, -40 C | 0.721 | 0.704 | 0.416 | 0.437 | 0.569 | 25.1 | 88 | 13 to 17 |
| ff, 1.26 V, 125 C | 0.796 | 0.780 | 0.467 | 0.477 | 0.630 | 35.9 | 104 | 12 |
| ff, 1.14 V, 125 C | 0.721 | 0.705 | 0.422 | 0.432 | 0.570 | 30.5 | 84 | 12 to 13 |

At tt every trip point lies within 11 mV of 0.45 or 0.75 V. The hysteresis is 16 to 18.5 mV on hi and 10.5 to 22 mV on lo. The lo hysteresis depends strongly on the width of its NMOS cross pair (w=0.70u gave 27 mV at ss), so keep that ratio if you redraw it. Runs with the ib_cmp spread of the bias cell (3.7 uA at ss and -40 C, 7.7 uA at ff and 125 C) moved the trip points by less than 2 mV, and the power reached 44 uW at ff and 125 C with 7.7 uA.

Random offset of the input pairs was not simulated.

## Running the testbench

```
python3 bench/rundeck.py bench/window.sp --corner tt
```
