# VCO: oscillator bench run time

The cost of an oscillator bench is set by the number of Newton iterations, about 1.1 ms each on this machine while seven to ten other simulations share it. Nearly all of that time goes into the PSP models of the bias cell, the op-amp and the ring, so the bench's own sources and inverters add little. The iterations follow the number of oscillator cycles simulated and the time points a cycle.

Two decks are written by bench/osc_deck.py from the same schedule code. You change the timing in the writer and rerun it, and a test fails when either deck is stale.

| Deck | Vctrl points | Used by | Simulated |
|---|---|---|---|
| bench/osc.sp | 0.45 and 0.75 V | the rows range_low, range_high and band_overlap (bench osc), `make osc` | 843 ns |
| bench/osc_model.sp | 0.45, 0.525, 0.6, 0.675 and 0.75 V | the loop model's tuning table (bench model), `make tuning` and its plot | 1802 ns |

The rows need every band at the two ends of the Vctrl window only, so the sign-off's bench reads two points. bench/osc_post.py reads the row deck by default and the model deck with `--model`, taking both point sets from the writer.

## First bench

The first bench counted the code at a fixed 24 ns a segment through all 32 codes at each of the five Vctrl points, 3870 ns in all, at a fixed 40 ps step. The last sign-off run gave 224 s a condition. Rerun with `rundeck.py` at tt (load average near 9), it took 416 s for 104 046 time points and 394 000 iterations, and it read code 31 up to 0.36 % and code 0 up to 2.3 % off the reference (see `vco-bench-settling.md`).

## Schedule

Each segment is as long as its band needs: the settling after the code change plus two periods of the band at the slowest condition. The writer bounds the period as 1.7 times the typical period, which at tt is (3.08 ns - code x 0.0709 ns) / (1 + 0.75 (Vctrl - 0.45 V)). ss at 1.14 V and -40 C runs at up to 1.50 times that period. Code 0 is held through the wait after each Vctrl step, because the slowest band costs the fewest time points a nanosecond. The wait is 80 ns after each 75 mV step of the model deck and 200 ns after the single 0.3 V step of the row deck, whose V-to-I slews for longer (`vco-row-bench-step.md`). Apart from that wait, both decks use the same segments, so a row deck reading is taken at the same time after its code change, over the same window, as the model deck's reading of the same band and point.

The step comes from the truncation-error control (trtol 3) and is held to at most 40 ps. The fast bands then get the short steps they need, and the slow bands keep 40 ps. A limit of 100 ps gave 30 % fewer time points and 13 % less CPU at ss, 1.14 V and -40 C (186 s, five-point deck), but read the slow bands up to 0.2 % low against the reference.

## Cost

The five-point deck was the sign-off's bench until the row deck replaced it. Each pair of runs in the table below ran at the same time on this machine, with two to four other simulations sharing it (schematic, `rundeck.py`).

| Run | CPU, five-point deck (1802 ns) | CPU, row deck (843 ns) |
|---|---|---|
| tt, 1.2 V, 27 C | 220 s | 92 s |
| ss, 1.14 V, -40 C | 181 s | 84 s |

`signoff sim signoff/canlume.toml osc --corner tt -j 2` ran the row deck at the six tt conditions, two at a time, and took 85 to 99 s of CPU each. The last clean-clone sign-off run, on a fuller machine, took 206 to 222 s a condition at tt with the five-point deck. No reading of the six row tables differs from that run's reading of the same band and point by more than 0.087 % (code 29 at 0.75 V, 1.14 V, -40 C).

The row deck's figures agree with the five-point deck's. Every reading at 0.45 V is the same to the last digit, and no reading at 0.75 V differs by more than 0.062 % at tt and 0.089 % at ss, 1.14 V and -40 C.

| Figure (schematic, `rundeck.py`) | tt, 1.2 V, 27 C, five points | tt, row deck | ss, 1.14 V, -40 C, five points | ss, row deck |
|---|---|---|---|---|
| low_mhz | 324.64 | 324.64 | 216.71 | 216.71 |
| high_mhz | 1376.76 | 1375.98 | 1013.02 | 1012.70 |
| overlap_pct | 64.68 | 64.72 | 69.18 | 69.21 |

## Wake bench

bench/vco_wake.sp, the bench of the row wake_settled, simulated two oscillators with their bias cells: copy A with settle high through the bias wait, and copy B with settle held low. Only copy A serves the row, so copy B moved to the design deck bench/vco_wake_nobypass.sp, which `make wake` runs beside it. bench/vco_wake_post.py prints the figures of copy B only when given that deck's folder, and takes them against copy A's final frequency.

Each deck simulates one oscillator with its bias cell for 2.2 us at a 40 ps step. The two decks together took 314 s of CPU at tt against 407 s for the old deck, likely because the old deck took the time steps of both rings for each of them.

| Run at tt (schematic, `rundeck.py`, `make wake CORNER=tt`) | CPU | settled_pct_wait_a | settled_pct_wait_b |
|---|---|---|---|
| old deck, both copies | 407 s | 100.12 | 57.78 |
| bench/vco_wake.sp, copy A | 164 s | 100.13 | |
| bench/vco_wake_nobypass.sp, copy B | 150 s | | 57.78 |

`signoff sim signoff/canlume.toml wake --corner tt` ran bench/vco_wake.sp in 200 s of CPU and gave wake_settled 100.13 %. The last clean-clone sign-off run took 441 to 579 s a corner for the old deck, and 504 s at tt. Copy B still runs at 57.8 % of copy A's final frequency at the end of the 1.28 us wait, and at 59.3 % at the end of the run.
