# VCO: Vctrl step of the two-point row bench

The row bench (bench/osc.sp) reads every band at 0.45 and 0.75 V only, so Vctrl makes one 0.3 V step between its two halves, where the model deck (bench/osc_model.sp) makes four steps of 75 mV. The first version of the row deck kept the model deck's 80 ns wait at code 0 after the step. It read the low codes at 0.75 V too slow against the model deck at the same condition:

| Run (schematic, `rundeck.py`) | code 0 | code 3 | code 6 | codes 7 to 31 |
|---|---|---|---|---|
| ss, 1.14 V, -40 C | -5.37 % | -2.15 % | -0.30 % | within 0.12 % |
| tt, 1.2 V, 27 C | -1.79 % | +0.03 % | 0.00 % | within 0.04 % |

The cause was the V-to-I op-amp, which slewed its gate capacitor, then 25 pF, after a large step. The readings at 0.45 V were the same as the model deck's to the last digit, because both decks are identical up to the step.

A probe deck held code 0 and stepped Vctrl once by 0.3 V, then read the frequency in 12 ns windows against its final value. The table gives the time from the end of the step to the first window whose reading stays within 0.03 % of the final value from then on (schematic, `rundeck.py`, 40 ps step, trtol 3, windows every 10 ns).

| Condition | 0.45 to 0.75 V | 0.75 to 0.45 V |
|---|---|---|
| ss, 1.14 V, -40 C | 160 ns | 190 ns |
| ss, 1.14 V, 125 C | 150 ns | not run |
| ff, 1.26 V, -40 C | 100 ns | not run |

The row deck therefore steps upwards and waits 200 ns at code 0 after the step, so code 0 is read 204 ns after it. The wait is set per deck in bench/osc_deck.py, and the model deck keeps its 80 ns. With the longer wait, no reading of the row deck differs from the model deck's by more than 0.089 % (code 29 at 0.75 V, ss, 1.14 V, -40 C) and 0.062 % at tt (code 13 at 0.75 V). Those differences are the bench's own scatter between two runs whose ring phases differ at each window.

The figures of this note were taken with the 25 pF capacitor. The present V-to-I has a 13.5 pF capacitor with a series resistor and settles faster (note "VCO: V-to-I bandwidth for the loop's phase margin"), so the wait holds with margin.
