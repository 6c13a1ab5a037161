# Sign-off: one bench's results in another

## What failed

With the drawn pump in the loop, the clean-clone CI run of commit e5ce385 printed 196.5 min of CPU in all against its 200 min budget. The next change added a deck store (the former `bench/deckstore.py`): `make signoff` named a fresh store to the benches, and a block deck whose text and included files matched a deck that another bench had already run took that run's log and files in place of its own run. The clean-clone CI run of commit 2697356 then printed 178.8 min.

The store broke the rule that benches share no results. The loop bench took the model bench's tuning table at the corner's temperature, its edge deck and its pump, pulse, divider, filter and V-to-I decks, and the other way round, so the model side of agree_peak, agree_settle and the in-core rows, and the settling run's curve, pole and load, could come from another bench's run.

## Cause

The loop bench measured its model's block figures with the model bench's own functions, and those ran the model bench's whole nine-point tuning deck over all 32 bands at the corner's temperature. The three tuning tables took 13.1 of the 18.7 CPU minutes that the loop bench spent on these decks, although the loop bench reads one band of them.

## Fix

The store is removed, and every bench runs each deck whose figures it uses in its own run folder. The loop bench's tuning table now comes from two short decks at the corner's own temperature. The first reads every band at 0.6 V only and picks the band that runs nearest the rate there, as before. The second reads that band at the five Vctrl points of the window (0.45 to 0.75 V in steps of 75 mV), with the model deck's waits after each Vctrl step. These loop runs hold Vctrl within a few millivolts of the lock point, so the model deck's points beyond the window serve none of them, and the waits after the Vctrl steps, not the band's windows, set such a deck's length. The settling run's behavioural oscillator, the ten-cycle run's start and the model's side of the comparison read this table. The jitter bench reads the same two decks, with one band either side of the nearest so that it can pick the serving band that locks nearest 0.6 V, and it fails when that band lies at the edge of the bands that it read.

The model's parameters name the band codes of a partial table (`band_codes`), so a band that was not read fails by name instead of being taken from another row.

The first deck over bands 25 to 27 failed in its table writer, which found codes 1 to 3 in the wave. The deck writer started every band bit at 0, as the full deck does from code 0, and writes a change only after time zero, so the first segment ran on code 0 in place of code 25. Each bit now starts at the first listed code's level.

The band scan takes 0.36 us of simulated time and the one-band table 0.43 us, against 3.48 us for the model's deck over all bands and nine points. In a loop run at ff on this design (`python3 bench/loop.py --corner ff --method split`, schematic pump), the scan took 30 s of CPU and a one-band table over all nine points 118 s, where the model deck had taken about 4.4 min.

## Result

The clean-clone CI run of commit a1c6735, with no store, printed 161.0 min of CPU in all, 36 min 52 s of wall time and 21.9 min for the longest ngspice run (the whole deck at tt), against 185.2 min for the landed main with the store. The loop bench's band scans took 1.2 min and its one-band tables 2.0 min at the three corners together, where its 32-band tables had taken 13.2 min. Its own block decks took 5.0 min. The README's cost table gives each bench's share and the other changes of the same release.
