# Pump layout: simulation cost of the extracted fingers

## What failed

With the drawn pump in the IP's sign-off, the loop's settling runs took 551 to 742 s of CPU a corner against 290 to 300 s on the schematic, and the whole deck at tt passed 1669 s where it had taken 1495 s in all. The run was `signoff run signoff/canlume.toml` on commit 1726ab6, with Magic's extraction of the pump simulated as signoff writes it. At that rate a clean CI run would pass its 200 minutes of CPU.

## Cause

Magic extracts every finger of a PCell as a transistor of its own, so the pump's 87 schematic devices (two op-amps included) became 416 instances of sg13_lv_nmos and sg13_lv_pmos. Each one is a PSP evaluation at every time step, while the schematic's multi-finger devices are one instance each with ng fingers.

## Fix

`make pump-netlist` runs `signoff extract` from a copy of signoff/canlume_pump.toml without its extracted key, then `layout/merge_fingers.py` joins fingers that share all four nets, the model and the length into one instance. Its width, drain and source areas and perimeters are the sums of its fingers' and ng is their count. A finger drawn with drain and source the other way round joins the same group with its areas swapped. Every capacitor of the extraction is kept. Both sign-off configurations name the joined netlist with their extracted key, so signoff matches it against the schematic and holds it to at least half of Magic's capacitance.

The 416 fingers become 88 devices, the 87 of the schematic and the shorted dummies of the two mirror rows as one group. The pump bench gave the same figures to the printed digit on both netlists at all 18 conditions (0.0283 % worst mismatch at ff, 1.26 V, 125 °C, and 19.149 uA at tt, 1.14 V, 27 °C), and took 30 s of wall time against 200 s on two cores (`signoff run signoff/canlume_pump.toml --only pex,lvs,spec`).

The kit's model takes drain and source areas as given when they are not zero and applies no correction for ng, so the joined device carries exactly the extracted junctions.
