# Whole loop: static phase error

The whole loop on transistors at the typical corner locked with fb 64 ps ahead of ref in the sign-off run, against the stretch limit of 20 ps (64 ps at ss and 141 ps at ff in the settling runs). With fb early, the dn pulse is the wider one, so some other path put about 1.2 fC on vctrl in every cycle at zero phase error. The main path found was the PFD's complement outputs, and the fix is in the PFD's switch drivers.

## Tracing the charge

`make pfdpump` runs the real PFD into the real pump with its bias cell, holds vctrl with a source and reads the charge through that source in every reference cycle (`bench/pfd_pump.py`). With the new reset chain but the complements still taken from Q_N through small pass gates, the charge at zero phase error was the following at tt (schematic, 20 ps time step).

| Vctrl (V) | Charge a cycle (fC) | Lock offset (ps) | Run |
|---|---|---|---|
| 0.45 | +2.62 | -129 | `bench/pfd_pump.py` before the fix |
| 0.60 | +0.90 | -45 | `bench/pfd_pump.py` before the fix |
| 0.75 | +2.44 | -120 | copy of the testbench with meters in the pump (below) |

The lock offset is minus the charge over Icp (20.3 uA in the same runs), so a negative offset means fb ahead. The bench's own run at 0.75 V stopped on a time step, as `doc/notes/pfd-pump-bench-step.md` records.

The PFD netlist of the sign-off run (a21oi reset, the same complements) gave +0.70 fC at 0.6 V in a copy of the same testbench, with a 399 ps pulse. That is 34 ps of Icp, about 60 % of the 1.2 fC seen in the loop. The pump has been rebuilt since that run, and the rest of the difference was not traced.

A copy of the testbench and of the pump, with zero-volt meters between vctrl and the up and down switches, split that charge by side. For a 442 ps reset pulse, where Icp times the width is 8.96 fC, the up side delivered 11.19 fC and the down side removed 8.55 fC at 0.45 V, 9.21 fC and 8.31 fC at 0.6 V, and 9.28 fC and 6.84 fC at 0.75 V. The same runs ruled out the other paths at 0.6 V.

| Path | Finding at tt, 0.6 V |
|---|---|
| PFD output skew | ref to up and fb to dn within 0.7 ps, up and dn widths within 1.2 ps (0.02 fC) |
| Sense node | the sense resistor carried less than 0.001 fC a cycle (meter sum against the total) |
| Dump node | 0.14 mV below vctrl at the start of every cycle |
| Servo | vgn and the replica drain constant within 0.01 mV from cycle to cycle, the replica drain 0.07 mV from vctrl |
| Complement edges | upb and dnb took 173 to 241 ps from 20 to 80 %, against 50 to 60 ps for up and dn, and their low pulses were 29 ps and 42 ps wider than up and dn |

The pass gates were sized for a 10 fF load, but each complement drives a 6 um and a 3 um switch gate and 5 fF of wire. While a slow complement is moving, each steering pair has an interval in which neither its vctrl switch nor its dump switch conducts fully, and the mirror drain floats. At 0.45 V the up drain rose by 86 mV at the start of the pulse, and the down drain fell by 150 mV, to 0.28 V, at its end. The up pair's PMOS switches take their source from the up drain, and the down pair's NMOS switches from the down drain, so the two sides recover differently and their errors depend on Vctrl in opposite ways. Their sum was positive at all three points.

## Fix

The complements now come from Q, like the true outputs, and every output ends in a `sg13g2_inv_2` (`doc/notes/pfd-complement-skew.md`). The drives below were tried in the copy with meters at tt (schematic). The widths are the complement's low pulse minus the true pulse, for the up and the down pair.

| Switch drive | Complement edges, 20 to 80 % (ps) | Width difference (ps) | Charge at 0.45 / 0.6 / 0.75 V (fC) |
|---|---|---|---|
| complement from Q_N through a 0.15/0.3 um pass gate (before) | 173 to 241 | +29, +42 | +2.62 / +0.90 / +2.44 |
| complement from Q_N through a 0.5/1 um pass gate | 108 to 117 | +12, +16 | 1.44 at 0.6 V |
| true output from Q_N through the pass gate and an inv_2, complement from Q through an inv_2 | 35 to 41 | -25, -26 | -2.74 / -0.97 / -1.03 |
| true output from Q through an inv_1 and an inv_2, complement from Q through the pass gate and an inv_2 | 54 to 60 | -22, -18 | -0.47 at 0.6 V |
| as above with a 0.8 um pass-gate PMOS (used) | 46 to 56 | +11, +14 | +0.12 / +0.07 / -0.05 |

Edge speed and width both matter, and neither predicts the charge alone. The used drive was checked with `make pfdpump` at every corner.

| Corner | Charge at 0.45 / 0.6 / 0.75 V (fC) | Lock offset at 0.45 / 0.6 / 0.75 V (ps) | Charge mismatch at 0.45 / 0.6 / 0.75 V (%) |
|---|---|---|---|
| tt | +0.078 / +0.077 / -0.053 | -3.9 / -3.8 / +2.6 | 0.89 / 0.88 / -0.61 |
| ss | +0.099 / +0.047 / -0.331 | -5.9 / -2.8 / +19.8 | 0.97 / 0.47 / -3.27 |
| ff | +0.297 / +0.221 / +0.126 | -12.2 / -9.1 / -5.2 | 3.90 / 2.90 / 1.66 |

The charge mismatch is the charge at zero phase error over Icp times the reset pulse of the same cycle. Icp is 20.3 uA at tt, 16.8 uA at ss and 24.3 uA at ff in the same runs, and the reset pulse at the pump is 430 ps, 605 ps and 313 ps. At 0.6 V the charge is read before the phase sweep. Read again after the sweep it was 0.111 fC (tt), 0.086 fC (ss) and 0.249 fC (ff), so the figures carry up to 0.04 fC of settling.

The pump itself was not changed, so its DC mismatch (`make pump`) and its servo margin (`make servo`) are as the pump's own notes give them. These benches were not rerun here.

## Still open

The whole loop has not been rerun with the new PFD, so the row static_phase still shows 64 ps at tt and 141 ps at ff from the sign-off run. From the bench's charge at 0.6 V, near where the loop locks, the loop should lock within about 4 ps of zero at tt, 3 ps at ss and 9 ps at ff. That is an estimate from the schematic bench, not a loop figure. A whole-deck run at tt (`python3 bench/loop.py --corner tt --method whole`) was started with the new PFD and stopped unfinished after 35 minutes of CPU, so it gave no figure. The next sign-off run gives the row.
