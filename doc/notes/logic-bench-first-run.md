# Logic bench: first run around the model

The first run of `bench/logic.py` (16 cases, the loop model with the tt parameter set as plant) failed 6 checks in two cases. The model bench's logic rows at tt counted slips in both drift ramps. None of the causes is traced yet.

## tracker_hot

With the ff parameters at 125 C, clock good falls with fb held 100 ps after ref, with fb held 100 ps before ref, and after each of the two band steps. Both band steps go the right way (hi moves the band up, lo moves it down), and STATUS counts two losses of lock. The fb count is read on the falling reference edge, 10 ns from fb, so a 100 ps offset should not reach it. The suspect is the plant. When the phase is forced, its first cycle can place a lone fb edge in mid-cycle, next to the falling edge at which the count is read. The next step is to log the per-cycle fb count and the lock detector's cause of loss in that case.

The losses came from the plant's phase forcing and from the loop model's count at a band step, not from the logic. `logic-bench-tracker-and-watchdog.md` traces both and gives the mends.

## reference_lost

After the reference stops, clock good and gate_enable have not both fallen within 8 fb cycles. The watchdog counts fb cycles from the last reference toggle that it sees through its two-flop synchroniser, so it fires about 10 fb cycles after the last reference edge. Either the watchdog must count from 6 (leaving 8 from the real edge) or the case reads the rule as counting from the synchronised toggle. The case still watches only 10 cycles, so the real figure is not known.

The watchdog now counts falling reference edges in Gray code and stops its idle count three short, so clock good and the gate fall on the eighth fb edge after the last reference edge, and the case watches the whole stop and the recovery (`logic-bench-tracker-and-watchdog.md`).

## Drift ramps

At tt the logic reported no loss of lock in either mode, but the model's slip count was 1 (track, to -40 C), 3 (track, to 125 C) and 1 (hold, to 125 C). The plant counts fb edges per reference cycle, and a fb edge that moves across the reference edge is counted 0 in one cycle and 2 in the next, which a per-cycle count reads as two slips. A slip should be read from the running difference of fb and reference edges, which was not done yet.

The plant now counts slips from the pairing of fb and reference edges, and no ramp at tt, ss or ff shows a slip or a loss of lock ("Logic rows: lock time and drift").
