# Logic: the PFD's enable at the loop's release

The PFD compares the first reference edge and the first fb edge that reach it after its enable rises. The logic first registered enable on the rising reference edge, so an fb edge that followed that edge by more than the enable's clock-to-output reached an enabled PFD and was compared with the next reference edge. A late fb then drove a down pulse of most of a period, the wrong way. In the whole deck at tt placed with fb 1.36 ns late at the first comparison, vctrl fell to 0.212 V 80 ns after preset release and clock good came at 1.715 us, where the deck placed 0.5 ns early gave 0.678 us.

The next version registered enable on the falling reference edge from the sequencer's state. Preset is registered on the rising edge from the state before that edge, so enable rose half a period before preset fell, and the first comparison came while the vmid follower still held vctrl.

## Fix

`rtl/canlume_sequencer.sv` registers enable on the falling reference edge as `loop_state && !preset`, from the registered preset. The release therefore runs in this order:

1. Preset falls on a rising reference edge, and vctrl holds its level on the filter.
2. Enable rises on the next falling edge, half a period from the lock point.
3. The PFD makes its first comparison on the rising edge after that, with fb paired with its nearest reference edge.

When the logic leaves the loop for a close, a stop or a new search, enable falls half a period before preset rises.

## Why the logic bench did not see it

The bench's plant runs one model cycle at each rising reference edge, with the pins as they stood just before that edge, so a pin registered on the rising edge reaches the model one cycle late. After a cycle with the PFD disabled, the model pairs the next reference edge with the first fb edge after the reference edge before it, which is what a PFD enabled exactly on that reference edge would do, whatever the logic did. An enable on either edge therefore looked the same to the bench. With enable ahead of preset, the plant also read preset high in the cycle of the first comparison and pumped nothing, so the release sweep judged a pulse that never reached the loop.

The plant now records the times at which enable rises and preset falls. In the first cycle that it reads enable high, it applies the PFD's rule: when the fb edge that the model pairs with this reference edge came before enable rose, the PFD takes the fb edge after it. It also records whether preset was still high when that first pulse started, at the compared fb edge when fb is early and at the reference edge otherwise. The release sweep fails such a release. With the earlier sequencer, which raised enable ahead of preset, the sweep at tt fails all 80 releases on this check.

## Release sweep

The logic bench's case `release_sweep` runs the logic from reset through the band search at each of the four rates, with each corner's plant, and places fb at 20 phases after the reference edge on which preset falls: 16 spread evenly over the period, and 0.2, 9.8, 10.2 and 19.8 ns on both sides of each reference edge. Each release has four checks:

- The first pulse must reach the loop, with preset already low when it starts, and the PFD must pair fb with its nearest reference edge. The compared fb edge must therefore be no more than half a period early, and no more than half a period late plus the amount by which the fb period at the release exceeds the reference period, since the first fb edge after enable can come no sooner.
- Vctrl must stay inside 0.40 to 0.80 V from the release to clock good, unless the release is listed (see below).
- Clock good must come within 1000 cycles of reset.
- The plant must stay inside its tables, and no pin may read X or Z.

| Corner | Longest first pulse | Vctrl from release to clock good | Clock good after release | Outside 0.40 to 0.80 V | Failed checks |
|---|---|---|---|---|---|
| tt | 9.99 ns | 0.378 to 0.803 V | 110 cycles at most | 9 of 80, listed | 0 of 320 |
| ss | 10.08 ns | 0.368 to 0.759 V | 120 cycles at most | 9 of 80, listed | 0 of 320 |
| ff | 10.14 ns | 0.381 to 0.864 V | 111 cycles at most | 21 of 80, listed | 0 of 320 |

These figures come from the model, with the committed plants of `tests/cases`, in a run of `python3 bench/logic.py`. The sweep costs about 16 s of CPU a corner. The longest first pulse at ss, 10.08 ns, comes at 800 MHz with fb 9.8 ns after the reference edge. That fb edge comes just before enable, and the next comes 20.28 ns later, because the ring runs about 1.4 % slow at vmid on the band that the search chose. The up pulse that follows speeds the ring up, as the frequency error needs.

With enable on the rising edge, preset and enable change on the same edge, and the sweep fails 79 of its 320 checks at tt (40 first pulses the wrong way and 39 releases outside the window that are not listed), 80 at ss and 73 at ff. At tt, fb 0.2 ns late gives a down pulse of 19.8 ns, and vctrl falls as low as 0.207 V. The fault `logic_enable_rising_edge` plants that logic in a copy and must fail the logic bench.

## Vctrl outside 0.40 to 0.80 V near half a period

A release with fb close to half a period from the reference edge takes vctrl outside 0.40 to 0.80 V, in 39 of the 240 releases. Icp R is 0.39 V at tt, and a first pulse of nearly 10 ns, with the pulses of the cycles after it, moves vctrl about 0.21 V from where preset left it (vmid is 0.600, 0.569 and 0.630 V at tt, ss and ff). The phase at the release is spread evenly over the period, so no timing of enable can shorten that pulse. Releasing the loop with fb aligned to the reference would do it, with the feedback divider restarted on the reference edge at preset release. That needs a restart input on canlume_divn and a pin from the logic, which changes the architecture.

The item stands in `signoff/pending` as release_vctrl_window. The releases that leave the window are listed by corner, rate and phase in `tests/cases/release_outside.json`, once for the logic bench's committed plants and once for the model bench's parameters. A release outside the window that is on the list is printed as a listed miss and fails no check. One that is not on the list fails, and so does a listed release that takes vctrl beyond 0.365 or 0.875 V. The sweep prints how many releases left the window and names the listed releases that stayed inside. The list is written by `python3 bench/logic.py --release-list tests/cases/release_outside.json` with `--model-parameters CORNER=PATH` for each of the model bench's parameter files, and must be written again whenever the plants, the model bench's blocks or the logic change.

The list holds 9 releases at tt and ss and 21 at ff, all with fb between 6.88 and 11.88 ns after the reference edge. The lowest vctrl is 0.368 V (ss, 600 MHz, fb 10.20 ns) and the highest 0.864 V (ff, 900 MHz, fb 9.80 ns). The loop locks at every release of the sweep, within 120 cycles.

## In the model bench

The model bench runs the same sweep at its own corner on the parameters that it has just measured, after the lock and drift rows, and prints release_failures, release_listed, release_outside, release_vctrl_low_v, release_vctrl_high_v and release_first_pulse_ns. The row release_sweep_model judges release_failures at every corner. The model bench's part of the list was written from the parameters of `signoff sim signoff/canlume.toml model --corner CORNER` at each corner (extracted pump), which gave these figures with no failed check and about 15 s of CPU a corner for the sweep.

| Corner | Outside 0.40 to 0.80 V | Lowest vctrl | Highest vctrl | Longest first pulse |
|---|---|---|---|---|
| tt | 8 of 80 | 0.3805 V (800 MHz, fb 10.20 ns) | 0.7994 V (600 MHz, fb 9.80 ns) | 9.99 ns |
| ss | 8 of 80 | 0.3705 V (600 MHz, fb 10.20 ns) | 0.7565 V (800 MHz, fb 9.80 ns) | 10.08 ns |
| ff | 19 of 80 | 0.3841 V (800 MHz, fb 10.20 ns) | 0.8599 V (900 MHz, fb 9.80 ns) | 10.14 ns |
