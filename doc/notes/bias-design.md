# Bias cell

The bias cell makes the four bias voltages of the loop. A constant-gm core (beta multiplier) runs 5 uA in each branch and is mirrored by PMOS devices into three diode-connected NMOS references (ib_amp, ib_cmp, ib_osc). The pump reference ib_pump is a V/R current instead. An rppd ladder takes 0.317 of vdd, a small PMOS-input amplifier forces that voltage across a 19 kohm rppd resistor, and a PMOS copy of the resistor current feeds the ib_pump diode. The resistor is drawn exactly like the loop filter resistor (rppd, w=2u l=147u), so Icp x R moves only with vdd.

The core degeneration resistor is rppd too, so the core current follows 1/(mobility x R^2) and rises with temperature. The receiving blocks see this spread on ib_amp, ib_cmp and ib_osc.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.14 V to 1.26 V |
| pd | input | power-down, active high |
| ib_pump | bias | gate of a diode of eight 1 um by 8 um fingers, 20 uA at tt, V/R |
| ib_amp | bias | gate of a diode w=2u l=1u, 10 uA at tt, constant-gm |
| ib_cmp | bias | gate of a diode w=1u l=1u, 5 uA at tt, constant-gm |
| ib_osc | bias | gate of a diode w=4u l=1u, 20 uA at tt, constant-gm |

Each output is its own diode, so a receiving block can load one output without moving the others. With pd high the core, the ladder and the amplifier are off, and every output is pulled to vss by an NMOS switch.

## Start-up

A weak PMOS (w=0.3u l=4u) pulls a kick node high, and an NMOS on the kick node pulls the PMOS gate line low until the core runs. The core then clears the kick node through an NMOS about ten times stronger than the pull-up. The start-up path is disabled in power-down, so the cell restarts through the same path when pd falls.

## Results

The figures below come from the schematic testbench `bench/bias.sp`. The supply ramps from 0 to vdd in 100 ns, pd is high from 3 us to 5 us, and each output drives a copy of its diode into 0.6 V. A second copy held at the diode voltage reads the diode current itself. Start and restart times count from the end of the ramp and from the fall of pd until every read current stays within 5 % of its final value.

| Run | ib_amp (uA) | ib_cmp (uA) | ib_osc (uA) | ib_pump (uA) | Start (ns) | Restart (ns) | Power (uW) |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 10.20 | 5.10 | 20.41 | 20.04 | 33 | 44 | 124 |
| ss, 1.14 V, 125 C | 11.35 | 5.67 | 22.71 | 16.76 | 54 | 65 | 114 |
| ff, 1.26 V, -40 C | 9.83 | 4.92 | 19.68 | 23.84 | 16 | 40 | 141 |
| ss, 1.14 V, -40 C | 7.43 | 3.71 | 14.87 | 17.32 | 60 | 64 | 94 |
| ff, 1.26 V, 125 C | 15.36 | 7.68 | 30.74 | 23.08 | 21 | 35 | 172 |
| ff, 1.14 V, 125 C | 14.74 | 7.37 | 29.49 | 20.72 | 28 | 41 | 145 |

The ib_pump diode was later rebuilt from eight 1 um by 8 um fingers, the pump's unit finger (see `pump-reference-fingers.md`), and the testbench's ib_pump copies with it. The table above was run with the first diode of one 4 um by 1 um finger. With the new diode, `make bias` (schematic) reads ib_pump at 20.05, 16.61 and 24.00 uA into 0.6 V at tt, ss and ff, and the start-up takes 69, 106 and 42 ns, longer than before because the two full-size copies in the testbench add gate capacitance on ib_pump. Every start stays far inside 1 us.

The currents in the table are diode currents. A receiving mirror with its drain at 0.6 V carries about 5 % more on ib_amp, ib_cmp and ib_osc and about 7 % more on ib_pump (at tt 10.84, 5.40, 21.78 and 21.41 uA), because l=1u devices still show channel-length modulation.

ib_pump follows vdd/R. The ss row is low because the wcs rppd sheet is 10 % high and vdd is 5 % low, and the ff row is high for the opposite reasons. The amplifier offset adds up to 1.5 % at ss. The constant-gm outputs span 0.73 to 1.51 of their typical value, with temperature as the main cause.

In power-down the supply power is 8 nW at tt and 0.73 uW at ff and 125 C. The current left in a receiving mirror is its own leakage (0.5 nA at tt, 140 nA on the first, w=4u ib_pump copy at ff and 125 C).

The power is within the 150 uW budget at 1.2 V and tt. At ff, 1.26 V and 125 C it reaches 172 uW, because the constant-gm current rises by half.

## Running the testbench

```
python3 bench/rundeck.py bench/bias.sp --corner tt
python3 bench/rundeck.py bench/bias.sp --corner ss --temp -40
```

The testbench uses `option method=trap xmu=0.4`, because pure trapezoidal integration leaves an undamped step-to-step oscillation on the read currents after the power-down pulse.
