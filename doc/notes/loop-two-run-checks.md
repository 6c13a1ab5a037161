# Whole loop: checks of the two-run method

At the slow and fast corners the whole deck takes over 30 minutes of CPU (`loop-cpu-time.md`), so two runs stand in for it. The ten-cycle runs show, with every block on transistors, that the divider counts right and that the loop corrects in the right direction. The settling run gives the lock error, the spur, the static phase and the step response, with the PFD, pump, filter, bias and window on transistors and a behavioural oscillator and dividers fitted to that corner. If the ten-cycle runs fail, the bench prints no lock figure and exits non-zero.

## Ten-cycle run

The run starts in the band that the corner's tuning table puts nearest 900 MHz. Two pre-runs with the PFD disabled first move Vctrl to where the ring in the whole core runs on 900 MHz, and then find the feedback edge there. C1 starts at the same voltage. The first reference edge comes 0.3 ns after that feedback edge, and from the sixth cycle on the reference is 0.6 ns earlier, so it leads fb by about 0.3 ns. The run lasts ten reference cycles.

| Check | Rule | Fails on |
|---|---|---|
| count | every feedback period holds exactly N osc edges, and each of the ten reference cycles has exactly one fb edge within half a period, over at least ten periods | a divider that counts 17, a missing or extra fb edge, a short run |
| correction | C1's voltage (`xcore.xfilter.zero`), read 2 ns before a reference edge, falls over the first three late cycles and rises over the first three early ones | equal signs, swapped signs, no movement |

`measure.loop.count_faults` and `measure.loop.correction_faults` make the decision, and `tests/test_loop.py` covers both with a count of 17 in the first and last period and with equal and swapped signs.

## Faults in the first version

The first version printed the count and the sign as figures that no row judged, so a divider counting 17 would still have left the lock row at the settling run's 7.75 ps. It also read the sign on vctrl 0.2 ns into a dn pulse, whose own dip (about 4 mV) outweighs three cycles of correction (about 0.8 mV). C1's node sits behind the filter resistor, so a pulse moves it by far less than a cycle's net charge does. Running the reference both late and early shows that the sign follows the phase, and not a drift such as leakage or a start slightly off frequency.

The settling run's chain also had no V-to-I pole and stood 100 fF on vctrl for the oscillator, where the op-amp bench measured 257 to 296 fF. The chain now takes the pole measured by the model's block simulations at the corner's start Vctrl as a buffered RC on its control input. The capacitance on vctrl is the model's total with every block attached (`c_vctrl`) less what the settling run's own blocks put there, which the bench measures in a short AC run (`settling_load`).

## Figures
The figures come from the schematic netlists, from `python3 bench/loop.py --corner ss --jobs 1` and `--corner ff --jobs 1` on the loaded machine. The filter changed between the two runs, so ss ran with 16.2 kohm and 24 pF and ff with 19 kohm and 29 pF. The whole ff bench took 1848 s of CPU and 31 minutes. The second ss run is the final bench from start to end with the 19 kohm and 29 pF filter and the PFD with its reset delay chain, and took 1626 s of CPU and 27 minutes.

| Figure | ss | ff | ss, second run |
|---|---|---|---|
| osc edges a feedback period, both runs | 18 | 18 | 18 |
| C1 after three cycles, reference late | -0.537 mV | -0.733 mV | -0.417 mV |
| C1 after three cycles, reference early | +0.209 mV | +0.327 mV | +0.165 mV |
| osc-to-fb delay | 726 ps | 364 ps | 726 ps |
| V-to-I pole in the chain | 16.1 MHz | 37.8 MHz | 16.1 MHz |
| oscillator's share of the vctrl load in the chain | 318 fF | 289 fF | 318 fF |
| lock error (settling run) | 4.01 ps | 1.25 ps | 5.01 ps |
| spur (settling run) | -59.2 dBc | -60.2 dBc | -56.5 dBc |
| static phase (settling run) | 13.3 ps, fb early | 28.9 ps, fb early | 1.94 ps, fb late |
| power (ten-cycle run, reference late) | 3.23 mW | 4.00 mW | 3.22 mW |
| settling after the 1 ns step (settling run) | 1150 ns | 925 ns | 1114 ns |
| CPU: ten-cycle runs, block simulations, settling run | 591 s, 220 s, 361 s | 732 s, 333 s, 470 s | 613 s, 217 s, 461 s |

At ss the bench stopped after the block simulations on a fault of its own (the load deck's print), and the settling run and the comparison were finished from the same run folder by calling the bench's functions after the fix. The early run's margin is small. Its phase error starts near +0.2 ns rather than +0.3 ns and falls by about 80 ps a cycle, because the ring in the whole core runs about 0.4 % faster than the oscillator alone at the start Vctrl. The late run's error grows from -0.39 to -0.61 ns for the same reason.

## One run, started on frequency

The two ten-cycle runs of the first version each started from the oscillator bench's Vctrl, where the ring in the whole core ran about 0.4 % fast, so the phase error drifted by about 80 ps a cycle and the early run's margin was small (see above). Both runs also repeated the same start-up. The bench now corrects Vctrl with two pre-runs of 100 ns before the ten cycles, and runs the late and the early cycles in one run. In `python3 bench/loop.py --corner ss` of 2026-12-22 (schematic netlists, final filter) the pre-run moved Vctrl from 0.5773 V to 0.5759 V and left the ring 2 ppm off 900 MHz. C1 then moved -0.337 mV over three late cycles and +0.346 mV over three early ones, every feedback period held 18 osc edges, and the ten-cycle run took 317 s of CPU against 742 s for the two runs of the clean-clone CI run.
