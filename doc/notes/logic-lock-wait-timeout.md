# Logic: lock waits that always end

The sequencer waits for lock after a search, after the band override and after a loss in hold mode. Every one of these waits now opens the clock gate only when the lock detector reports lock and both hi and lo are clear, and a wait that passes 400 reference cycles (8 us) sets calibration failed. Before the repair only a search that ended on an end code had the time-out and the hi and lo test, so the override and a hold-mode loss waited for ever, and they opened the gate on any lock.

## Cause

A band that cannot reach the rate drives the loop to the end of its range. The lock detector looks only at late, early and the fb count, so a model loop that still finds the rate there counts lock, and a loop that never finds it leaves the wait running. The cases below show both on the sequencer before the repair, with the tt parameter set as plant (model, `python3 bench/logic.py`). The plant's tuning table goes on in a straight line past its measured points, which is how the loop reached the rate far outside the window.

| Case | Vctrl 7.6 us into the wait | Before the repair | After it |
|---|---|---|---|
| override_out_of_reach: band 24 at 900 MHz (888 MHz at 0.75 V) | 0.772 V, locked, hi set | clock good high | calibration failed at 8 us |
| override_rate_change: band 26 locked at 900 MHz, then 600 MHz | 0.109 V, locked, lo set | clock good high again | calibration failed at 8 us |
| hold_loss_out_of_reach: hold on band 26, ring slowed by 35 % | 1.200 V, not locked | wait never ends | calibration failed at 8 us |

In the third case the plant's tuning table is scaled by 0.65 once clock good is high, so that band 26 gives at most 824 MHz with Vctrl at the supply. Clock good falls on the loss of lock 26 cycles later, and the sequencer waits on the held band, as hold mode does.

## Fix

The lock wait leaves for the open state only on lock with hi and lo clear, and for the failed state when its timer reaches 400 cycles, whichever way it was entered. The register that marked a search ending on an end code is gone. By calculation the worst path from reset release to clock good, with the whole 8 us wait in place of the 4 us closure and 1.3 us lock count of the typical path, is 18.0 us, under the specification's 20 us. Synthesis gives 1198 cells and no latch (`make synth`).

Each case checks that calibration failed is still clear 7.6 us into the wait, that it is set 8.2 us after the wait began, and that clock good stays low from the change until 10 us later. The reset test gains a case that reaches calibration failed from a wait on a mid-bank code with late held set. It reached the failed state after 899 cycles, while the sequencer before the repair never left the wait in the test's 4000 cycles.
