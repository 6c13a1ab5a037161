# Whole deck on behavioural blocks: no fb edge at the placement

## What failed

`python3 bench/loop.py --corner tt --behavioural bias,pfd,pump,vco,div2,divn,window,clkgate,outbuf` stops in the placement pre-run with "the placement pre-run shows no fb edge near the first comparison". It does so at commit 7fe918f, and at 600, 700 and 800 MHz as well as at 900 MHz.

## Cause

The behavioural oscillator ignores the band, so the band step does not move fb, which stays where the oscillator's first edge put it, 11.1 ns ahead of the reference. Its edge 8.9 ns after the release edge reaches a PFD that is already enabled, and the PFD compares it with the next reference edge. The down pulse of 11.1 ns pulls vctrl from 0.60 to 0.23 V and delays the following fb edge to 11.7 ns after that reference edge. The pre-run looks for the fb edge nearest the compared reference edge and accepts it only within half a reference period, but the edge that the PFD compares first can lead by up to a whole period.

## Fix

The shift of the reference needs fb's phase only modulo the fb period, so `whole_placement` now accepts the fb edge nearest the compared reference edge up to a whole period away. The transistor deck, whose fb lies within half a period there, is placed as before. `make loop-behavioural` also passes `--tail 2.4e-6`.

With the check widened to a whole period in a copy of the bench, the behavioural deck placed fb 1.090 ns early at the first comparison, against 0.5 ns aimed for, since the ring's frequency after the band step was read across the down pulse. Clock good rose at 0.742 us, and C1 came to rest at 1.602 us, past the default tail. Taking the first fb edge after enable rises, which the PFD really compares, would place it closer, but the placement pre-run does not save enable.
