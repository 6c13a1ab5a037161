# Whole deck: the release with preset before enable

## Cause

The logic now releases preset on a rising reference edge and raises the PFD's enable on the falling edge after it (note "Logic: the PFD's enable at the loop's release"). Before, enable rose half a period ahead of preset, so the deck's first comparison came while the vmid follower still held vctrl and pumped nothing, and the deck named the second comparison the first and read preset's held level inside a live pulse. Now the first comparison pumps. With fb late there, it is an up pulse of the whole lateness that lifts C1, about 2.5 mV per ns of late phase at tt, and C1 then relaxes with R x C1 (about 0.55 us) towards the level at which the loop locks.

## Attempt with fb 1 ns late

The first run of the whole deck at tt with the new logic kept fb 1 ns late at the first comparison (`signoff sim signoff/canlume.toml loop --corner tt`, extracted pump). The deck found fb +1.020 ns late there, preset fell at 0.235 us and clock good rose at 0.775 us. C1 stood at 599.69 mV before the release, was lifted to 602.19 mV by 0.455 us and was still at 599.309 mV, moving more than 0.1 mV in ten cycles, at 1.715 us. The bench failed with "C1 never came to rest" when the deck reached its bound at 1.745 us, after 2296 s of CPU.

## Fix

- The deck places fb 0.2 ns late (START_ERROR), still on the side that an enable raised on the rising reference edge got wrong, and the first up pulses lift C1 by about 0.6 mV.
- The deck starts C1 at rest under preset. The follower holds vctrl through its output resistance r, and C1 pulls on vctrl through R, so the level at which preset holds vctrl moves by s = r / (r + R) of C1's offset from it. The placement pre-run reads the held level h with C1 at c, and the deck starts C1 at (h - s c) / (1 - s), where the two agree. r comes from the model bench's preset deck (pump and window with preset high, AC at 1 kHz) and R from its filter deck, both run in the whole deck's own folder. At tt r is 2040 ohm against R 19.03 kohm, so s is 0.097, and the pre-run's 599.7 mV held with C1 at 601.7 mV gives 599.5 mV.
- The bench prints C1's move over the ten cycles before preset falls, read as the rest test reads it (start_c1_moved_mv), and C1 less the held vctrl there (start_c1_over_held_mv).

Before this, the deck started C1 on the held level that the pre-run read, 599.7 mV, and in the deck vctrl was held at 599.47 mV, so C1 moved 0.136 mV over those ten cycles against the rest test's 0.1 mV.

## Result

The run of `signoff sim signoff/canlume.toml loop --corner tt` with these changes (extracted pump, every other block on its schematic):

| Figure | Value |
|---|---|
| fb at the first comparison | +0.220 ns |
| C1 as preset falls, and vctrl held | 599.54 mV, 599.46 mV (+0.085 mV) |
| C1's move over the ten cycles before preset falls | -0.082 mV, against 0.1 mV at rest |
| C1's highest point after the release | 600.15 mV at 0.417 us |
| Clock good | 0.677 us |
| C1 at rest | from 1.397 us, -0.050 mV over the lock window, vctrl 599.08 mV there |
| Deck's end | 1.6116 us, 15.0 ns after the lock window, against a bound of 1.7465 us |
| CPU of the whole deck | 1499 s |

The loop locks with C1 about 0.35 mV below the level at which preset holds vctrl, which is the open item preset_level, so after the first pulses C1 relaxes over about 0.9 mV, and the rest test passes 1.15 us after enable rises. WHOLE_AFTER stays at 1.5 us, which keeps 0.12 us in hand.
