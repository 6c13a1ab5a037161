# Whole deck with the logic: where the step falls

The whole deck at tt runs the RTL through d_cosim on Icarus, with the band override written over APB in the bench's wrapper (`bench/loop_logic.sv`, bias wait 8 cycles, lock count 16 cycles). The logic holds preset, with Vctrl on vmid and band 16, through its bias wait, and then releases preset on the override band. The deck therefore no longer starts on frequency with the reference on the fb edge. It acquires from the preset, and the lock figures and the step must come after clock good.

## Attempt 1: step at 0.4 us

The step stayed at 0.4 us, where it had been when the deck started on frequency. Clock good rose at 0.823 us, after the step, so the step fell in the acquisition. The clean-clone CI run of that commit gave, at tt: lock error 7.61 ps, spur -56.0 dBc, static phase 0.74 ps, power 3.566 mW, and agree_peak 83.3 % and agree_settle 28.1 % against the specification's 20 %. Those two rows had been met before (17.9 % and 15.7 %).

## Attempt 2: step at 1.4 us

The step moved to 1.4 us, and the bench now fails when clock good has not risen before the step. One run of `python3 bench/loop.py --corner tt` (schematic netlists, RTL with the Gray-count watchdog) gave:

| Figure | Value |
|---|---|
| clock good | 0.982 us |
| lock error | 2.86 ps |
| spur | -64.9 dBc |
| static phase | 21.45 ps, fb early |
| power | 3.566 mW |
| step overshoot, run | 161.1 ps |
| step settling, run | 1029.7 ns |
| CPU of the deck | 3896 s (4246 s of wall time for the bench), 3422 s in the CI run |

At the step the run was still 62.1 ps from its static phase, with C1 1.21 mV below its final value. The model's step response puts C1 on the model's own lock, so it started without that residue. It overshot 102.8 ps and settled in 942.1 ns, a peak error of 36.2 % and a settling error of 8.5 %.

The comparison now starts the model's C1 as far from the model's lock as the run's C1 is from its end, as it already did for the phase against each static phase. Run again with `--compare-only` on the same wave, the model overshoots 149.6 ps and settles in 1045.3 ns, so peak_error_pct is 7.1 % and settle_error_pct is 1.5 %. The bench prints the C1 offset (`model_c1_offset_mv`) and the overshoot with C1 on the lock (`model_overshoot_at_lock_ps`) beside the rows. The settling runs at ss and ff start on frequency, so their C1 offsets are small. The clean-clone CI run of this change gave these figures, with the tt deck repeating the run above to the figure:

| Run | C1 from its end | Overshoot, run | Model, C1 at the run's offset | Model, C1 on its lock | peak_error_pct | settle_error_pct |
|---|---|---|---|---|---|---|
| whole deck, tt | -1.21 mV | 161.1 ps | 149.6 ps | 102.8 ps | 7.1 | 1.5 |
| settling run, ss | +0.20 mV | 110.0 ps | 98.0 ps | 105.6 ps | 10.9 | 4.2 |
| settling run, ff | +0.06 mV | 124.6 ps | 118.0 ps | 120.3 ps | 5.3 | 2.1 |

At ss the new rule moves the model away from the run (4.0 % with C1 on the lock), because a 0.2 mV offset already shifts the model's overshoot by 7.6 ps. The offset is taken from the run's mean C1 over its last ten cycles, which still carries the pump's ripple, and how much of the 0.2 mV is ripple was not traced.

Clock good came at 0.982 us here against 0.823 us in attempt 1. The watchdog in rtl/ changed between the two runs, and the difference was not traced.

## Cost

The deck now runs 3.0 us instead of 2.0 us, and d_cosim slows it, so it took 3896 s of CPU against about 2000 s. The loop bench's time-out in the sign-off configuration went from 90 to 150 minutes. A later step would leave less residue at the step but would add about 13 minutes of CPU for every 0.5 us.

## Open points

- The whole deck still runs the two pre-runs that find the Vctrl at which its ring is on 900 MHz. With the logic's preset on vmid that Vctrl serves only as the deck's initial condition, which the preset overrides in the first cycles, and the pre-runs place the reference's first edge. They cost about three minutes of wall time. Dropping them would move the deck's figures, so it waits for the next run of the deck.
- The watchdog's count of reference edges repeats the Gray counter of the fb count in shape, on another clock edge. A shared counter module would need an inverted reference clock in the RTL, which the flow would then have to time, so both stay as they are.
