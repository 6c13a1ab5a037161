* Canlume phase-frequency detector

.subckt canlume_pfd vdd vss ref fb enable up upb dn dnb late early

* Tri-state detector flops
XUP upq upqn ref vdd reset_b vdd vss sg13g2_dfrbp_2 $ double drive for a short reset pulse
XDN dnq dnqn fb vdd reset_b vdd vss sg13g2_dfrbp_2 $ double drive for a short reset pulse

* Reset when both are high, or while disabled
* The chain after the NAND is sized for 300 ps of pulse at ff. Gates and the flop's own RESET_B to Q scale alike, so tt lands near 430 ps.
XNAND both_b upq dnq vdd vss sg13g2_nand2_2 $ double drive trims about 12 ps at tt
XDLY1 reset both_b enable vdd vss sg13g2_nand2_1 $ chain stage, also holds reset while disabled
XDLY2 reset_b reset vdd vss sg13g2_inv_2 $ chain stage into four reset pins

* Switch drivers
* Both outputs of a pair are taken from Q and end in an inv_2, so their edges are sharp and their pulses line up. Q_N is left open because its pulse is wider than Q's, and complements taken from it put 0.9 fC a cycle on vctrl at tt and 0.6 V.
XIUP upi upq vdd vss sg13g2_inv_1 $ second inversion of the true path
XBUP up upi vdd vss sg13g2_inv_2 $ drives XSUN1 and XSUP2 with the wire
XTUN upq vdd upd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ pass gate in place of the inv_1 delay
XTUP upq vss upd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ wide, trimmed for no net charge at tt
XBUPB upb upd vdd vss sg13g2_inv_2 $ drives XSUP1 and XSUN2 with the wire
XIDN dni dnq vdd vss sg13g2_inv_1 $ second inversion of the true path
XBDN dn dni vdd vss sg13g2_inv_2 $ drives XSDN1 and XSDP2 with the wire
XTDN dnq vdd dnd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ pass gate in place of the inv_1 delay
XTDP dnq vss dnd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ wide, trimmed for no net charge at tt
XBDNB dnb dnd vdd vss sg13g2_inv_2 $ drives XSDP1 and XSDN2 with the wire

* Delayed sampling clocks
* Most of the delay is an rppd-cmim RC, which moves less over corners than gates do. The window of the samplers then stays between 0.5 ns and 1 ns of phase error at every corner.
XREFB1 ref_b ref vdd vss sg13g2_buf_1 $ keeps the RC off ref
XREFR ref_b ref_rc vss rppd w=0.5u l=27u $ sets the sampling threshold near 0.75 ns
XREFC ref_rc vss cap_cmim w=8u l=8u $ about 100 fF, RC near 1.3 ns
XREFB2 ref_late ref_rc vdd vss sg13g2_buf_1 $ squares the RC edge
XFBB1 fb_b fb vdd vss sg13g2_buf_1 $ keeps the RC off fb
XFBR fb_b fb_rc vss rppd w=0.5u l=27u $ sets the sampling threshold near 0.75 ns
XFBC fb_rc vss cap_cmim w=8u l=8u $ about 100 fF, RC near 1.3 ns
XFBB2 fb_late fb_rc vdd vss sg13g2_buf_1 $ squares the RC edge

* Late and early samplers
XLATE late ref_late upq enable vdd vss sg13g2_dfrbpq_1 $ light load on Q
XEARLY early fb_late dnq enable vdd vss sg13g2_dfrbpq_1 $ light load on Q

* Wire loads
XCW1 reset_b vss cparasitic c=3f $ route to both flops
XCW4 both_b vss cparasitic c=1f
XCW5 reset vss cparasitic c=1f
XCW2 upq vss cparasitic c=2f $ local route
XCW3 dnq vss cparasitic c=2f $ local route
.ends canlume_pfd
