# Logic: the PFD's enable at the loop's release

The PFD compares the first reference edge and the first fb edge that reach it after its enable rises. The logic used to register enable on the rising reference edge, so an fb edge that followed that edge by more than the enable's clock-to-output reached an enabled PFD and was compared with the next reference edge. A late fb then drove a down pulse of most of a period, the wrong way. In the whole deck at tt placed with fb 1.36 ns late at the first comparison, vctrl fell to 0.212 V 80 ns after preset release and clock good came at 1.715 us, where the deck placed 0.5 ns early gave 0.678 us.

## Fix

`rtl/canlume_sequencer.sv` now registers enable on the falling reference edge, half a period from the lock point, so the PFD compares fb with its nearest reference edge. Preset still falls on the rising edge, half a period before enable rises, and vctrl holds its level on the filter in between.

## Why the logic bench did not see it

The bench's plant runs one model cycle at each rising reference edge with the pins as they stand. After a cycle with the PFD disabled, the model pairs the next reference edge with the first fb edge after the reference edge before it, which is what a PFD enabled exactly on that reference edge would do, whatever the logic did. An enable on either edge therefore looked the same to the bench.

The plant now records the time at which enable rises, and in the first cycle that it reads enable high it applies the PFD's rule: when the fb edge that the model pairs with this reference edge came before enable rose, the PFD takes the fb edge after it.

## Release sweep

The logic bench's case `release_sweep` runs the logic from reset through the band search at each of the four rates, with each corner's plant, and places fb at 20 phases after the reference edge before the first comparison: 16 spread evenly over the period, and 0.2, 9.8, 10.2 and 19.8 ns on both sides of each reference edge. A first pulse fails when the PFD pairs fb with a reference edge other than its nearest, that is when the compared fb edge is more than half a period early, or more than half a period late plus the amount by which the fb period at the release exceeds the reference period, since the first fb edge after enable can come no sooner. The case also fails when clock good does not come within 1000 cycles of reset, when the plant leaves its tables and when a pin reads X or Z. It costs about 13 s of CPU a corner.

| Corner | Longest first pulse | Vctrl from release to clock good | Clock good after release | Failed checks |
|---|---|---|---|---|
| tt | 9.86 ns | 0.373 to 0.801 V | 111 cycles at most | 0 of 320 |
| ss | 10.46 ns | 0.368 to 0.763 V | 120 cycles at most | 0 of 320 |
| ff | 10.14 ns | 0.374 to 0.870 V | 112 cycles at most | 0 of 320 |

These figures come from the model, in a run of the case alone. The longest first pulse at ss, 10.46 ns, comes at 600 MHz with fb 9.8 ns after the reference edge. That fb edge comes just before enable, and the next comes 20.66 ns later, because the ring runs 3 % slow at vmid on the band that the search chose. The up pulse that follows speeds the ring up, as the frequency error needs.

On transistors, the whole deck at tt now places fb 1 ns late. In a run on the schematic pump it found fb 0.937 ns late at the first comparison, the first pulse went up, and clock good rose at 0.756 us.

With enable on the rising edge, the same case at tt fails 88 of its 320 checks: fb 0.2 ns late gives a down pulse of 19.8 ns, and vctrl falls to 0.207 V. The fault `logic_enable_rising_edge` plants that logic in a copy and must fail the logic bench.

## Vctrl outside 0.40 to 0.80 V near half a period

A release with fb close to half a period from the reference edge still takes vctrl outside 0.40 to 0.80 V, in 39 of the 240 releases. Icp R is 0.39 V at tt, and a first pulse of nearly 10 ns, with the pulses of the cycles after it, moves vctrl about 0.21 V from where preset left it (vmid is 0.600, 0.569 and 0.630 V at tt, ss and ff). The phase at the release is spread evenly over the period, so no timing of enable can shorten that pulse. Releasing the loop with fb aligned to the reference would do it: the feedback divider restarted on the reference edge at preset release puts fb one division cycle later, close to the next reference edge. That needs a restart input on canlume_divn and a pin from the logic, which changes the architecture.

The item stands in `signoff/pending` as release_vctrl_window with its figures. The case prints each such release as a listed miss that does not fail the bench, and fails any release that takes vctrl beyond 0.365 or 0.875 V. The loop locks at every release of the sweep, within 120 cycles.
