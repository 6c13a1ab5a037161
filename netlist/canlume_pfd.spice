* Canlume phase-frequency detector

.subckt canlume_pfd vdd vss ref fb enable up upb dn dnb late early

* Tri-state detector flops
XUP up upq ref vdd reset_b vdd vss sg13g2_dfrbp_2 $ double drive for the switch load and a short reset pulse
XDN dn dnq fb vdd reset_b vdd vss sg13g2_dfrbp_2 $ double drive for the switch load and a short reset pulse

* Reset when both are high, or while disabled
XENB enable_b enable vdd vss sg13g2_inv_1 $ static path
XRST reset_b up dn enable_b vdd vss sg13g2_a21oi_2 $ one stage into four reset pins sets the pulse

* Complements through pass gates
* The pass gate delays Q_N by about one inverter, so upb crosses up near mid-swing.
XTUN upq vdd upb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ matches Q_N to Q skew
XTUP upq vss upb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ matches Q_N to Q skew
XTDN dnq vdd dnb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ matches Q_N to Q skew
XTDP dnq vss dnb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ matches Q_N to Q skew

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
XLATE late ref_late up enable vdd vss sg13g2_dfrbpq_1 $ light load on up
XEARLY early fb_late dn enable vdd vss sg13g2_dfrbpq_1 $ light load on dn

* Wire loads
XCW1 reset_b vss cparasitic c=3f $ route to both flops
XCW2 up vss cparasitic c=2f $ local route
XCW3 dn vss cparasitic c=2f $ local route
.ends canlume_pfd
