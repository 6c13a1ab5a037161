# Model: the V-to-I's lag at the loop's crossover

The model places one pole between Vctrl and the ring's current, vtoi_pole, at each of 0.45, 0.6 and 0.75 V. It is now the single pole that gives the V-to-I's measured lag at 2 MHz, inside the loop's 1.5 to 2.5 MHz bandwidth, from the model bench's AC run of canlume_opamp and canlume_vco_vtoi with the ring's rail held. The same run still prints the -3 dB frequency.

## Fault

vtoi_pole was the -3 dB frequency of that AC run. Once the settling run had the V-to-I on transistors (note "Loop: the settling run's V-to-I on transistors"), agree_peak at ss read 23.5 % against its 20 % limit in a clean-clone CI run of the merged change (commit 31d4914, extracted pump), and 17.1 % in the schematic run of that note. The run overshot about 22 ps more than the model.

The V-to-I has more than one pole. At ss and 0.6 V the ring current of the V-to-I as it then was, with its 25 pF gate capacitor, lagged 12.8 degrees at 2.5 MHz in the AC run, against 8.9 degrees for a single pole at its 16.4 MHz -3 dB frequency, and 155 degrees at 50 MHz. The model therefore gave the loop too little phase lag near its crossover, and so too little overshoot.

## Fix

The AC run now also reads the lag of the ring current at 2 MHz, and the model's pole is 2 MHz over the tangent of that lag. At ss the lag at 2 MHz of that V-to-I was 11.2, 10.2 and 11.0 degrees at 0.45, 0.6 and 0.75 V, which gave poles of 10.1, 11.2 and 10.3 MHz in place of 14.0, 16.4 and 15.0 MHz (a run of the AC deck of that CI run at ss, schematic V-to-I).

The V-to-I was later redesigned for about half the lag, and the note "VCO: V-to-I bandwidth for the loop's phase margin" gives its lag at every corner before and after. At ss, 1.14 V and 125 C the lag at 2 MHz is now 5.63, 5.07 and 5.52 degrees at 0.45, 0.6 and 0.75 V, for poles of 20.3, 22.5 and 20.7 MHz (`python3 bench/rundeck.py bench/vtoi_loop.sp --corner ss --param rail_dc=0.783 --param rail_slope=0.091`, schematic).

A single pole still gives too little lag further out, where the loop's gain is small. At ss and 0.6 V the ring current at 50 MHz is now 5.7 dB down and 105 degrees behind, against 7.7 dB and 66 degrees for the 22.5 MHz pole (the same run on a copy of bench/vtoi_loop.sp that also reads the response at 50 MHz, schematic). On the earlier V-to-I it was 15.4 dB down and 155 degrees behind, against 13.2 dB and 77 degrees for its 11.2 MHz pole. The spur's ripple figures are read from the circuit, not from the model.
