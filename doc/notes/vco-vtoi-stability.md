# VCO: V-to-I loop without phase margin

The V-to-I loop (op-amp, PMOS XMV, 3 kohm Rv) first had a crossover near 70 MHz and a phase margin between -13 and 0 degrees at the typical corner, measured with bench/vtoi_loop.sp.

The PMOS and Rv add a gain of gm Rv = 2 Vctrl/Vov, about 7, to the op-amp's own loop. The op-amp's compensation was set for unity feedback into 1 pF, so the crossover moved up to the op-amp's second pole. The gain cannot be lowered by degeneration, because XMV has only about 0.3 V across it at 1.14 V with Vctrl at 0.82 V.

A 25 pF PMOS gate capacitor (XMCG) was added on the op-amp output. The crossover fell to 8 to 21 MHz, and the phase margin is now 61 to 75 degrees at tt, ss and ff over Vctrl 0.40 to 0.82 V. The closed V-to-I then has a bandwidth of 12 to 41 MHz, which the loop model must include as a pole.
