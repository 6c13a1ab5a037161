# Loop decks: the convergence message at the whole deck's first pause

The whole deck's log shows "doAnalyses: Too many iterations without convergence" where the deck pauses for the first time (the first reference edge that its control loop checks), and "pause requested" at every later pause. The transient does not stop there. It resumes at once and its wave runs on with no step cut back.

## Cause

The deck's operating point needs dynamic gmin stepping, because the direct Newton attempt does not converge within its iteration limit (see "Loop decks: a start that does not depend on the operating point"). ngspice keeps that attempt's message and prints it in place of its own pause message the first time the analysis stops, after which the pause message comes back. The placement pre-run, copied with `stop when time > 1n` and one resume at 2 ns (tt, schematic blocks with the extracted pump), printed the same message at 1 ns, where the transient had run only a few steps. A deck of one inverter ring and one latch whose operating point needs no gmin stepping prints "pause requested" at each of its pauses, as does the logic-alone deck with a pause at 45.2 ns.

## Check

The deck's reader (`solver_faults` in `bench/loop.py`) lets through that message only as the first stop of the analysis, directly after a "condition met: stop" line, in a log that shows gmin stepping completed. Any other stop other than "pause requested", and any "timestep too small", fails the bench. `tests/test_loop.py` covers the rule on logs written for it.
