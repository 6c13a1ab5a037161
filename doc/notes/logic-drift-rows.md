# Logic rows: lock time and drift

The model bench ends with the logic rows, which run the RTL on Icarus with the loop model of the logic bench as its plant. The logic first locks at each of the four rates at the corner's own temperature. It then calibrates at 27 C at 900 MHz in track mode and in hold mode, and the plant ramps the temperature linearly to -40 C and to 125 C over 50000 reference cycles (1 ms). A ramp counts the logic's losses of lock (from the loss count in STATUS) and the cycle slips that the plant sees while clock good is high. The drift rows take the sum of the two.

The figures below come from the model, not from a circuit simulation. At every corner the logic flags no loss and the plant sees no slip.

| Corner | lock_us | track_losses | hold_losses | Track band steps | Hold band steps | CPU |
|---|---|---|---|---|---|---|
| tt | 12.14 | 0 | 0 | 1 | 0 | 95 s |
| ss | 12.06 | 0 | 0 | 1 | 0 | 94 s |
| ff | 12.18 | 0 | 0 | 2 | 0 | 101 s |

The CPU figure is that of the whole rows run of one corner, with three corners running at once. Each ramp calibrates on its own band at 27 C, which can differ from the lock row's band at the corner's temperature.

| Ramp (band at 27 C) | tt (26) | ss (30) | ff (20) |
|---|---|---|---|
| Track to -40 C: end Vctrl, peak phase | 0.739 V, 18 ps | 0.702 V, 29 ps | 0.781 V, 5 ps |
| Track to 125 C: steps, end Vctrl, peak phase | 26 to 25, 0.447 V, 4121 ps | 30 to 29, 0.463 V, 6007 ps | 20 to 19 to 18, 0.531 V, 2870 ps |
| Hold to -40 C: end Vctrl, peak phase | 0.739 V, 25 ps | 0.702 V, 57 ps | 0.781 V, 4 ps |
| Hold to 125 C: end Vctrl, peak phase | 0.359 V, 25 ps | 0.352 V, 57 ps | 0.394 V, 6 ps |

The peak phase is the largest phase error of the model while clock good is high.

## Band steps in track mode

Every band step comes on the way to 125 C, when Vctrl falls through trip_lo and lo has stayed set for TRACK_PERSIST cycles (20 reference cycles from lo to the step, synchroniser included). The step slows the ring by about 6 % (tt), 8 % (ss) and 4 % (ff), and the phase peaks 7 cycles after the step, at 4.1 ns (tt), 6.0 ns (ss) and 2.8 to 2.9 ns (ff). Late or early is then set for 51 (tt), 68 (ss) and 39 to 40 (ff) cycles, well inside the 256 cycles of TRACK_HOLDOFF, and Vctrl is back near 0.52 V 300 cycles after the step. The fb count is read on the falling reference edge, 10 ns from the lock point, so the step at ss leaves about 4 ns of margin before a step could change a count.

On the way to -40 C no step is needed. Vctrl ends 22 mV (tt), 21 mV (ss) and 17 mV (ff) below trip_hi.

## Hold to 125 C

In hold mode the band stays put, and Vctrl ends at 0.351 V (ss), 0.358 V (tt) and 0.394 V (ff), inside the tuning table, which reaches 0.3 V, and the pump table, which reaches 0.05 V (`model-table-ends.md`). The zero in hold_losses therefore rests on measured points. Track mode goes below 0.45 V only at ss, where trip_lo lies at 0.414 V, just before its step.

## Slip count

The plant pairs each fb edge with a reference edge and counts a slip whenever the pairing has to move by a whole cycle. This is the running difference of fb and reference edges, read with the place of each fb edge in its cycle. The first edge after clock good rises pairs with the nearer reference edge. An edge more than one period after its reference edge, or a reference cycle whose fb edge has not come by the next reference edge, moves the pairing on by one. An edge more than one period before its reference edge moves it back. An edge that moves across the reference edge changes nothing, while a cycle lost or gained moves the pairing for good. `tests/test_slip_count.py` checks the rule with fb edges in lock, dithering across the reference edge, moving across it once, running 1 % slow or fast (9 or 10 slips in 1000 cycles) and stopped (a slip each cycle).

The earlier count took every cycle without exactly one fb edge as a slip. A 5000-cycle track ramp to 125 C at tt, with the plant alone, gave 3 slips that way and 0 with the pairing.

## ss: no lock at 27 C

Before the watchdog was mended, no ramp at ss gave a figure. The logic never left the bias wait. At ss and 27 C, band 16 with Vctrl preset to vmid runs fb at 0.47 of the reference rate (1420 edges in 3004 cycles). The watchdog then saw its reference toggle through fb at the same level for 8 fb cycles at a time, so it raised the reference loss flag 110 times in 3000 cycles, and each time it reset the sequencer. With the watchdog on a 3-bit Gray count of reference edges in a copy of the RTL, the logic calibrated on band 30 and gave clock good after 592 cycles. The watchdog in rtl/ now counts falling reference edges in a 4-bit Gray code (see "Logic bench: tracker_hot and reference_lost"), and the rows above run with it.

## CPU

The rows run as one cocotb test, and each row started a new plant without stopping the last one. During the fourth ramp eight loop models stepped at every reference edge, and the newest one's writes happened to land last. A corner took about 430 s of CPU. Each row now stops the plant of the row before it, so a corner takes 87 to 101 s, the ramps stay 50000 cycles long and the model still runs its 16 sub-steps a cycle.

## Runs

The figures come from the logic rows alone, run at each corner with the committed parameter set:

```
python3 -c "import json, sys; sys.path.insert(0, 'bench'); import logic; print(json.dumps(logic.model_rows('$PWD/tests/cases/plant_tt.json', '$PWD/build/rows_tt'), indent=1))"
```

The log of that run (in cocotb's output) gives each ramp's losses, slips, band steps with their cycle, peak phase and end Vctrl, and the CPU comes from the process's own and its children's usage. The step transients come from a per-cycle log of the model's phase, flags, band and Vctrl through the track ramp to 125 C, written by a cocotb module built with the bench's own `simulate()` and not kept. The ss trace of the bias wait and the copy of the RTL with the 3-bit Gray count were likewise not kept. `python3 bench/model.py` was not run.
