* Canlume folded-cascode op-amp

* The oscillator's copy, with estimated wire loads
.subckt canlume_opamp vdd vss inp inn out ib

* mirror ib into a pmos reference
XMB1 vbp ib vss vss sg13_lv_nmos w=2u l=1u ng=1 $ 10 uA, same finger as the ib diode so the ratio holds
XMB2 vbp vbp vdd vdd sg13_lv_pmos w=12u l=2u ng=3 $ 10 uA, reference for the long pmos sources

* bias the pmos cascodes
XMB3 vcp ib vss vss sg13_lv_nmos w=0.5u l=1u ng=1 $ 2.5 uA
XMB4 vcp vcp biasp vdd sg13_lv_pmos w=20u l=1u ng=4 $ cascode replica at the same density
XMB7 biasp vcp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ triode replica leaves about 0.19 V across the sources

* bias the nmos cascodes
XMB5 vcn vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ 3.6 uA
XMB6 vcn vcn biasn vss sg13_lv_nmos w=2u l=1u ng=1 $ cascode replica at the same density
XMB8 biasn vcn vss vss sg13_lv_nmos w=0.5u l=2u ng=1 $ triode replica leaves about 0.2 V across the sinks

* nmos input pair
XMN0 tailn ib vss vss sg13_lv_nmos w=12u l=1u ng=6 $ 60 uA, the nmos pair gives the most gm per unit of noise
XMN1 foldp1 inp tailn vss sg13_lv_nmos w=100u l=1u ng=20 $ weak inversion, large area for flicker noise
XMN2 foldp2 inn tailn vss sg13_lv_nmos w=100u l=1u ng=20 $ weak inversion, large area for flicker noise

* pmos input pair
XMP0 tailp vbp vdd vdd sg13_lv_pmos w=12u l=2u ng=3 $ 10 uA, keeps the gain where the nmos pair turns off
XMP1 foldn1 inp tailp vdd sg13_lv_pmos w=40u l=1u ng=8 $ weak inversion
XMP2 foldn2 inn tailp vdd sg13_lv_pmos w=40u l=1u ng=8 $ weak inversion

* fold into the pmos cascodes
XMP3 foldp1 vbp vdd vdd sg13_lv_pmos w=42u l=2u ng=7 $ 35 uA, leaves 5 uA in the cascode with the nmos pair fully on
XMP4 foldp2 vbp vdd vdd sg13_lv_pmos w=42u l=2u ng=7 $ 35 uA, leaves 5 uA in the cascode with the nmos pair fully on
XMP5 mirror vcp foldp1 vdd sg13_lv_pmos w=40u l=1u ng=8 $ weak inversion for the top of the output swing
XMP6 out vcp foldp2 vdd sg13_lv_pmos w=40u l=1u ng=8 $ weak inversion for the top of the output swing

* fold into the nmos cascodes and the output mirror
XMN3 mirror vcn foldn1 vss sg13_lv_nmos w=8u l=1u ng=2 $ weak inversion for the bottom of the output swing
XMN4 out vcn foldn2 vss sg13_lv_nmos w=8u l=1u ng=2 $ weak inversion for the bottom of the output swing
XMN5 foldn1 mirror vss vss sg13_lv_nmos w=4u l=1u ng=1 $ 11 uA, up to 40 uA with only the pmos pair on, short for a fast mirror
XMN6 foldn2 mirror vss vss sg13_lv_nmos w=4u l=1u ng=1 $ 11 uA, up to 40 uA with only the pmos pair on, short for a fast mirror

* set the dominant pole
XC1 out vss cap_cmim w=46u l=46u $ 3.2 pF, about 20 MHz with a 1 pF load

* wiring
XCW1 out vss cparasitic c=10f
XCW2 foldp2 vss cparasitic c=5f
XCW3 foldn2 vss cparasitic c=5f

.ends canlume_opamp

* The pump's copy, drawn in its layout, so its wire loads come from extraction
.subckt canlume_opamp_drawn vdd vss inp inn out ib

* mirror ib into a pmos reference
XMB1 vbp ib vss vss sg13_lv_nmos w=2u l=1u ng=1 $ 10 uA, same finger as the ib diode so the ratio holds
XMB2 vbp vbp vdd vdd sg13_lv_pmos w=12u l=2u ng=3 $ 10 uA, reference for the long pmos sources

* bias the pmos cascodes
XMB3 vcp ib vss vss sg13_lv_nmos w=0.5u l=1u ng=1 $ 2.5 uA
XMB4 vcp vcp biasp vdd sg13_lv_pmos w=20u l=1u ng=4 $ cascode replica at the same density
XMB7 biasp vcp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ triode replica leaves about 0.19 V across the sources

* bias the nmos cascodes
XMB5 vcn vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ 3.6 uA
XMB6 vcn vcn biasn vss sg13_lv_nmos w=2u l=1u ng=1 $ cascode replica at the same density
XMB8 biasn vcn vss vss sg13_lv_nmos w=0.5u l=2u ng=1 $ triode replica leaves about 0.2 V across the sinks

* nmos input pair
XMN0 tailn ib vss vss sg13_lv_nmos w=12u l=1u ng=6 $ 60 uA, the nmos pair gives the most gm per unit of noise
XMN1 foldp1 inp tailn vss sg13_lv_nmos w=100u l=1u ng=20 $ weak inversion, large area for flicker noise
XMN2 foldp2 inn tailn vss sg13_lv_nmos w=100u l=1u ng=20 $ weak inversion, large area for flicker noise

* pmos input pair
XMP0 tailp vbp vdd vdd sg13_lv_pmos w=12u l=2u ng=3 $ 10 uA, keeps the gain where the nmos pair turns off
XMP1 foldn1 inp tailp vdd sg13_lv_pmos w=40u l=1u ng=8 $ weak inversion
XMP2 foldn2 inn tailp vdd sg13_lv_pmos w=40u l=1u ng=8 $ weak inversion

* fold into the pmos cascodes
XMP3 foldp1 vbp vdd vdd sg13_lv_pmos w=42u l=2u ng=7 $ 35 uA, leaves 5 uA in the cascode with the nmos pair fully on
XMP4 foldp2 vbp vdd vdd sg13_lv_pmos w=42u l=2u ng=7 $ 35 uA, leaves 5 uA in the cascode with the nmos pair fully on
XMP5 mirror vcp foldp1 vdd sg13_lv_pmos w=40u l=1u ng=8 $ weak inversion for the top of the output swing
XMP6 out vcp foldp2 vdd sg13_lv_pmos w=40u l=1u ng=8 $ weak inversion for the top of the output swing

* fold into the nmos cascodes and the output mirror
XMN3 mirror vcn foldn1 vss sg13_lv_nmos w=8u l=1u ng=2 $ weak inversion for the bottom of the output swing
XMN4 out vcn foldn2 vss sg13_lv_nmos w=8u l=1u ng=2 $ weak inversion for the bottom of the output swing
XMN5 foldn1 mirror vss vss sg13_lv_nmos w=8u l=2u ng=2 $ 11 uA, up to 40 uA with only the pmos pair on
XMN6 foldn2 mirror vss vss sg13_lv_nmos w=8u l=2u ng=2 $ 11 uA, up to 40 uA with only the pmos pair on

* set the dominant pole
XC1 out vss cap_cmim w=46u l=46u $ 3.2 pF, about 20 MHz with a 1 pF load
.ends canlume_opamp_drawn
