# Whole loop: model against transistors after the 1 ns step

## Method

The loop bench compares its own run with the model after the 1 ns reference step, at 1.4 us in the whole deck (0.4 us before the logic drove it) and 0.8 us in the settling run. It reads the run's state 1 ns before the undelayed reference edge at which the step falls: Vctrl, C1's node and the phase error of the cycle before. It then calls `model.loop.step_response` with the parameters that `characterise()` of `bench/model.py` measured at the same corner, beside or before the run. The corner's tuning table is taken at its own temperature only.

The run and the model do not rest at the same static phase, so the model gets the run's distance from its own static phase, placed on the model's static phase (found by a model run without a step). Its C1 starts as far from the model's lock as the run's C1 is from its value at the end of the run (see "Whole deck with the logic: where the step falls"); the figures below were taken with C1 on the model's lock, before that change. Both responses are then measured the same way, as the error less its mean over the last ten cycles, from the undelayed edge:

| Figure | Definition |
|---|---|
| `step_overshoot_ps`, `model_overshoot_ps` | largest excursion past zero, against the sign of the step |
| `step_settle_ns`, `model_settle_ns` | time after which the error stays within 20 ps (`measure.settling`) |
| `peak_error_pct` | 100 x abs(model - run) / run, of the overshoot |
| `settle_error_pct` | 100 x abs(model - run) / run, of the settling time |

The first error after the step is the step itself in both, 1 ns from the static phase, so the peak that can disagree is the overshoot. `step_peak_ps` and `model_peak_ps` give the largest error for reference. The bench writes both responses to `step_response.txt`, and `bench/plot_loop.py --step` draws them.

## Figures

The runs below come from the schematic netlists. The settling runs are those of `loop-two-run-checks.md`, each compared with the bench's own block simulations of the same netlists. The whole decks at ss and ff are the timing runs of `loop-cpu-time.md` (filter at 19 kohm and 17 pF), compared with `--compare-only` against parameters that `bench/model.py` had measured with that filter at the same corner. The rows that the specification judges at ss and ff are those of the settling runs.

The tt row is the whole deck of `loop-cpu-time.md` (filter at 16.2 kohm and 24 pF). The netlists changed during its 55 minutes (a larger filter and a reset delay chain in the PFD), so the block simulations that the bench ran after the deck measured other circuits, and the comparison that it printed is void. The row above compares the same wave with block simulations of a copy of the netlists as the deck had loaded them, made with `--compare-only`.

| Run | Distance from its static phase at the step | Overshoot, run and model | peak_error_pct | Settling, run and model | settle_error_pct |
|---|---|---|---|---|---|
| settling run, ss | +88.6 ps | 192.8 ps, 143.6 ps | 25.5 | 1150 ns, 1064 ns | 7.5 |
| settling run, ff | +36.3 ps | 145.1 ps, 115.5 ps | 20.4 | 925 ns, 862 ns | 6.8 |
| settling run, ss, second run | +46.4 ps | 145.7 ps, 99.3 ps | 31.9 | 1114 ns, 1027 ns | 7.8 |
| whole deck, ss | -41.4 ps | 197.3 ps, 194.9 ps | 1.2 | 715 ns, 970 ns | 35.7 |
| whole deck, ff | -1.7 ps | 196.6 ps, 195.3 ps | 0.7 | 646 ns, 672 ns | 4.1 |
| whole deck, tt | -14.1 ps | 166.4 ps, 164.2 ps | 1.3 | 918 ns, 948 ns | 3.3 |

## Unsettled runs disagree

The model agrees with the typical and fast whole decks within 5 %, where the runs sat 14 ps and 1.7 ps from their static phase at the step. It misses the overshoot of every settling run (26 % and 32 % at ss, 20.4 % at ff) and the settling time of the whole deck at ss (36 %). In each of these runs the loop had not settled from its own pull-in when the step came. The pull-in starts with the reference 1 ns late and, in the whole deck, with the ring about 0.6 % off frequency (Vctrl moved from 0.584 V at the start to 0.574 V at the end), and at ss a 1 ns error takes 0.7 to 1.15 us to come within 20 ps (the step's own settling in the two runs). At 0.8 us the whole deck was still 41 ps from its static phase and C1 was 1.25 mV above its final value. The settling run was 89 ps away with C1 0.86 mV below.

`model.loop.step_response` takes the phase but places C1 on the model's own lock Vctrl, so the part of the pull-in that the run had still to settle is lost. The bench logs a second model run that starts the same sampled loop with C1 as far from its lock as the run's C1 is from its end:

| Run | Overshoot, model with C1 offset | Settling, model with C1 offset |
|---|---|---|
| settling run, ss | 180.9 ps (6 % from the run) | 1104 ns (4 %) |
| settling run, ff | 135.2 ps (7 %) | 903 ns (2 %) |
| settling run, ss, second run | 126.3 ps (13 %) | 1093 ns (2 %) |
| whole deck, ss | 146.5 ps (26 %) | 919 ns (29 %) |
| whole deck, ff | 225.8 ps (15 %) | 688 ns (7 %) |

This brings the settling runs, whose behavioural ring cannot drift, within 13 %, but not the whole decks. There C1's final value is a poor reference, because C1 still moved by about 1 mV after the ff deck had settled in phase, so the ring's frequency at a given Vctrl drifts over the run. The model's tuning curve is static.

These causes were also checked against the whole deck at ss with the model alone and ruled out as the main cause, since no single scaling fits the run's response: pump current or Kvco from 1.0 to 1.5 times, the filter resistor from 0.8 to 1.4 times, C1 from 0.6 to 1.0 times, the vctrl capacitance at half and twice, the V-to-I pole removed, the reset overlap removed, and the model started 8 to 12.5 mV off frequency so that it reaches the run's 41 ps at the step. The run's error 60 ns after the step matches the model within 2 ps, and the run then swings back faster than the model and leaves a tail of about 40 ps that decays over 0.5 us. The vctrl dips during the 1 ns pulses are 2.1 to 2.3 times the dip that Icp over c_vctrl predicts at both corners, which suggests that part of c_vctrl (the pump's op-amp inputs behind their 26 kohm resistors) is not there at the time scale of a pulse.

