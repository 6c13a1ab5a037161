# Ten-cycle run: what one pump pulse meets on vctrl

The row in_core_dip compares the lowest point of vctrl over the ten-cycle run's first pump pulse with the model's filter over the same pulse. At tt the core dips 17.63 mV and the model 7.46 mV. The model puts the 0.99 pF that an AC run at 1 MHz finds on vctrl onto the node at once. Two suspects were named for the gap, the V-to-I pole bench's rail and the capacitance that a pulse reaches. Both were measured, and a third cause was found.

## The V-to-I rail

The V-to-I pole bench held the ring's rail at 0.76 V at every corner. The model bench now runs canlume_vco for 40 ns at each of its Vctrl points at the corner and holds the rail at the mean that the running ring puts there. A DC operating point does not serve, because the stopped ring sits at its trip point and puts the rail near 1.06 V at tt. The rail moves by under 1 mV between bands 8 and 31, so the run uses band 16 at every rate.

| Corner | Rail at 0.45, 0.6, 0.75 V | V-to-I pole at 0.45, 0.6, 0.75 V |
|---|---|---|
| tt | 0.740, 0.755, 0.771 V | 20.8, 25.8, 26.6 MHz |
| ss | 0.771, 0.783, 0.798 V | 14.0, 16.4, 15.0 MHz |
| ff | 0.707, 0.724, 0.743 V | 30.5, 38.3, 42.1 MHz |

With the rail held at 0.76 V the poles come out the same to the printed digit, and at 1.0 V the pole at 0.6 V moves only to 25.7 MHz at tt. The rail does not explain the dip, and the poles in the model stand. The table comes from `vtoi_pole` of `bench/model.py` run alone at each corner (schematic, on the V-to-I with its earlier 25 pF gate capacitor).

## The capacitance that a pulse reaches

The pump's two op-amp inputs sense vctrl through a 26 kohm rppd, so they count in the 1 MHz figure and are hidden from a pulse ("Charge pump: amplifier inputs on vctrl", Fix).

The ten-cycle run now reads the first pulse's shape from the pump's own dn and up drives. While dn runs alone, vctrl falls as 0.566 pF would (`in_core_pulse_c_pf`, tt), and it is 14.12 mV down when up turns on (`in_core_dip_at_up_mv`). Icp times the phase advance of fb over 0.566 pF is 13.5 mV, 4 % from the core. At ss the run gives 0.507 pF and 11.85 mV, against 13.0 mV from Icp times the phase advance of fb over 0.507 pF, so even the dip at up's turn-on is 10 % from a fast capacitance alone there.

## Switch coupling in the reset overlap

From up's turn-on to the end of the reset overlap, vctrl falls by a further 3.5 mV to its lowest point, though the up and down currents then cancel. At the reset's end it steps back by 4.9 mV within 150 ps, and 1.5 ns after the fb edge it is 7.8 mV down, which is what the charge over the whole vctrl capacitance gives. The extra fall and the return come from the switches' gate edges, which couple charge onto vctrl and take it back. The model has no such charge, so a fast capacitance alone would bring its dip to about 13.5 mV against the core's 17.6 mV, about 23 % off. in_core_dip therefore stays unmet.

The model needs either the charge that the switches' edges put on vctrl, measured in the PFD-into-pump deck, or a dip read at up's turn-on, where only the charge of fb's phase advance has reached the node. The second tests the pulse capacitance and leaves the coupling out, so the first is the one that keeps the row's meaning.

## The osc-to-fb delay

The ten-cycle run took the last osc edge before each fb edge as its cause, which is right only while the delay is under one oscillator period. It now traces each fb edge back through the nodes that carry it, the last counter bit's slave, ck, half, the divide-by-two's qb and clk, to the osc edge that launched it. The slave moves only while ck is high and qb falls only while clk is high, so each step lands on its own clock edge whatever the total delay. The traced delay is 505 ps at tt, the same as before, and 726 ps at ss, against a 1.11 ns period.

Figures are from `python3 bench/loop.py --corner tt --method split` on the schematic netlists, and from the bench's block runs at the same corner.

## Third attempt: the pulse capacitance and the switches' edge charge

The model now takes the dip from two figures of the corner beside the 1 MHz c_vctrl. They are the capacitance that one pump pulse reaches on vctrl (c_pulse) and the charge that the switches' edges have drawn from vctrl by the time up joins dn (q_edge). `model.loop.pulse_dip` gives

