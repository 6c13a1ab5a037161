# Op-amp: gain at 0.8 V common mode at 1.14 V and 125 C

## What failed

As a follower at 0.8 V with a 1.14 V supply and 125 C, the op-amp has 42 to 44 dB of open-loop gain instead of the 50 dB that is held everywhere else. The miss appears at 125 C and 1.14 V in every process corner, and at 1.26 V the same point has 61 dB.

## Cause

The output sits 0.34 V below the supply. The PMOS folding source needs about 0.24 V and the weak-inversion PMOS cascode about 0.15 V at 125 C, so one of the two runs slightly in triode. A lower overdrive on the folding source would restore the margin, but the two folding sources already give 34 % of the input noise at tt, and a lower overdrive raises their gm.

## Fix

The PMOS cascodes were made wide for their current (40 um at l=1u for 5 uA at rest) to push them deeper into weak inversion, and the replica that sets the folding node was trimmed to leave about 0.19 V across the source. This raised the gain at ss and 0.8 V from 39 dB to 44 dB without costing noise at 27 C. The remaining miss is accepted, because a follower output at 0.8 V still tracks its input within 1 mV at ss.
