# Ten-cycle run: the reference placed inside the run

The ten-cycle run starts the whole core on the Vctrl that puts its ring on the target, with the PFD disabled, and places its first reference edge 0.3 ns after an fb edge. That fb edge used to come from a second pre-run of 100 ns on the tuned Vctrl. The ten-cycle deck then simulated the same 60 to 100 ns again up to the fb edge, since the two decks were the same circuit from the same start until enable rose 5 ns before that edge. At ff the second pre-run took 65 s of CPU against 268 s for the ten-cycle run.

The ten-cycle deck now plays both parts. It runs on the tuned Vctrl with the reference held low and enable off to 100 ns, where the pre-run ended. Its control block then finds the first fb edge after 60 ns, as the pre-run did, and moves on by whole fb periods to the first fb edge more than 5 ns after the pause. It rewrites the reference and enable sources (`alter` of their PWL points) so that enable rises 5 ns before that edge and the late and early reference edges follow it as before, and resumes. The bench reads the ring's frequency over 60 to 100 ns from the same wave, fails when it is 0.2 % or more off the target, and uses it for the in-core Kvco.

The ring runs within about 100 ppm of the target there, so the predicted edge lies within a few picoseconds of the real one. The deck prints the fb edge that it placed the reference on (`placed_fb`), and the bench fails when the ring's fb edge lies more than 20 ps from it, or when the first reference edge at the PFD does not follow it within 0.6 ns. In the clean-clone CI run of a1c6735 the fb edges came 5 ps (tt), 4 ps (ss) and 2 ps (ff) ahead of the prediction.

The first version of the check looked for the fb edge 0.3 ns ahead of the first reference edge at the PFD and allowed 0.1 ns. The reference reaches the PFD through a 1 kohm resistor and two inverters, 68 ps at ff and 98 ps at ss in that CI run, so the check passed at ss with 2 ps to spare, and it judged the reference path rather than the placement. The path's delay was in the old ten-cycle run too, and the bench reads how early fb comes at the first pulse from the wave.

In `python3 bench/loop.py --corner ff --method split` (schematic pump), the placed fb edge came at 117.459 ns, 5 ps from the prediction, the ring ran 95 ppm fast as in the earlier run's pre-run, and the ten-cycle run took 258 s of CPU. Every count and correction check passed, with C1 moving -0.602 mV late and +0.950 mV early (-0.595 and +0.958 mV before), the first pulse led by 367 ps (361 ps before) and in_core_dip at 1.43 %. in_core_kvco moved from 0.51 to 0.74 %, because the loop bench's table now reads the Vctrl window alone, which moves the model's 30 mV secant from 644.5 to 646.0 MHz/V against 641.2 MHz/V in the core.
