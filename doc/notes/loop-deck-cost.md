# Whole loop: where the deck's CPU goes

The whole deck at tt had grown to 3 us with the logic in d_cosim, and took 4053 s of CPU in the clean-clone CI run that released it. On another machine of the same kind it took 6810 s, past the 45 minutes that one ngspice run may take. This note records what was measured to find the cost, and what the deck now does.

## The logic's path costs nothing per time point

Short decks of the whole core at tt (schematic, 900 MHz, band 26, 50 steps an output cycle) were run side by side on an idle machine, with the controls either from sources or from the logic through d_cosim.

| Deck | Simulated | Time points | Iterations | CPU |
|---|---|---|---|---|
| controls from sources, PFD enabled at 100 ns | 300 ns | 14 601 | 59 153 | 174 s |
| logic through d_cosim, as in the deck | 300 ns | 19 170 | 70 576 | 212 s |
| logic, as in the deck | 150 ns | 8 829 | 31 852 | 104 s |
| logic, bridge input delays 50 ps in place of 1 ps | 150 ns | 8 829 | 31 852 | 115 s |
| logic, d_cosim output delay 1 ns in place of 1 ps | 150 ns | 8 822 | 31 766 | 113 s |
| logic, late, early, hi and lo left off the bridge | 150 ns | 8 829 | 31 886 | 117 s |
| logic, never clocked (reference kept off the bridge) | 150 ns | 8 829 | 31 812 | 114 s |

Every deck costs about 12 ms of CPU a time point, with the logic or without it. The bridge and co-simulation delays and the number of inputs do not change the count of time points, and neither does the logic's activity: the deck whose logic never leaves reset takes the same points. The extra points of the logic's deck come from the state of the core, which the logic holds in preset on band 16 through its bias wait and then releases into an acquisition with large phase errors. The deck is step-limited at 49 points a nanosecond while locked, so its cost is set by its length in simulated time and by the machine's load, which alone moved the same deck's CPU by a factor of up to 1.7.

## Shorter deck

The step response moved out of the whole deck into the settling run at every corner, so the whole deck at tt now ends ten reference cycles after C1 comes to rest. Its tail had been the other cost. The logic released preset at a phase error set by where the ring on band 16 happened to stand, up to half a reference period, and the acquisition from there left C1 2.6 mV from its end at clock good. The relaxation with R x C1 (0.55 us) then needed about 1.3 us more to bring C1 under 0.1 mV of movement in ten cycles, so the deck would have run about 2.3 us.

The bench then placed the reference so that the loop closed with fb 0.5 ns early (`doc/notes/loop-whole-deck-placement.md`; it now places fb 1 ns late), and the deck ran 1.2 us from preset release.

| Deck | Simulated | CPU |
|---|---|---|
| Whole deck with the step, in the clean-clone CI run before this change | 3.0 us | 4053 s |
| Placement pre-run, to the loop's first comparison, in the clean-clone CI run of this change | 0.24 us | 225 s |
| Whole deck to rest and ten cycles, same run | 1.43 us | 1598 s |

In that run C1 came to rest at 0.898 us and the lock window ended 0.35 us before the deck did. At 700 MHz the window ended only 70 ns before it. At 600 and 800 MHz the loop locks 14 and 10 mV away from the level at which preset holds vctrl, and C1 relaxes over that distance with R x C1. With 2.4 us after the release (`--tail 2.4e-6`) the deck came to rest at 2.15 us at 800 MHz, and at 600 MHz C1 moved less than 0.1 mV in ten cycles only from about 2.45 us, too late for the ten cycles after it (the README's table by rate).

## End at the lock window

The deck now ends when its lock window ends, and the ngspice run decides it. Its control block pauses the transient once a reference cycle and reads clock good and C1 there, C1 as the bench reads it, 2 ns ahead of the edge that v(ref) shows. While clock good has been high since the pause before, it keeps the sample, and it tests the newest sample that has ten more on each side with the bench's rest rule. Once C1 is at rest, the deck runs on to 0.75 of a reference period past the lock window's last edge, past the fb edges that the static phase reads, and stops. The 1.2 us after preset release (`--tail`) remains the deck's bound, so a deck whose C1 comes to rest late still stops there. The bench reads every figure from the wave as before, and it fails when clock good never rises, when C1 never comes to rest, and when the wave stops short of the lock window that it finds.

Each pause falls on the corner where the reference source starts its fall, which is a breakpoint of the source, so the pauses add no time point. The resume still moves the solution within the solver's tolerance. Two copies of the deck at b95b413, run to 0.35 us with and without the pauses, had the same 22 746 time points, but after the first pause their reference and fb edges differed by up to 11 fs and vctrl by up to 0.2 uV. The behavioural blocks, whose oscillator, dividers and PFD are event-driven, turn such a difference into picoseconds. On them, with `--tail 2.4e-6` and the placement change of `doc/notes/loop-behavioural-placement.md` in a copy of the bench, C1 came to rest at 1.662 us with the pauses against 1.602 us without, and the lock error moved from 5.49 to 3.72 ps. Ending the deck early changed nothing there, since the same deck with the pauses but run to its bound gave the same figures to the printed digit.

| Deck | Simulated | CPU |
|---|---|---|
| Whole deck to rest and ten cycles, clean-clone CI runs (extracted pump) | 1.43 us | 1598 to 1850 s |
| Whole deck ending with its lock window, run at b95b413 (schematic pump) | 1.113 us | 1204 s |
| Whole deck ending with its lock window, clean-clone CI run of a1c6735 (extracted pump) | 1.113 us | 1357 s |

The second deck was run with `python3 bench/loop.py --corner tt --method whole`, which simulates the pump's schematic. Clock good rose at 0.678 us and C1 came to rest at 0.898 us, as in the CI run, and the deck stopped at 1.1127 us, 15.0 ns after the lock window and 0.335 us before its bound at 1.4476 us. It took 92 073 time points at 13 ms each. Over the window it gave a lock error of 1.00 ps, a spur of -68.9 dBc, a static phase of 38.75 ps with fb early and a power of 3.571 mW, where the CI run gave 1.79 ps, -87.4 dBc, 6.2 ps and 3.573 mW with the extracted pump. The pauses do not explain the differences in spur and static phase, given the check above. This run does not separate the extracted pump's share from the run-to-run movement of the static phase that `signoff/pending` records.

The model's five-point oscillator deck (bench/osc_model.sp) stays the largest repeated cost. It runs nine times in the model bench (three temperatures at three corners), three times in the loop bench (the corner's own temperature) and three times in the jitter fault's rerun of the model bench, at 190 to 283 s each (`doc/notes/vco-model-deck-cost.md`).
