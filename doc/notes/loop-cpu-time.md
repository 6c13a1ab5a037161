# Whole loop: CPU time of the whole deck at each corner

The whole-loop deck at 900 MHz with every block on transistors (2.4 us at 50 steps an output cycle) was run once at the slow and once at the fast corner with `python3 bench/loop.py --corner ss --method whole` and `--corner ff --method whole`, side by side, while the other simulations on the machine kept the load average at 8 to 10.6 on its 8 cores. Each ngspice run got about 75 % of a core. The figures below come from the schematic netlists of that time (the loop filter at 19 kohm and 17 pF).

| Corner | CPU of the deck | CPU of the bench | Wall time | Lock error | Spur | Static phase (fb early) | Power | Settling after the 1 ns step |
|---|---|---|---|---|---|---|---|---|
| ss | 2974 s | 3287 s | 67 min | 0.71 ps | -78.7 dBc | 5.94 ps | 3.23 mW | 715 ns |
| ff | 3406 s | 3743 s | 75 min | 1.12 ps | -62.2 dBc | 72.3 ps | 4.03 mW | 646 ns |
| tt | 2687 s | 3304 s | 55 min | 0.83 ps | -70.4 dBc | 32.4 ps | 3.57 mW | 918 ns |
| tt, first sign-off | 1350 s and 1368 s | | | 0.41 ps | -68.6 dBc | 64 ps | 3.56 mW | 794 ns |

The tt row comes from `python3 bench/loop.py --corner tt --jobs 1`, run later with the filter at 16.2 kohm and 24 pF while the load average was 4 to 6, and the row below it from the two clean-clone CI runs of the first sign-off (`signoff run`, same deck). The bench now counts the settling time from the undelayed reference edge at which the step falls. Counted from 0.8 us, as the bench did before, the ss and ff waves give 732 ns and 659 ns, and the first sign-off's 794 ns is counted that way. The tt bench CPU includes 346 s of block simulations for the model, run after the deck.

The bench's CPU adds the oscillator runs and the pre-run to the deck. The deck advanced by about 50 ns of simulated time per CPU minute at ss and 40 to 45 ns at ff, against about 107 ns at tt in the clean-clone runs. The tt deck of this session advanced by 54 ns per CPU minute, half its clean-clone rate, so the load alone can double the CPU time. How much of the ss and ff cost is the corner itself has not been traced.

## Method by corner

Two runs may stand in for the whole deck only where it would take over 30 minutes of CPU a corner. Both the slow and the fast deck took 50 to 57 minutes, so `bench/loop.py` uses the two-run method there. A deck that also settles, steps and settles again would pass 30 minutes at tt as well, so the step response comes from the two runs at every corner, and the whole deck at tt stops ten cycles after C1 comes to rest (`loop-deck-cost.md`). It stays whole there because the row lock_typical needs every block on transistors at tt. Use `--method whole` or `--method split` to run one of them alone by hand, at any corner.

| Corner | Runs |
|---|---|
| tt | tuning table at 27 C; beside each other, the whole deck (compiled logic alone, placement pre-run, deck) and the two runs |
| ss, ff | tuning table at the corner's temperature and the two runs |

The two runs are the model's block simulations, three pre-runs and the ten-cycle run (reference 0.3 ns late, then 0.3 ns early), then two pre-runs and the settling run (`loop-two-run-checks.md`, `loop-rest-at-step.md`). The tuning table is the model bench's own oscillator run at the corner's temperature, and it serves both the operating point and the model, so the bench runs no oscillator deck of its own.

## CPU of the whole CI run

The clean-clone run of `.ci/run` on 2026-12-22 before this change took 270.8 min of CPU in all. Five changes brought it to 197.2 min (60 min 33 s of wall time on 8 cores, schematic):

| Change | CPU before | CPU after |
|---|---|---|
| osc row deck at the two window ends, the five-point deck kept for the model | 200 to 245 s a condition | 81 to 129 s a condition |
| wake bench with copy A only, copy B in `make wake` | 510 to 620 s a corner | 635 s over three corners |
| loop operating point from the tuning table, no oscillator runs of its own | bands and tuning runs at each corner | none |
| whole deck at tt started on frequency and stepped at 0.4 us | 2659 s | 2173 s |
| one ten-cycle run in place of two, settling run stepped at 0.8 us | 742 to 852 s and 551 to 559 s | 298 to 343 s and 428 to 438 s |

The 197.2 min leave little room. The largest cost left is the model's five-point oscillator deck, which runs fifteen times in a CI run at 190 to 283 s each.