## Fix: step the settling run after its pull-in

The settling run is cheap, so its reference step now comes at 1.6 us and the run ends 1.6 us later, at 3.2 us (`STEP_AT` in `bench/loop.py`). The pull-in from the 1 ns start has then settled at the slow corner, and the model sees the same state as the run. The whole deck at tt keeps its step at 0.8 us, because its CPU time is near the 30 minutes a corner. The figures below come from `python3 bench/loop.py --corner ss --jobs 1` and `--corner ff --jobs 1` with the final netlists (filter 19 kohm and 29 pF), on the schematic.

| Run | Distance from its static phase at the step | Overshoot, run and model | peak_error_pct | Settling, run and model | settle_error_pct |
|---|---|---|---|---|---|
| settling run, ss | -1.5 ps | 116.8 ps, 104.3 ps | 10.7 | 1088 ns, 1042 ns | 4.3 |
| settling run, ff | +0.1 ps | 127.6 ps, 119.8 ps | 6.1 | 891 ns, 873 ns | 2.1 |

The settling run costs 615 s of CPU at ff with the later step, against 470 s before.

## Typical corner in the clean-clone CI run

The whole deck at tt, with the final filter (19 kohm, 29 pF) and its step still at 0.8 us, gave peak_error_pct = 26.6 and settle_error_pct = 12.3 in the clean-clone run of `.ci/run` on 2026-12-22 (schematic, 2659 s of CPU for the deck). The larger C1 slows the pull-in, so the deck is further from its static phase at the step than with the first filter, which is the cause found above for the settling runs. The row agree_peak stays open at tt (first attempt). The next attempt is to start the tt deck nearer lock (the pull-in from the Vctrl that the pre-run measures in the whole core) rather than to step later, because the deck's CPU time is already near 45 minutes.

## Second attempt: start on frequency, with the reference on fb

The first attempt's runs pulled in from a reference 1 ns late and from a Vctrl read off the oscillator bench, where the ring in the whole core ran 0.27 % (tt) to 0.4 % (ss) fast. The bench now runs two pre-runs of 100 ns with the PFD disabled. The first times the ring in the run's own circuit and moves Vctrl by the frequency error over Kvco, and the second finds the feedback edge at the new Vctrl. The run then starts with C1 and vctrl at that Vctrl and the first reference edge on the feedback edge, so only the static phase is left to settle. The step comes at 0.4 us in the whole deck and 0.8 us in the settling run, which saves CPU time at every corner.

The figures below come from `python3 bench/loop.py --corner tt`, `--corner ss` and `--corner ff` of 2026-12-22 on the schematic netlists, with the final filter, while other runs shared the machine.

| Run | Start Vctrl, end Vctrl | Distance from its static phase at the step | Overshoot, run and model | peak_error_pct | Settling, run and model | settle_error_pct |
|---|---|---|---|---|---|---|
| whole deck, tt | 0.6012 V, 0.6004 V | -36.3 ps | 96.6 ps, 113.8 ps | 17.9 | 841 ns, 973 ns | 15.7 |
| settling run, ss | 0.5774 V, 0.5772 V | -14.2 ps | 110.0 ps, 105.6 ps | 3.9 | 1069 ns, 1045 ns | 2.2 |
| settling run, ff | 0.5899 V, 0.5896 V | -3.5 ps | 124.6 ps, 120.3 ps | 3.5 | 887 ns, 874 ns | 1.5 |

After the correction the pre-run's ring ran 6 ppm (tt), 16 ppm (ss) and 7 ppm (ff) from 900 MHz. Both settling runs now agree within 4 %. The whole deck at tt meets agree_peak with 17.9 %, against 26.6 % in the first attempt, but it is still 36 ps from its static phase at the step. Its Vctrl ends 0.8 mV below the pre-run's value, so the ring in the locked loop runs about 0.05 % slower than with the PFD disabled, and C1 starts that far from its lock. The C1 error decays with the filter's zero (R times C1 is 0.55 us), so at 0.4 us most of it is still there. A later step would cost about 1.1 s of CPU a nanosecond. Where the 0.8 mV comes from (the pump's pulses on vctrl at the static phase, or the load that the running PFD puts on the bias) has not been traced.

The clean-clone run of `.ci/run` on 2026-12-22 of the commit that made this change gave the same figures at every corner (schematic): agree_peak 17.9, 3.9 and 3.5 % and agree_settle 15.7, 2.2 and 1.5 % at tt, ss and ff. agree_peak is met at every corner, with 2.1 points to spare at tt.
