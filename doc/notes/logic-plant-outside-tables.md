# Logic bench: cycles outside the measured tables

The loop model holds vctrl, C1's node and the ring's input between ground and the supply. It counts, in `outside_cycles`, each cycle with the PFD enabled (enable high, preset and pd low) in which vctrl or the ring's input leaves the span that both the tuning table and the pump table cover. With the present parameter sets that span is 0.45 to 0.75 V, the tuning table's, inside the pump table's 0.40 to 0.82 V. Under preset the follower holds vctrl on vmid, so those cycles are not counted.

Every case of the logic bench logs its count, and a case fails on any such cycle unless it drives the loop out of reach on purpose. Four cases do: calibration_fails and the three cases of `logic-lock-wait-timeout.md`. The model bench prints the count for each of its logic rows, and prints lock_us, track_losses and hold_losses as nan when a row that they rest on has such a cycle.

## X and Z reads

The plant read a logic output that was X or Z as 0, so a check such as "clock good never rises" passed on an X. An X or Z read is now kept with its pin and cycle, the model is driven with the pin's last resolved level, and the next check of the case fails and names the pin. In the model rows such a read voids the row's figure as an outside cycle does.

The first run with this rule failed lock_rate at 600 MHz on every pin at cycle 0. The first case of a run starts the simulation with rst_n already low, so the logic saw no falling edge of it and its flops stayed X until the first reference edge, where the plant reads the pins. rst_n in the bench's top now starts unknown, so the first drive low is an edge and resets the logic at once, as a power-on reset does. No case reads an X since.

## Cases and rows outside the present tables

With the present tables eight cases of the logic bench fail, all on the first cycles after preset release (`python3 bench/logic.py`, tt parameter set, model). When the PFD is enabled the first comparison can see fb up to a whole reference period early or late, and a pump pulse of that length moves vctrl by up to Icp x R, about 0.38 V at tt. This is the release placement listed in the open items, and the tables do not reach that far.

| Case | Cycles outside | Vctrl reached |
|---|---|---|
| lock_rate at 600 MHz | 6 | 0.215 V |
| lock_rate at 800 MHz | 4 | 0.797 V |
| end_code, low end | 25 | 0.264 V |
| end_code, high end | 19 | 0.945 V |
| tracker_hot (ff, 125 C) | 6 | 0.886 V |
| reference_lost | 6 | 0.400 V |
| power_down | 6 | 0.294 V |
| registers (override on band 26) | 5 | 0.854 V |

The model bench's logic rows, run from the committed parameter sets of `tests/cases` in place of the block simulations, print lock_us, track_losses and hold_losses as nan at every corner (model, about 72 s of CPU a corner).

| Row | tt | ss | ff |
|---|---|---|---|
| lock at 600 / 700 / 800 / 900 MHz | 6 / 0 / 4 / 0 | 0 / 6 / 7 / 0 | 3 / 4 / 2 / 0 |
| track ramp to -40 C | 0 | 0 | 11675 (to 0.781 V) |
| track ramp to 125 C | 3040 (to 0.406 V) | 7957 (to 0.413 V) | 0 |
| hold ramp to -40 C | 3 | 0 | 11675 (to 0.781 V) |
| hold ramp to 125 C | 18183 (to 0.359 V) | 21366 (to 0.352 V) | 11018 (to 0.393 V) |

The lock rows leave the tables in the same release transient. The track ramps leave them while Vctrl passes between the tuning table's end and a trip point that lies beyond it (trip_lo 0.438 V at tt and 0.414 V at ss, trip_hi 0.798 V at ff), until the tracker steps the band. The hold ramps to 125 C end at 0.35 to 0.39 V. These rows need the tuning and pump tables measured as far as the release transient and the trip points reach.
