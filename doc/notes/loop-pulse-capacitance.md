# Ten-cycle run: what one pump pulse meets on vctrl

The row in_core_dip compares the lowest point of vctrl over the ten-cycle run's first pump pulse with the model's filter over the same pulse. At tt the core dips 17.63 mV and the model 7.46 mV. The model puts the 0.99 pF that an AC run at 1 MHz finds on vctrl onto the node at once. Two suspects were named for the gap, the V-to-I pole bench's rail and the capacitance that a pulse reaches. Both were measured, and a third cause was found.

## The V-to-I rail

The V-to-I pole bench held the ring's rail at 0.76 V at every corner. The model bench now runs canlume_vco for 40 ns at each of its Vctrl points at the corner and holds the rail at the mean that the running ring puts there. A DC operating point does not serve, because the stopped ring sits at its trip point and puts the rail near 1.06 V at tt. The rail moves by under 1 mV between bands 8 and 31, so the run uses band 16 at every rate.

| Corner | Rail at 0.45, 0.6, 0.75 V | V-to-I pole at 0.45, 0.6, 0.75 V |
|---|---|---|
| tt | 0.740, 0.755, 0.771 V | 20.8, 25.8, 26.6 MHz |
| ss | 0.771, 0.783, 0.798 V | 14.0, 16.4, 15.0 MHz |
| ff | 0.707, 0.724, 0.743 V | 30.5, 38.3, 42.1 MHz |

With the rail held at 0.76 V the poles come out the same to the printed digit, and at 1.0 V the pole at 0.6 V moves only to 25.7 MHz at tt. The rail does not explain the dip, and the poles in the model stand. The table comes from `vtoi_pole` of `bench/model.py` run alone at each corner (schematic).

## The capacitance that a pulse reaches

The pump's two op-amp inputs sense vctrl through a 26 kohm rppd, so they count in the 1 MHz figure and are hidden from a pulse ("Charge pump: amplifier inputs on vctrl", Fix).

The ten-cycle run now reads the first pulse's shape from the pump's own dn and up drives. While dn runs alone, vctrl falls as 0.566 pF would (`in_core_pulse_c_pf`, tt), and it is 14.12 mV down when up turns on (`in_core_dip_at_up_mv`). Icp times the phase advance of fb over 0.566 pF is 13.5 mV, 4 % from the core. At ss the run gives 0.507 pF and 11.85 mV, against 13.0 mV from Icp times the phase advance of fb over 0.507 pF, so even the dip at up's turn-on is 10 % from a fast capacitance alone there.

## Switch coupling in the reset overlap

From up's turn-on to the end of the reset overlap, vctrl falls by a further 3.5 mV to its lowest point, though the up and down currents then cancel. At the reset's end it steps back by 4.9 mV within 150 ps, and 1.5 ns after the fb edge it is 7.8 mV down, which is what the charge over the whole vctrl capacitance gives. The extra fall and the return come from the switches' gate edges, which couple charge onto vctrl and take it back. The model has no such charge, so a fast capacitance alone would bring its dip to about 13.5 mV against the core's 17.6 mV, about 23 % off. in_core_dip therefore stays unmet.

The model needs either the charge that the switches' edges put on vctrl, measured in the PFD-into-pump deck, or a dip read at up's turn-on, where only the charge of fb's phase advance has reached the node. The second tests the pulse capacitance and leaves the coupling out, so the first is the one that keeps the row's meaning.

## The osc-to-fb delay

The ten-cycle run took the last osc edge before each fb edge as its cause, which is right only while the delay is under one oscillator period. It now traces each fb edge back through the nodes that carry it, the last counter bit's slave, ck, half, the divide-by-two's qb and clk, to the osc edge that launched it. The slave moves only while ck is high and qb falls only while clk is high, so each step lands on its own clock edge whatever the total delay. The traced delay is 505 ps at tt, the same as before, and 726 ps at ss, against a 1.11 ns period.

Figures are from `python3 bench/loop.py --corner tt --method split` on the schematic netlists, and from the bench's block runs at the same corner.
