# Sign-off: decks that two benches ran alike

## What failed

With the drawn pump in the loop, the clean-clone CI run of commit e5ce385, alone on an 8-core machine, printed 196.5 min of CPU in all against its 200 min budget (54 min 37 s of wall time, 26.6 min for the longest ngspice run). The run of 5aeeae6 had printed 209.5 min while another simulation job shared the machine; both gave the same figures to the printed digit.

## Cause

`signoff run signoff/canlume.toml` runs the model bench and the loop bench at each of tt, ss and ff. The loop bench measures the block figures that its model comparison needs with the model bench's own functions: the oscillator's tuning table at the corner's temperature, the edge deck of the core, and the pump, reset pulse, divider, filter and V-to-I decks. In the run of e5ce385 every one of these 24 decks had the same key as the model bench's deck at that corner (bench/deckstore.py: the same text and the same included files apart from comments), and their waves were identical to the byte where compared (the tuning tables at tt and ff). They took 18.7 min of CPU in the loop bench, 13.1 min of it the three tuning tables.

## Fix

`make signoff` gives each sign-off a fresh, empty deck store (build/deckstore) and names it to the benches with CANLUME_DECK_STORE. The model bench's block decks are marked shared. The first bench to reach a shared deck runs it under the deck's lock and stores its log and the files that ngspice wrote; a bench that asks for a deck of the same key takes them, or waits on the lock while the first run goes on. The key holds the deck's text, each included file's content down through nested includes with comment lines left out, and the start-up file that ngspice reads; a file of the kit enters by its path and section. A deck that differs in anything ngspice reads runs again, so a fault that signoff plants in a copy of the project reruns every deck that reads the patched file.

Without CANLUME_DECK_STORE, as in `make loop` or `make model`, every deck runs. The loop bench's printed characterise_cpu_s counts only the decks that it ran itself, so it varies with which bench reached a deck first; no row reads it.

## Result

The clean-clone CI run of commit 2697356, the same design with the deck store, alone on the same kind of 8-core machine, printed 178.8 min of CPU in all, 54 min 13 s of wall time and 29.7 min for the longest ngspice run (the whole deck at tt, 26.6 min in the run of e5ce385), and every row's worst figure as before.
