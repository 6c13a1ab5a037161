# Logic bench: tracker_hot and reference_lost

The first run of the logic bench failed 6 checks in tracker_hot and reference_lost (`logic-bench-first-run.md`). In tracker_hot the logic was right, and the losses came from two faults of the plant, one in the bench's phase forcing and one in the loop model's count at a band step. In reference_lost the watchdog fired late, and a first attempt to make it fire sooner showed that it could also trip while the reference runs. With the mends below, `python3 bench/logic.py` prints failures = 0 and cases = 16.

## tracker_hot: forced phase

The case holds fb 100 ps after ref for 300 cycles, then 100 ps before it for 300 cycles. The plant set the held phase after the model had counted the cycle with its own phase. In the first held cycle the model's phase was -5.5 ps, so the edge paired with the next reference edge had already been counted in that cycle, and the forced phase then moved that edge into the next cycle as well. `edge_times()` found neither phase in the cycle and put the lone edge at 10 000 ps, and the next cycle put its edge at +100 ps. fb thus had one edge more than the reference. The lock detector's 32-cycle window counted 33 and flagged a loss 26 cycles into the hold. The Gray count never saw the 100 ps itself.

A second fault waited behind the first. With the phase forced, the model's pump still delivered 100 ps of up current every cycle, and Vctrl rose from 0.6003 to 0.6037 V in those 26 cycles. Once the ring runs about 0.5 % fast, the model counts 2 edges a cycle while the plant still places one edge at +100 ps, which no real loop does.

The plant now holds a forced phase as a loop in balance at that offset. A static offset lasts only while a leak or mismatch cancels the pump's charge, so the filter and the ring go back to their state at the start of each held cycle. The edge paired with the next reference edge moves with the phase, so a cycle gains that edge when the phase turns early and loses it when the phase turns late. `edge_times()` places two edges in one cycle at their own phases, after this reference edge and before the next, and spreads edges evenly only when fb runs far off the rate.

## tracker_hot: band step in the model

With the hold mended, the lo step still dropped clock good. At ff and 125 C the loop sat at +0.005 ps when the tracker stepped the band from 18 to 17. The model returned a count of 0 for that cycle, although its edge arrived 0.005 ps after the reference edge and the next one 734 ps after the next reference edge. The window then counted 31 and flagged a loss.

The model finds the first edge of a cycle by running the oscillator's phase back over the divider delay, and it did so with the frequency of the new band. Band 17 runs about 5 % slower, so the edge in flight appeared to have left the divider before the window opened. The ring ran on the old band until the reference edge, so the model now takes the frequency from before the band change for the edges launched before the cycle. A step up at the same point counts the same before and after. The model's own rows never change the band within a run, so only the logic rows around the model can move, and the tracker's steps in the drift ramps take this path.

| Model, ff, 125 C, 900 MHz, settled on band 18 (+0.005 ps) | Before | After |
|---|---|---|
| Count in the cycle of the step to band 17 | 0 | 1 |
| Edges in 2001 cycles from the step to band 17 | 2000 | 2001 |
| Count in the cycle of the step to band 19 | 2 | 2 |
| Edges in 2001 cycles from the step to band 19 | 2001 | 2001 |

## reference_lost

The watchdog flipped a toggle on every rising reference edge, passed it into the fb domain through two flops and compared it on a third, and then counted 8 fb cycles without a change. The toggle reaches the compare on the third fb edge after the reference edge, so the flag rose on the eleventh fb edge after the last reference rise. The design review asks for clock good and the gate to fall within 8 fb cycles of the last reference toggle.

Taking the three edges off the idle count alone is not enough. A toggle that flips once a reference cycle shows no change to fb whenever fb samples it after an even number of reference edges, and fb runs near half the reference rate during the search and in calibration_fails. With the idle limit cut to 5, the reference loss flag was set with the reference running in both cases. In lock, the toggle also flips on the rising reference edge, where fb rises, so every sample falls in the first flop's setup window.

The watchdog now counts falling reference edges in a 4-bit Gray counter, which fb samples through the two-flop synchroniser and compares with its previous sample. The falling edge lies half a cycle from the lock point, so the sample is clean in lock. A change is hidden only when a multiple of 16 reference edges falls between two fb edges, that is with fb at 3.2 MHz or slower. The slowest ring in the parameter sets (band 0 at 0 V) gives 11 MHz at N = 18, and calibration_fails, at half the ring's frequency, about 6 MHz. The idle count stops at WATCHDOG_CYCLES less 3, so the flag rises on the eighth fb edge after the last counted reference edge. If the first of those fb edges falls in the first flop's setup window, the flag rises on the ninth edge, which is still within 8 fb periods plus that window.

The case now stops the reference for 2 us twice, once low (the last edge is a fall) and once high (the last edge is a rise). It records every fb rise and every change of clock good and the gate through each stop, and checks the fall against the last reference edge in fb edges and in free-running fb periods. It also checks that both outputs stay low for the rest of the stop and that the sequence is held in reset. After the return it checks the reference loss flag in STATUS, clock good within 1000 cycles, the new start from the bias wait, and 300 cycles without a drop. The reference loss flag must also be clear before the stops and at the end of calibration_fails, end_code and tracker_hot.

| Watchdog, tt | Stopped low | Stopped high | False trips with the reference running |
|---|---|---|---|
| Toggle, idle limit 8 (before) | edge 10, 190 ns, 9.50 fb periods | edge 11, 190 ns, 9.50 fb periods | none |
| Toggle, idle limit 5 | | | calibration_fails, and the lock before reference_lost's stops |
| Gray count of falling edges, idle limit 5 (now) | edge 8, 150 ns, 7.50 fb periods | edge 8, 130 ns, 6.50 fb periods | none |

Clock good came back 580 cycles after the return from the low stop and 606 cycles after the return from the high stop. The fb period in the table is that of the plant's free-running fb (20.0 ns). Its first edge after the high stop comes 10 ns after the last reference rise, so the fall there comes 6.5 periods after that rise.

## Runs

Every run below is `python3 bench/logic.py` in a copy of the tree, with the named files from the named state. The model figures come from a short script that settles `ModelLoop` of `tests/logic/plant.py` on band 18 at ff and 125 C for 3000 cycles and then steps the band. The trace figures of the first two sections come from a per-cycle log of tracker_hot (the model's count and phase, and the lock detector's window), written by a cocotb module that was built with the bench's own `simulate()` and is not kept.

| State | failures | cases | Failed |
|---|---|---|---|
| Before the mends | 6 | 16 | tracker_hot 5, reference_lost 1 |
| Plant mended, model as before, new case and watchdog | 2 | 16 | tracker_hot: drop after the lo step, loss count |
| Every mend, watchdog as before | 4 | 16 | reference_lost: the low and the high stop, 2 checks each |
| Every mend, toggle with idle limit 5 | 2 | 16 | reference lost flag in calibration_fails and in reference_lost |
| Every mend | 0 | 16 | |
| Every mend with `tests/faults/logic_fb_count_rising_edge.patch` | 9 | 16 | tracker_hot 7, mode_entry hold and track |

`make synth` passes (1223 cells), `python3 tests/logic/run_reset_test.py` passes its 14 cases, and the bench takes about 7 s of CPU.
