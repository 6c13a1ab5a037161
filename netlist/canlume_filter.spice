* Loop filter
.subckt canlume_filter vctrl vss
XR1 vctrl zero vss rppd w=2u l=147u $ 19 kohm, crossover near 2 MHz; drawn exactly as the pump reference resistor, so Icp x R tracks
XC1 zero vss cap_cmim w=139u l=139u $ 29 pF, zero near 290 kHz, for 53 deg or more with the sampling delay and the V-to-I pole
XC2 vctrl vss cap_cmim w=8.2u l=8.2u $ 0.1 pF, so about 1 pF with the op-amp inputs of the pump and the V-to-I on vctrl
XCW1 zero vss cparasitic c=20f $ wire from R1 to the large plate
.ends
