# Op-amp layout: phase margin lost to fold-node straps

## What failed

The first clean drawing of the op-amp carried 386 fF of wiring, and its phase margin into 1 pF at tt fell from the schematic's 66.9 deg to 63.2 deg (60.5 deg against 64.9 deg at CM 0.8 V). Both figures come from the op-amp bench (`bench/opamp.sp` with canlume_opamp_drawn in place of canlume_opamp) run by `signoff sim` at tt, once on the schematic and once on the extracted layout.

## Cause

The extracted netlist without its wiring capacitors gave 66.8 deg, so the devices as drawn cost nothing and the wires cost it all. Removing the capacitors of one group of nets at a time showed that the fold nodes foldp1 and foldp2 cost 2.3 deg. Their Metal2 straps ran on neighbouring tracks, 0.25 um apart, along the 38 um rows of the NMOS pair and again in the PMOS rows, which coupled them by 19.2 fF. The two nodes swing in opposite directions, so this capacitance counts twice.

## Fix

Straps are handed their tracks in a fixed order that puts foldp1 and foldp2 (and foldn1 and foldn2) at opposite ends of each row, with the tail and supply straps between them. The tracks in use are also spread over the whole finger width. The coupling fell to 4.3 fF and the wiring to 339 fF.

| Run, tt, 1 pF | Schematic | First drawing | Drawn now |
|---|---|---|---|
| Phase margin at CM 0.6 V (deg) | 66.9 | 63.2 | 64.4 |
| Phase margin at CM 0.8 V (deg) | 64.9 | 60.5 | 61.9 |
| GBW (MHz) | 24.0 | 23.5 | 23.6 |

## Still open

At ff (1.26 V, -40 C) the extracted op-amp gives 57.5 deg at CM 0.8 V against 60.4 deg on the schematic, below the op-amp's 60 deg target into 1 pF. At tt the rest of the loss is spread over the nets. Removing the wiring of one group at a time gives back 1.4 deg for foldp1 and foldp2, 1.0 deg for the mirror node, whose trunk crosses both NMOS pair rows, 0.5 deg for foldn1 and foldn2, and 0.4 deg or less for each other group. Both copies in the pump (the servo amplifier and the dump buffer) should therefore be judged on the extracted pump's own benches.
