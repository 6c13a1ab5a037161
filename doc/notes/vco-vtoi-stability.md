# VCO: V-to-I loop without phase margin

The V-to-I loop (op-amp, PMOS XMV, 3 kohm Rv) first had a crossover near 70 MHz and a phase margin between -13 and 0 degrees at the typical corner, measured with bench/vtoi_loop.sp.

The PMOS and Rv add a gain of gm Rv = 2 Vctrl/Vov, about 7, to the op-amp's own loop. The op-amp's compensation was set for unity feedback into 1 pF, so the crossover moved up to the op-amp's second pole. The gain cannot be lowered by degeneration, because XMV has only about 0.3 V across it at 1.14 V with Vctrl at 0.82 V.

A 25 pF PMOS gate capacitor (XMCG) was added on the op-amp output. The crossover fell to 8 to 21 MHz, and the phase margin became 61 to 75 degrees at tt, ss and ff over Vctrl 0.40 to 0.82 V. The closed V-to-I then had a bandwidth of 12 to 41 MHz, which the loop model had to include as a pole.

That capacitor was later replaced by a smaller one with a series resistor, which raised the V-to-I's bandwidth for the loop's phase margin. The present compensation is given in the note "VCO: V-to-I bandwidth for the loop's phase margin".
