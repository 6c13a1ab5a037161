# Whole loop: the typical deck is near 30 minutes of CPU

The whole-loop deck at 900 MHz with every block on transistors (2.4 us at 50 steps an output cycle) took 2160 s of CPU at the typical corner in a first `make loop` run with a larger C2, 1988 s in the first sign-off run, and 1368 s and 1350 s in two clean-clone CI runs. The first two ran while seven other simulations shared the machine, so the figure moves with the load. The deck has not been timed at the slow and fast corners.

The cost is about 12 to 20 ms a time point for roughly 110,000 time points. Every time point solves the whole circuit, so the 900 MHz edges of the ring, the dividers and the clock gate set the step for the PFD, the pump and the bias cell too. The PSP models of the kit are costly to evaluate, and the PFD's kit flip-flops and the divider's static flip-flops hold most of the devices.

Because the deck reaches the 30 minutes a corner at which two runs may serve in its place, the loop bench runs the whole deck at the typical corner only, where the row lock_typical needs every block on transistors. At the slow and fast corners it runs the two runs that replace it:

| Run | What is on transistors | What it shows | CPU (ss, ff), first clean-clone CI run |
|---|---|---|---|
| ten-cycle run | every block | the osc count a feedback period, the sign of the correction for a reference 0.3 ns late, the divider delay and the power | 142 s, 172 s |
| settling run | PFD, pump, filter, bias and window | lock from 1 ns, the 1 ns step at 0.8 us, lock error, spur and static phase | 182 s, 205 s |

The settling run drives the PFD from a behavioural oscillator and dividers. The oscillator follows the five-point f(Vctrl) of the band measured at that corner, and the dividers carry the delay measured in the ten-cycle run. Each figure that the loop bench prints says which run made it. `python3 bench/loop.py --method split` runs the two runs at the typical corner too.
