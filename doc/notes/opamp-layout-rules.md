# Op-amp layout: rule failures of the first drawings

The drawn op-amp (canlume_opamp_drawn, layout/canlume_opamp.py) failed the kit's DRC deck four times before it came out clean. Each run below is `signoff run` with `--only drc,lvs` on a configuration that lists the drawn op-amp alone, and LVS matched in every one of them.

| Rule | Errors | Cause | Fix |
|---|---|---|---|
| pSD.b | 46 | Each PMOS unit PCell draws its own pSD 0.18 um beyond its diffusion, so the 0.4 um gaps between units left 0.04 um notches. | One pSD rectangle covers each PMOS row. |
| M1.b, M1.e | 3, 2 | The lower gate bus of the first PMOS row came within 0.20 um of the ntap ring's Metal1, because the ring was drawn 0.76 um higher than the row stacking had left room for. | The ring and the rows are placed from the same boundary figures, with 0.6 um between the ring and the first row. |
| Cnt.b | 12 | The tap PCells centre their contacts, so a side of some lengths ends with a contact row 0.07 um inside its diffusion, 0.15 um from the contacts of the side it abuts. | The ring sides are lengthened to the next length whose end contacts sit at least 0.10 um inside. |
| NBL.b | 3 | Two cells placed side by side put the nBuLay of their ntap1 rings 0.62 um apart, where 1.5 um is needed. The single cell was clean. | The ntap ring sits 1 um inside the cell's sides and top, and the vdd rail is 1.8 um wide to reach its top side. |

The last failure appeared only in a check of two cells side by side, with a third and a fourth mirrored against the vss and the vdd edges. That arrangement is now clean, so you can abut the cell on any side.
