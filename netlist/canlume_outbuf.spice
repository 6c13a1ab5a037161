* Canlume output clock buffer

.subckt canlume_outbuf vdd vss in out

* Input stage
XN1 mid1 in vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ keeps the load on gated under 4 fF
XP1 mid1 in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ twice n for mid-swing threshold

* Taper by about three
XN2 mid2 mid1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ taper three
XP2 mid2 mid1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ taper three
XN3 mid3 mid2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ taper three
XP3 mid3 mid2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ taper three

* Output stage
XN4 out mid3 vss vss sg13_lv_nmos w=12u l=0.13u ng=6 $ 120 ps fall into 200 fF at ss
XP4 out mid3 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12 $ 120 ps rise into 200 fF at ss

* Wire loads
XCW1 mid3 vss cparasitic c=5f $ wide output gate route
XCW2 out vss cparasitic c=5f $ output pin
.ends canlume_outbuf
