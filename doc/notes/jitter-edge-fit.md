# Jitter: start-up edges in the kick fit

The first kick run of `bench/jitter.py` at tt read its kick shifts from every output edge of the transient, the ring's start-up included. The fit of one polynomial drift and one step at each kick then had to follow the first fifteen periods, which are up to 3.4 ps long while the ring builds up. It could not, and it put the misfit into the steps.

| Fit | Edge fit residual | Largest shift | Worst node against the other two |
|---|---|---|---|
| every edge, quadratic drift | 861 fs | 5.56 ps | 70.1 % rms |
| from eight periods before the first kick, cubic drift | 10.5 fs | 2.88 ps | 9.1 % rms |

Both rows come from the same schematic transient (30 kicks of 5 fC, band 26, 0.606 V, 902.8 MHz), run by `python3 bench/jitter.py --params FILE --corner tt` with a development parameter file in the run folder, before the model bench could give the corner's own parameters. The second row is the same waveform read again with the fix.

The fix starts the fit eight periods before the first kick and follows the slow settling of the bias with a cubic in the edge count. The period still shortens by about 0.14 ps over the 150 cycles of the kicks, most likely as the slow nodes of the bias (the 10 pF fixed-current filter and the V-to-I gate) settle from the operating point to the running ring's mean. Which of them it is was not checked. Leaving out one to three cycles after each kick changes the shifts by under 0.05 ps, so two cycles are skipped.
