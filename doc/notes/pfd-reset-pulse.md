# PFD reset pulse

The reset pulse must stay long enough at ff for both pump switches to turn fully on, and short enough at ss to keep the pump's noise window and its mismatch charge small. The budget is 400 ps at tt, at least 300 ps at ff and about 550 ps at ss.

## First path, too long

The first reset path was a `sg13g2_nand2_1` on up and dn followed by a `sg13g2_and2_1` with enable, driving the RESET_B pins of two `sg13g2_dfrbp_1` flops. In `pfd.sp` the pulse was 449 ps at tt and 625 ps at ss. The three gate stages came ahead of the flop's own 0.29 ns from RESET_B to Q, and the single-strength flop had a slow Q edge into the 10 fF switch load.

## Second path, too short at ff

The reset then became one `sg13g2_a21oi_2` (up and dn into the AND pair, inverted enable into the OR input) with `sg13g2_dfrbp_2` flops. `make pfd` gave 386 ps at tt, 546 ps at ss and 281 ps at ff, so ff fell 19 ps short. This path also had no delay chain, which the specification asks for.

## Present path

The NAND now drives a two-stage chain: a `sg13g2_nand2_1` that also takes enable, then a `sg13g2_inv_2` into the four RESET_B pins. A low enable forces the chain's NAND high, so both flops are held reset while the detector is disabled.

Gates and the flop's RESET_B to Q both move by about 0.72 from tt to ff, so a pulse of 300 ps at ff needs about 415 ps at tt. Faster chain cells were tried in a single zero-phase case of `pfd.sp` (without the 1 fF wire loads of the chain nodes):

| Chain | tt (ps) | ff (ps) |
|---|---|---|
| nand2_1, nand2_1, inv_2 | 433 | 313 |
| nand2_2, nand2_1, inv_2 | 421 | 304 |
| nand2_2, nand2_2, inv_2 | 411 | 298 |
| nand2_2, nand2_2, inv_4 | 412 | 299 |

The second row is the one used. With the chain's wire loads and the switch drivers of `doc/notes/pfd-complement-skew.md`, `make pfd` gives the figures below (schematic, reset pulse at zero phase error, and the shortest lagging output over the other six phase cases).

| Corner | Reset pulse (ps) | Shortest lagging output (ps) |
|---|---|---|
| tt | 430 | 416 |
| ss | 606 | 587 |
| ff | 311 | 301 |

tt and ss lie above their budget, by the ratio above. You cannot bring all three corners onto the budget with gates alone, and the ff floor was kept.
