# Op-amp at the hot low-supply crossings

At 1.14 V and 125 C the op-amp's open-loop gain as a follower at a common mode of 0.8 V is 42.4 dB at ff with typical passives (crossing hot_fast_low) and 44.1 dB at ss with bcs passives (slow_bcs), against the 50 dB of the op-amp budget. The figures come from `bench/opamp.sp` in `make crossings` (schematic, 10 uA bench bias). Every other judged figure of the op-amp passed at all four crossings.

This is the miss already described in `doc/notes/opamp-high-cm-headroom.md`, and it is not new to the crossings. It follows supply and temperature, not process or passives. A follower output at 0.8 V sits only 0.34 V below a 1.14 V supply, and the PMOS folding source and its cascode need about 0.4 V at 125 C, so one of them runs in triode.

At 1.14 V the window's hi comparator trips at 0.72 V in the same run, well below 0.8 V. The pump, whose servo amplifier and dump buffer are the op-amp's drawn copy (canlume_opamp_drawn, with longer output-mirror sinks), kept its match over 0.43 to 0.79 V and its servo margin at both crossings in the same run. The block was not changed here.
