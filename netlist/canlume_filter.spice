* Loop filter
.subckt canlume_filter vctrl vss
XR1 vctrl zero vss rppd w=2u l=147u $ 19 kohm, zero near fc/4; 2 um wide to match the pump reference resistor
XC1 zero vss cap_cmim w=106.5u l=106.5u $ 17 pF integrating capacitor
XC2 vctrl vss cap_cmim w=8.2u l=8.2u $ 0.1 pF, so about 1 pF with the op-amp inputs of the pump and the V-to-I on vctrl
XCW1 zero vss cparasitic c=20f $ wire from R1 to the large plate
.ends
