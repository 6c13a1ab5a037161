# Whole loop: the typical deck takes over 30 minutes of CPU

The whole-loop deck at 900 MHz with every block on transistors ran for 1988 s of CPU at the typical corner in the sign-off run (2.4 us at 50 steps an output cycle), and for 2160 s in an earlier `make loop` run with a larger C2. Both are over the 30 minutes a corner at which the two-run method applies.

The cost is about 20 ms a time point for roughly 110,000 time points. Every time point solves the whole circuit, so the 900 MHz edges of the ring, the dividers and the clock gate set the step for the PFD, the pump and the bias cell too. The PSP models of the kit are costly to evaluate, and the PFD's kit flip-flops and the divider's static flip-flops hold most of the devices.

The loop bench therefore runs the whole deck at the typical corner only, where the row lock_typical needs every block on transistors. At the slow and fast corners it runs the two runs that replace it:

| Run | What is on transistors | What it shows | CPU (ss, ff) |
|---|---|---|---|
| ten-cycle run | every block | the osc count a feedback period, the sign of the correction for a reference 0.3 ns late, the divider delay and the power | 223 s, 250 s |
| settling run | PFD, pump, filter, bias and window | lock from 1 ns, the 1 ns step at 0.8 us, lock error, spur and static phase | 273 s, 288 s |

The settling run drives the PFD from a behavioural oscillator and dividers. The oscillator follows the five-point f(Vctrl) of the band measured at that corner, and the dividers carry the delay measured in the ten-cycle run. Each figure that the loop bench prints says which run made it. `python3 bench/loop.py --method split` runs the two runs at the typical corner too.
