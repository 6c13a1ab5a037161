# Op-amp: folding current below half the NMOS tail

## What failed

At ss and 125 C with the common mode at 0.8 V, the open-loop gain of an early op-amp fell to 32 dB. The operating point showed only 2 uA left in the PMOS cascodes.

## Cause

The PMOS reference was set by a w=1u l=1u NMOS mirrored from the 2 um wide ib diode, and it delivered 12 % less than its nominal 5 uA. The 6 um single-finger NMOS tail delivered 19 % more than its nominal 30 uA. The folding sources therefore carried 20 uA against an 18 uA half tail. NMOS current per micron depends on the finger width at these low overdrives, so the width ratio is not the current ratio.

## Fix

Every ratioed mirror from ib is drawn in 2 um fingers like the ib diode (the 10 uA PMOS reference feed is one 2 um finger and the 60 uA tail is six). The folding sources are sized for the half tail plus 5 uA, so that the cascodes keep current with the NMOS pair fully on at every corner. Only the 2.5 uA cascode bias feed uses a narrower device, because its current is not critical.
