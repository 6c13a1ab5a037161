# Loop: the model's pump pulse fitted off the core

## Fault

The model's pulse capacitance c_pulse and edge charge q_edge were solved exactly from two down pulses of the whole core at 0.2 and 0.6 ns of lead, and in_core_dip judged a down pulse of the same core between them. Any error common to the core's pulses was absorbed by the fit: a model with Icp halved or c_vctrl doubled still met the row at about 1.5 %, and c_vctrl was not in the dip's formula at all.

## Fix

The pulse terms now come from an edge deck that is not the core (`bench/model.py`, EDGE_DECK): the PFD with its fb buffer into the pump, with the filter, the window comparators, and the V-to-I's op-amp and canlume_vco_vtoi on vctrl, the ring's rail held where the running ring puts it at 0.6 V, and the core's wire loads on every node of the pump and the PFD. It has no ring and no dividers. Two down pulses, fb about 0.2 and 0.6 ns ahead of the reference at 30 and 70 ns, are read as the ten-cycle run reads the core's (`measure.loop.pulse_readings`). c_pulse and q_edge put the model's dip on both dips, and q_return, the charge that the switches give back as the reset ends, puts the model's step back, q_return / c_pulse, on their mean step.

in_core_dip then judges the model against the first pump pulse of the ten-cycle run, in the whole core, on three figures, and takes the worst:

- the dip, from 1 ns before the fb edge to vctrl's lowest point;
- the step back, vctrl's rise from 20 ps before the reset's end to 150 ps after it;
- the level, vctrl's fall from 1 ns before the fb edge to 0.5 ns after the reset's end, once the step back is over, against the model's pump charge on c_vctrl, less what has left through R by then.

c_vctrl enters through the level. In `tests/test_loop.py`, a fit on the true inputs meets the row to under 0.01 %; the same fit with Icp halved or c_vctrl doubled in its inputs puts the dips and the step back within 0.5 % but the level more than 40 % off, and the row fails.

The level was first read 1.5 ns after the fb edge. At ss the reset pulse is 607 ps and the core's reset ends 1.46 ns after the fb edge, so that reading fell inside the step back and gave 43.2 %; it now follows the reset's end at every corner.

## First attempt: the level on a lumped c_vctrl

Runs of `python3 bench/loop.py --corner CORNER --method split` (schematic). The tt and ss figures are the waves of runs made while the level was read 1.5 ns after the fb edge, read again at the reset's end plus 0.5 ns with the same fitted parameters; the ff figures come from a run with the present reading.

| Figure | tt | ss | ff |
|---|---|---|---|
| Edge deck: dip at fb 0.18 / 0.57 ns ahead (ss 0.17 / 0.57, ff 0.19 / 0.59) | 11.721 / 23.631 mV | 9.592 / 19.368 mV | 13.209 / 27.414 mV |
| Edge deck: step back | +4.830 / +5.121 mV | +4.604 / +4.801 mV | +4.754 / +5.123 mV |
| c_pulse, q_edge, q_return | 0.663 pF, 4.19 fC, 3.30 fC | 0.669 pF, 3.67 fC, 3.15 fC | 0.668 pF, 4.31 fC, 3.30 fC |
| Core's first pulse: lead | 379 ps | 398 ps | 367 ps |
| Dip, core and model | 17.719, 17.771 mV (0.29 %) | 15.427, 15.331 mV (0.62 %) | 19.545, 19.722 mV (0.90 %) |
| Step back, core and model | 4.880, 4.976 mV (1.96 %) | 4.569, 4.703 mV (2.93 %) | 4.877, 4.938 mV (1.26 %) |
| Level, core and model | 7.432, 7.206 mV (3.0 %) | 6.129, 5.873 mV (4.2 %) | 9.239, 8.691 mV (5.93 %) |
| in_core_dip | 3.0 % | 4.2 % | 5.93 % |

On the schematic pump the row is met at tt and ss and missed at ff. On the extracted pump, which the sign-off simulates, it is missed at every corner (below), so it stands unmet in `signoff/pending` with its figures.

The level is where the model is wrong, and the edge deck shows it without the core. There the model's level is 21.2 % high with fb 0.18 ns ahead and 9.0 % low at 0.58 ns at tt (37.4 % and -9.4 % at ss): the deck's level grows with fb's advance 17 to 26 % faster than the model's (tt, ss and ff), so 0.5 ns after the reset's end the pump's charge sits on less than c_vctrl, and drawn back to zero advance it ends about 1.3 mV above its start at every corner, a net charge from the switches' edges that the model gives back whole. The core's pulses with fb 0.37 to 0.40 ns ahead sit where these two errors nearly cancel, which is why tt and ss pass. From 0.5 to 2 ns after the reset's end the core's vctrl also falls at 0.75 to 1.74 mV/ns against 0.25 to 0.51 mV/ns in the model, whose only path is R to C1, so the charge goes on spreading over a few nanoseconds, through something that the lumped c_vctrl and R do not hold (not traced yet).

## On the extracted pump

The clean-clone CI run of 20e67d2 (extracted pump, every other block on its schematic) misses at every corner:

| Figure | tt | ss | ff |
|---|---|---|---|
| c_pulse, q_edge, q_return | 0.662 pF, 2.52 fC, 1.57 fC | 0.640 pF, 1.71 fC, 1.43 fC | 0.681 pF, 2.77 fC, 1.37 fC |
| Core's first pulse: lead | 379 ps | 398 ps | 367 ps |
| Dip, core and model | 15.352, 15.259 mV | 13.384, 12.956 mV | 16.884, 17.080 mV |
| Step back, core and model | 2.299, 2.366 mV | 2.170, 2.233 mV | 2.100, 2.017 mV |
| Level, core and model | 8.232, 6.913 mV | 6.922, 5.659 mV | 9.720, 8.313 mV |
| in_core_dip | 16.02 % | 18.25 % | 14.48 % |

The extracted switches draw and give back less charge than the schematic's (a step back of 2.1 to 2.3 mV against 4.6 to 4.9 mV), and the model's level falls 14 to 18 % short of the core's at every corner, where on the schematic pump it fell 3 to 6 % short. The dip and the step back hold to 4 %.

## Next attempt

In the model, not in the row: give vctrl's charge a spread over time, the part of c_vctrl beyond c_pulse behind a resistance, and the net charge of the edges, both fitted on the edge deck's levels read at more than one time after the reset's end so that c_vctrl is not absorbed by the fit.
