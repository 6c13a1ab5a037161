# PFD reset pulse too long

The first reset path was a `sg13g2_nand2_1` on up and dn followed by a `sg13g2_and2_1` with enable, driving the RESET_B pins of two `sg13g2_dfrbp_1` flops. In `pfd.sp` the reset pulse was 449 ps at tt and 625 ps at ss, against about 400 ps at tt and a 550 ps budget at ss.

The cause is the three gate stages ahead of the flop's own 0.29 ns from RESET_B to Q, and the slow Q edge of the single-strength flop into the 10 fF switch load.

The reset is now one `sg13g2_a21oi_2` (up and dn into the AND pair, inverted enable into the OR input), and the flops are `sg13g2_dfrbp_2`. The pulse is 386 ps at tt in `pfd.sp`.
