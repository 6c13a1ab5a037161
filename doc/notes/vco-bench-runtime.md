# VCO: oscillator bench run time

The cost of bench/osc.sp is set by the number of Newton iterations, about 1.1 ms each on this machine while seven to ten other simulations share it. Nearly all of that time goes into the PSP models of the bias cell, the op-amp and the ring, so the bench's own sources and inverters add little. The iterations follow the number of oscillator cycles simulated and the time points a cycle.

bench/osc.sp is written by bench/osc_deck.py, which lays out the segments. You change the timing in the writer and rerun it, and a test fails when the deck is stale.

## First bench

The first bench counted the code at a fixed 24 ns a segment through all 32 codes at each of the five Vctrl points, 3870 ns in all, at a fixed 40 ps step. The last sign-off run gave 224 s a condition. Rerun with `rundeck.py` at tt (load average near 9), it took 416 s for 104 046 time points and 394 000 iterations, and it read code 31 up to 0.36 % and code 0 up to 2.3 % off the reference (see `vco-bench-settling.md`).

## Present bench

Each segment is now as long as its band needs: the settling after the code change plus two periods of the band at the slowest condition. The writer bounds the period as 1.7 times the typical period, which at tt is (3.08 ns - code x 0.0709 ns) / (1 + 0.75 (Vctrl - 0.45 V)). ss at 1.14 V and -40 C runs at up to 1.50 times that period. Code 0 is held through the 80 ns wait after each Vctrl step, because the slowest band costs the fewest time points a nanosecond. The run is 1802 ns long.

The step comes from the truncation-error control (trtol 3) and is held to at most 40 ps. The fast bands then get the short steps they need, and the slow bands keep 40 ps. A limit of 100 ps gave 30 % fewer time points and 13 % less CPU at ss, 1.14 V and -40 C (186 s), but read the slow bands up to 0.2 % low against the reference.

| Run (schematic, `rundeck.py`) | Simulated | Time points | Iterations | CPU |
|---|---|---|---|---|
| first bench, tt | 3870 ns | 104 046 | 394 000 | 416 s |
| present bench, tt (`make osc CORNER=tt`) | 1802 ns | 56 382 | not counted | 237 s |
| present bench, ss, 1.14 V, -40 C | 1802 ns | 52 922 | 199 000 | 213 s |

`signoff sim signoff/canlume.toml osc --corner ss` ran the six ss conditions at once and took 230 to 241 s of CPU each.

The aim of 70 s a condition is not met. At about 1.1 ms an iteration and four iterations a time point, 70 s buys about 16 000 time points, while 160 readings of two periods each, at 30 to 50 time points a period, need about 40 000 with their settling. The CPU figures above were measured while seven to ten other simulations shared the machine. The first bench took 224 s in the last sign-off run and 416 s when rerun here, and scaled by that ratio the present bench would take about 115 to 130 s. That is an estimate, not a measurement.