dip = (Idn × lead + q_edge) / c_pulse,

less the charge that leaves through R meanwhile. Only where Idn exceeds Iup does the fall go on over the overlap. The sampled loop keeps c_vctrl, because the edges give their charge back at the reset's end.

### The edge deck

Both figures come from the edge deck of the model's block simulations. It is canlume_core with the PFD's fb input taken from the bench, so every other block and wire on vctrl is the core's, and the ring and dividers run. vctrl and C1 start at 0.6 V. Two down pulses, with fb 0.2 and 0.6 ns ahead of the reference, start from rest 20 ns apart. Each is read as the ten-cycle run reads the core's, from vctrl 1 ns before the fb edge to its lowest point. c_pulse and q_edge are the two values for which the model's own pulse dip, R included, gives both dips. The deck runs through the corner's header and netlists after the other block simulations, and its transient takes 27 s (ss, run alone) to 38 s (tt, beside another run) of CPU.

### What a pulse meets

Runs of the same deck by hand at tt, with five pulses and the pump's inner nodes probed, show why neither a fitted slope nor a pulse at zero phase error gives the figures. While the dump path carries the pump's currents, the down switches' node nd sits 30 mV below vctrl and the up switches' node pu 31 mV above it. When dn crosses over to vctrl, nd takes charge from it, and over the first 150 ps of dn vctrl falls about twice as fast as later. A slope therefore depends on where it is fitted, 0.57 pF over the core's 350 ps of dn alone and 0.70 pF over the middle of a 1 ns pulse. When up crosses over, pu rises by some 37 mV before the up current reaches vctrl, so vctrl goes on falling for about 70 ps. This is the further fall that the second attempt put down to switch coupling in the overlap. In a pulse at zero phase error both pairs cross over together and neither current runs alone, so that pulse dips only 5.08 mV where the line through the others gives 6.87 mV.

| fb ahead of the reference | 0 | 0.2 ns | 0.375 ns | 0.6 ns | 1 ns |
|---|---|---|---|---|---|
| Dip in the edge deck (by hand, five pulses) | 5.08 mV | 12.91 mV | 18.06 mV | 24.46 mV | 35.24 mV |
| Dip in the model (tt figures below) | 6.87 mV | 12.82 mV | 17.96 mV | 24.45 mV | 35.73 mV |

The model holds to 1.4 % from 0.2 to 1 ns of lead and not at zero, so use the pulse dip only where dn runs alone for 0.2 ns or more. Within 150 ps of the reset's end vctrl steps back by 4.5 to 5.4 mV in the edge deck and in the core, against 6.2 to 6.9 mV of q_edge over c_pulse. At tt the rest comes back within about 0.4 ns, and 1.5 ns after the fb edge the core sits 7.6 mV down, which is the pump's own charge over c_vctrl.

### Figures

| Figure | tt | ss | ff |
|---|---|---|---|
| Dip in the edge deck, fb 0.2 ns ahead | 12.834 mV | 11.165 mV | 13.620 mV |
| Dip in the edge deck, fb 0.6 ns ahead | 24.472 mV | 20.549 mV | 27.988 mV |
| c_pulse | 0.678 pF | 0.696 pF | 0.659 pF |
| q_edge | 4.66 fC | 4.44 fC | 4.11 fC |
| Lead of fb at the core's first pulse | 375 ps | 394 ps | 361 ps |
| Dip, core | 17.700 mV | 15.345 mV | 19.144 mV |
| Dip, model | 17.974 mV | 15.744 mV | 19.466 mV |
| in_core_dip | 1.55 % | 2.60 % | 1.68 % |

The row is met at every corner. The figures come from `python3 bench/loop.py --corner CORNER --method split --jobs 1` on the schematic netlists, with the ss run whole and the tt and ff runs stopped after the ten-cycle run had printed its rows. The schematic has changed since the second attempt, and with the second attempt's model the same tt run gives 7.459 mV against 17.700 mV (57.85 %). The model's block simulations took 303 s of CPU at tt against 268 s without the edge deck.

## Since

The edge deck of this note was the whole core, on which the row was also judged, so the fit absorbed any error common to the core's pulses. The pulse terms now come from a deck that is not the core, and the row judges the dip, the step back and the level (note "Loop: the model's pump pulse fitted off the core").
