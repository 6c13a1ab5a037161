# Loop decks: a start that does not depend on the operating point

At 700 MHz and tt the tuned pre-run of the ten-cycle run stopped at t = 0 with "timestep too small, trouble with node refin" and every current NaN, with Vctrl at 0.5974 V, while the same deck ran at 0.5980 V. The whole core holds a ring oscillator, a TSPC divider and the latches of the synchronous divider, whose DC points are metastable or many, and the deck left them to the operating point.

## Study

The pre-run deck of the ten-cycle run (band 21 for 700 MHz at tt, schematic) was run for 5 ns at Vctrl steps of 0.1 mV from 0.5800 to 0.6200 V, each start variant over the same values, and for 100 ns at a few of them to compare the ring's frequency from 60 to 100 ns.

| Start | Vctrl values | Failed | Frequency against the old start |
|---|---|---|---|
| `.ic` on vctrl and C1 only, as before | 401 | 2 (0.5974 and 0.6077 V) | |
| ngspice's gmin stepping forced (`.option noopiter`) | 201 | 1 (0.6048 V) | +2.5 and +25.4 ppm |
| source stepping forced | 5 | 5 | |
| one ring node at ground | 41 | 1 (0.5990 V) | +1172 ppm |
| one ring node at ground, every divider latch at a rail | 201 | 0 | +1177 and +1146 ppm |
| the three ring nodes at 0.53 V, every divider latch at a rail | 401 | 0 | +11.8 and +5.1 ppm |

The failing starts all end the same way: dynamic gmin stepping, true gmin stepping and source stepping fail, and the transient's own operating point gives NaN everywhere. Even the passing ones need dynamic gmin stepping, 1347 to 2202 iterations, because the ring sits at its unstable midpoint (0.531 V on all three nodes), the TSPC divider's dynamic node floats at 0.62 V and the counter's flip-flops land in a different state from one Vctrl to the next.

A ramped supply starts cleanly but costs more than it gives: the bias cell, the V-to-I and the 10 pF gate of the fixed oscillator current's filter must then start inside the deck. After a 2 ns ramp, with the filter bypassed for 400 ns, the V-to-I settled only at about 660 ns and C1 had drifted by 30 mV. Holding the core in power-down for the first nanosecond is the same cold start, since pd also stops the bias.

The open switches of the capacitor bank leave bottom plates floating, and the operating point sets their charge. With one ring node at ground the ring ran 1200 ppm faster than with the operating point's own start, because the plates started elsewhere, and even with the old start the ring drifted by 220 ppm from the 60 to 100 ns window to 360 to 400 ns as the plates moved.

## Start of the decks

Every transistor deck of the whole core (`bench/loop.py`: the pre-runs, the ten-cycle run, the placement pre-run and the whole deck) now starts the ring's three nodes at 0.53 V, the midpoint that the operating point finds at tt, and each latch of both dividers at a rail, in a legal state of the count, beside vctrl and C1. The operating point still runs gmin stepping (1091 to 1399 iterations), but no longer has to choose among the latches' states, the ring's first edge comes at 3.5 ns, and the transient's work is within 2 % of the old start's. None of 401 starts failed against 2 of 401 before, which is evidence and not a proof. The level 0.53 V was studied at tt only, and the runs at ss, ff and the other rates are the test of it there. The settling run's oscillator and dividers are behavioural and need no such start.
