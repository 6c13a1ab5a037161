# VCO: cost of the five-point model deck

The model's tuning deck bench/osc_model.sp runs fifteen times in a CI run and is the largest single part of its CPU time. This note records the attempts to shorten it while keeping its tuning table within 0.05 % of frequency at every band and point. None of them met that limit, so the committed deck is unchanged.

## Where the time goes

The old tt run (bench/osc_model.sp at tt, 1.2 V, 27 C, schematic) took 56 382 time points. They were spread over the segments as follows.

| Part of each segment | Time points | Share |
|---|---|---|
| Wait at code 0 after each Vctrl step | 10 796 | 19 % |
| Settling after each code change | 13 273 | 24 % |
| Measurement windows | 30 244 | 54 % |
| Tail after each window | 2 069 | 4 % |

The slow bands run at the 40 ps step limit, about 28 points a nanosecond, and code 31 at 0.75 V runs at about 47. The step limit cannot grow, since ff, 1.26 V, 125 C runs code 0 at 512 MHz, and 40 ps already gives only 49 steps a cycle there. A single transient has only one step limit, so the waits and the settling cannot run at a coarser step than the windows.

The deck already steps Vctrl only four times, reading all 32 bands at one point before moving to the next. No other order needs fewer steps.

## Shorter schedule

The attempt cut three parts of the schedule and kept the 2 ns and 5 ns settling after each code change.

| Setting | Old deck | Attempt |
|---|---|---|
| Wait at code 0 after each Vctrl step | 80 ns | 60 ns |
| Window length, in slowest periods | 2 | 1.8 |
| Tail after each window | 0.3 ns | 0.1 ns |
| Simulated time | 1802 ns | 1592 ns |

A window of 1.8 slowest periods still holds at least two rising and two falling edges at ss, 1.14 V and -40 C, which runs at up to 1.50 times the typical period against the writer's bound of 1.7 times. You can write the attempt's decks into a folder of your own with `python3 bench/osc_deck.py --folder <folder> --wait 60e-9 --periods 1.8 --tail 0.1e-9 --usage` and run its osc_model.sp.

Each run below is schematic, from `rundeck.py`, with two runs sharing the machine at a time. CPU time moved by up to 10 % between two runs of the same deck, so the iteration count from ngspice's `rusage` is the steadier measure.

| Condition | CPU, old deck | CPU, attempt | Iterations, old deck | Iterations, attempt |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 120 s | 107 s | not counted | 203 105 |
| ss, 1.14 V, -40 C | 95 s and 106 s | 93 s | 199 023 | 177 578 |
| ff, 1.26 V, 125 C | 123 s and 131 s | 123 s | 258 117 | 230 675 |

The attempt cut the accepted time points and the iterations by 11 % at all three conditions, well short of a 30 % cut.

| Condition | Largest change of a reading | Readings changed by more than 0.05 % |
|---|---|---|
| tt, 1.2 V, 27 C | +0.073 % (code 28, 0.45 V) | 6 of 160 |
| ss, 1.14 V, -40 C | -0.090 % (code 28, 0.75 V) | 17 of 160 |
| ff, 1.26 V, 125 C | +0.061 % (code 29, 0.75 V) | 3 of 160 |

The shorter wait left no trace at code 0 or code 1, which changed by at most 0.04 % at any point. The large changes fall on the fast bands and carry no common sign, with mean changes below 0.002 %. They are the bench's own scatter between two runs whose ring phases differ at each window, as seen between the row and model decks (`vco-row-bench-step.md`). Reading the edges of the tt runs with a cubic fit through four points in place of a straight line still left a largest change of 0.052 %, so most of the scatter comes from the simulated waveform and not from how the edges are read.

## Outcome

Any change of the schedule moves the ring's phase at every window and shifts some readings by 0.06 to 0.09 %. A limit of 0.05 % on every reading is therefore below the deck's own reproducibility, and a schedule change is unlikely to pass it. The cuts tried here gave 11 % fewer iterations. A 30 % cut would need a coarser step outside the windows, which a single transient with one step limit cannot give.
