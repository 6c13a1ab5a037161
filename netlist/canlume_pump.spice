* Canlume charge pump
.include canlume_opamp.spice

.subckt canlume_pump_core vdd vss up upb dn dnb ib_pump ibq vgn rep dump vctrl

* pmos reference, wide-swing
* Build every copy of ib_pump from the bias cell's 1 um by 8 um nmos finger and every pmos mirror from one 4 um by 2 um finger, and set the ratios by finger count only.
XMNR1 vbp ib_pump vss vss sg13_lv_nmos w=2u l=8u ng=2 $ 5 uA, two of the eight ib_pump diode fingers
XMPR2 vbp vbpc pref vdd sg13_lv_pmos w=16u l=0.5u ng=4 $ four fingers of the up cascode
XMPR1 pref vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=4 $ four fingers of the up mirror

* cascode gate voltages
XMNB1 vbpc ib_pump vss vss sg13_lv_nmos w=1u l=8u $ 2.5 uA, one ib_pump diode finger
XMPB1 vbpc vbpc vdd vdd sg13_lv_pmos w=1u l=2u $ leaves about 0.2 V across the up mirror
XMPB2 vbnc vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 $ 2.5 uA, two fingers of the up mirror
XMNB2 vbnc vbnc vss vss sg13_lv_nmos w=1u l=4u $ leaves about 0.17 V across the down mirror

* servo amplifier bias at an eighth of ib_amp
XMPQ ibq vbp vdd vdd sg13_lv_pmos w=4u l=2u $ 1.25 uA, one finger of the up mirror
XMNQ ibq ibq vss vss sg13_lv_nmos w=2u l=1u $ ib_amp reference size, so the amplifier runs at an eighth

* up source
XMP1 pu1 vbp vdd vdd sg13_lv_pmos w=64u l=2u ng=16 $ 0.4 % sigma against the replica, about 0.1 V overdrive
XMP2 pu vbpc pu1 vdd sg13_lv_pmos w=64u l=0.5u ng=16 $ wide for a low drop

* up switches
XSUP1 pu upb vctrl vdd sg13_lv_pmos w=6u l=0.13u $ under 40 mV at 20 uA with its pair
XSUN1 pu up vctrl vss sg13_lv_nmos w=3u l=0.13u $ carries the current at low Vctrl
XSUP2 pu up dump vdd sg13_lv_pmos w=6u l=0.13u $ same as the vctrl side
XSUN2 pu upb dump vss sg13_lv_nmos w=3u l=0.13u $ same as the vctrl side

* down sink
XMN1 nd1 vgn vss vss sg13_lv_nmos w=24u l=3u ng=6 $ 0.9 % sigma against the replica, about 0.1 V overdrive
XMN2 nd vbnc nd1 vss sg13_lv_nmos w=24u l=0.5u ng=6 $ wide for a low drop

* down switches
XSDN1 nd dn vctrl vss sg13_lv_nmos w=3u l=0.13u $ carries the current at low Vctrl
XSDP1 nd dnb vctrl vdd sg13_lv_pmos w=6u l=0.13u $ under 40 mV at 20 uA with its pair
XSDN2 nd dnb dump vss sg13_lv_nmos w=3u l=0.13u $ same as the vctrl side
XSDP2 nd dn dump vdd sg13_lv_pmos w=6u l=0.13u $ same as the vctrl side

* replica stacks, switches always on
XMP1R pr1 vbp vdd vdd sg13_lv_pmos w=64u l=2u ng=16 $ copy of the up mirror
XMP2R pr vbpc pr1 vdd sg13_lv_pmos w=64u l=0.5u ng=16 $ copy of the up cascode
XSRP1 pr vss rep vdd sg13_lv_pmos w=6u l=0.13u $ copy of an up switch
XSRN1 pr vdd rep vss sg13_lv_nmos w=3u l=0.13u $ copy of an up switch
XSRN2 nr vdd rep vss sg13_lv_nmos w=3u l=0.13u $ copy of a down switch
XSRP2 nr vss rep vdd sg13_lv_pmos w=6u l=0.13u $ copy of a down switch
XMN2R nr vbnc nr1 vss sg13_lv_nmos w=24u l=0.5u ng=6 $ copy of the down cascode
XMN1R nr1 vgn vss vss sg13_lv_nmos w=24u l=3u ng=6 $ copy of the down mirror

* servo compensation
XRZ vgn vz vss rppd w=1u l=30u $ nulling resistor, about 8 kohm, zero near the second pole
XCC vz rep cap_cmim w=58u l=58u $ Miller capacitor, 5 pF, 70 deg at ss
.ends canlume_pump_core

.subckt canlume_pump vdd vss up upb dn dnb ib_pump ib_amp preset vmid vctrl

* stacks and switches
XCORE vdd vss up upb dn dnb ib_pump ibq vgn rep dump vctrl canlume_pump_core

* sense vctrl behind a resistor
* Isolate both amplifier inputs from vctrl, so their gate capacitance stays off the pump pulses.
XRS vctrl vsense vss rppd w=1u l=100u $ about 26 kohm, 15 ns with the two amplifier inputs

* servo amplifier, replica drain to vctrl
XSERVO vdd vss rep vsense vgn ibq canlume_opamp_drawn

* preset inverter
XMIP presetb preset vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives three small gates
XMIN presetb preset vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives three small gates

* buffer input, vctrl or vmid
XMXN1 vsense presetb bufin vss sg13_lv_nmos w=0.5u l=0.13u $ only a gate load behind it
XMXP1 vsense preset bufin vdd sg13_lv_pmos w=1u l=0.13u $ only a gate load behind it
XMXN2 vmid preset bufin vss sg13_lv_nmos w=0.5u l=0.13u $ only a gate load behind it
XMXP2 vmid presetb bufin vdd sg13_lv_pmos w=1u l=0.13u $ only a gate load behind it

* dump buffer
XDUMP vdd vss bufin dump dump ib_amp canlume_opamp_drawn
XCD dump vss cap_cmim w=25u l=25u $ holds the dump node through a 20 uA step

* preset join, vctrl to the dump node
XMJN vctrl preset dump vss sg13_lv_nmos w=8u l=0.13u $ small against the 19 kohm filter resistor
XMJP vctrl presetb dump vdd sg13_lv_pmos w=16u l=0.13u $ small against the 19 kohm filter resistor
.ends canlume_pump
