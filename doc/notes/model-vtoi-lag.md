# Model: the V-to-I's lag at the loop's crossover

The model places one pole between Vctrl and the ring's current, vtoi_pole, at each of 0.45, 0.6 and 0.75 V. It is now the single pole that gives the V-to-I's measured lag at 2 MHz, inside the loop's 1.5 to 2.5 MHz bandwidth, from the model bench's AC run of canlume_opamp and canlume_vco_vtoi with the ring's rail held. The same run still prints the -3 dB frequency.

## Fault

vtoi_pole was the -3 dB frequency of that AC run. Once the settling run had the V-to-I on transistors (note "Loop: the settling run's V-to-I on transistors"), agree_peak at ss read 23.5 % against its 20 % limit in a clean-clone CI run of the merged change (commit 31d4914, extracted pump), and 17.1 % in the schematic run of that note. The run overshot about 22 ps more than the model.

The V-to-I has more than one pole. At ss and 0.6 V its ring current lags 12.8 degrees at 2.5 MHz in the AC run, against 8.9 degrees for a single pole at its 16.4 MHz -3 dB frequency, and 155 degrees at 50 MHz. The model therefore gave the loop too little phase lag near its crossover, and so too little overshoot.

## Fix

The AC run now also reads the lag of the ring current at 2 MHz, and the model's pole is 2 MHz over the tangent of that lag. At ss the lag at 2 MHz is 11.2, 10.2 and 11.0 degrees at 0.45, 0.6 and 0.75 V, which gives poles of 10.1, 11.2 and 10.3 MHz in place of 14.0, 16.4 and 15.0 MHz (a run of the AC deck of that CI run at ss, schematic V-to-I). The figures at every corner stand in the README, from the clean-clone CI run that it names.

A single pole still gives too little lag further out (at 50 MHz the ring current is 15.4 dB down and 155 degrees behind, against 13.2 dB and 77 degrees for an 11.2 MHz pole), where the loop's gain is small. The spur's ripple figures are read from the circuit, not from the model.
