# VCO: oscillator bench run time

bench/osc.sp at first used a 20 ps step limit and took about 10 minutes of CPU at the typical corner, for 197 000 time points. The cost is set by the number of time points, and each point costs about 1.4 ms for the bias cell, the op-amp and the ring.

The step limit was raised to 40 ps, about 1/30 of the mean period. The per-segment frequencies then moved by up to 1 % against the 20 ps run, which is well inside the band step of 2 to 7 %. A condition still takes 220 to 330 s of CPU, most at the fast corners where the ring runs fastest, so the bench runs over the 2 minute aim.
