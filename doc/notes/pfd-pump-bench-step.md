# PFD-into-pump testbench: time step and a stop at 0.75 V

The first runs of `bench/pfd_pump.sp` read the zero-phase charge with a 50 ps time step. At tt and Vctrl 0.45 V (with the PFD of that time) the charge a cycle was 1.95 fC at a 50 ps step, 2.27 fC with trtol=1, 2.55 fC with reltol=1e-4 and 2.65 fC at a 10 ps step, where reltol=1e-4 no longer changed it. A copy with a 200 pF capacitor in place of the source, read from its voltage, gave the same figures within 0.03 fC, so the error was in the solution and not in the integration of the meter current. The reset pulse moved by 15 ps with the step as well. The testbench then ran at a 20 ps step, which gave 2.63 fC at 0.45 V, within 0.03 fC of the 10 ps figure.

## The stop at 0.75 V

At 0.75 V, three of four runs of that time stopped with "Timestep too small" at the falling edge of fb in the cycle after the 4 ns up pulse, reported on the held source's branch in the first and on the PFD's supply branch in the others. A 10 ohm resistor in series with the held source and a feedback pulse shortened from 10 ns to 9.5 ns did not cure it. The bench then ran the phase sweep and the long pulses at 0.6 V only.

The stop does not recur. Each of the following ran the full 25-cycle schedule (sweep, zero phase and both long pulses) at 0.75 V and tt to its end, at the 20 ps step of that time (schematic).

| Netlists | fb pulse, series resistor | Result |
|---|---|---|
| PFD and pump as they are now | 9.5 ns, 10 ohm | ran through |
| pump before its estimated wire loads were dropped | 9.5 ns, 10 ohm | ran through |
| the same pump, PFD of the sign-off run that preceded the reset chain | 10 ns, 1 mohm in place of 10 ohm | ran through |
| the same pump, reset chain with complements from Q_N through 0.15/0.3 um pass gates | 9.5 ns, 10 ohm | ran through |

The failing runs used intermediate states of the PFD that were not kept, and the stop was not reproduced with any netlist kept in the project, so its cause was not found. The series resistor and the 9.5 ns pulse are kept, since they cost nothing. If the stop comes back, the run fails with ngspice's message and the level it reached.

## The time step at ff

With the sweep at every level, the run at ff and 0.45 V failed the dead-zone check at the 20 ps step. The slopes of single 10 ps steps alternated between 0.47 and 1.74 of Icp (0.52 and 1.33 at 0.6 V), while over the 40 ps steps they lay between 0.92 and 1.13. The same run at a 10 ps step gave local slopes of 0.91 to 1.23 of Icp and a slope of 1.069 through zero. A 10 ps point of phase is half a 20 ps time step, so the error came from the step and not from the circuit. The zero-phase charge moved from 0.32 fC to 0.21 fC with it.

The testbench now runs at a 10 ps step. Each vctrl level is one transient of 25 cycles, about 3 minutes of CPU at tt. `make pfdpump` is not part of CI.

## Figures

The bench holds Vctrl at 0.45, 0.6 and 0.75 V, runs the phase sweep at each and takes Icp from the long pulses of the same run. This is a schematic bench. The pump is drawn, and its extracted layout is checked by the pump's own benches in sign-off. `make pfdpump CORNER=tt` printed the following at the 10 ps step.

| Vctrl (V) | Icp (uA) | Slope / Icp | Local slopes / Icp | Zero-phase charge, before and after the sweep (fC) | Reset pulse (ps) | Charge at -200 and +200 ps (fC) |
|---|---|---|---|---|---|---|
| 0.45 | 20.25 | 1.078 | 0.97 to 1.14 | +0.118 and +0.148 | 429 | -3.91 and +4.28 |
| 0.60 | 20.26 | 1.080 | 0.97 to 1.10 | +0.131 and +0.165 | 428 | -3.92 and +4.29 |
| 0.75 | 20.24 | 1.077 | 0.97 to 1.11 | -0.058 and -0.023 | 427 | -4.09 and +4.09 |

Every curve is monotonic. The up current was 20.28 to 20.30 uA and the down current 20.21 to 20.23 uA at the three levels, so Icp moves by 0.1 % over the window. The three runs took 9.0 minutes of CPU.

`make pfdpump CORNER=ff` printed the following at the 10 ps step, in 8.9 minutes of CPU.

| Vctrl (V) | Icp (uA) | Slope / Icp | Local slopes / Icp | Zero-phase charge, before and after the sweep (fC) | Reset pulse (ps) | Charge at -200 and +200 ps (fC) |
|---|---|---|---|---|---|---|
| 0.45 | 24.34 | 1.069 | 0.91 to 1.23 | +0.212 and +0.238 | 311 | -4.62 and +5.22 |
| 0.60 | 24.32 | 1.063 | 0.95 to 1.11 | +0.276 and +0.304 | 310 | -4.57 and +5.24 |
| 0.75 | 24.28 | 1.072 | 0.95 to 1.14 | +0.136 and +0.168 | 309 | -4.70 and +5.11 |

`make pfdpump CORNER=ss` passed at the 10 ps step in 8.5 minutes of CPU. Every curve was monotonic, with local slopes of 0.95 to 1.10 of Icp, a slope of 1.080 to 1.084 through zero and Icp of 16.75 to 16.76 uA, and the zero-phase charge was +0.124, +0.081 and -0.371 fC at 0.45, 0.6 and 0.75 V, with a reset pulse of 602 to 605 ps.
