* Canlume ring oscillator

.include canlume_opamp.spice

.subckt canlume_vco vdd vss pd settle vctrl ib_osc ib_amp band4 band3 band2 band1 band0 osc

* invert power-down
XMIP pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ logic only
XMIN pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u $ logic only

* V-to-I, Rv carries vctrl
Xamp vdd vss sense vctrl gate ib_amp canlume_opamp
Xsense vdd vss pdb gate sense rail canlume_vco_vtoi

* filter the fixed reference
* Bypass the filter resistor while settle is high, so the 10 pF gate charges in about 100 ns.
XRF ib_osc fix vss rppd w=0.5u l=900u $ 470 kohm, corner under 30 kHz with the gate capacitor
XMSW ib_osc settle fix vss sg13_lv_nmos w=4u l=0.13u $ bypass, well under the reference diode impedance
XMCF vss fix vss vss sg13_lv_nmos w=50u l=25u ng=5 $ about 10 pF of gate, denser than cmim
XMF pfix fix vss vss sg13_lv_nmos w=16u l=1u ng=4 $ 80 uA, four reference units
XMFD pfix pfix vdd vdd sg13_lv_pmos w=26u l=0.5u ng=4 $ diode at the density of XMV

* ring current, fixed part plus vctrl/Rv from Xsense
XMRF rail pfix vdd vdd sg13_lv_pmos w=260u l=0.5u ng=32 $ ten copies of XMFD, 0.8 mA
XCW2 rail vss cparasitic c=10f

* power-down clamps
XMDP pfix pdb vdd vdd sg13_lv_pmos w=1u l=0.13u $ fixed copies off
XMDF fix pd vss vss sg13_lv_nmos w=0.5u l=0.13u $ fixed reference off
XMDR ring1 pd vss vss sg13_lv_nmos w=1u l=0.13u $ parks the ring and the squarer input

* three-stage ring on the starved rail
* The ring runs at minimum length, because twice the length raises the rail above the sources' headroom at 1.14 V.
XMP1 ring2 ring1 rail rail sg13_lv_pmos w=80u l=0.13u ng=8 $ sets the rail near 0.76 V at 1.6 mA
XMN1 ring2 ring1 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 $ balances the pull-up for equal edges
XMP2 ring3 ring2 rail rail sg13_lv_pmos w=80u l=0.13u ng=8 $ as stage 1
XMN2 ring3 ring2 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 $ as stage 1
XMP3 ring1 ring3 rail rail sg13_lv_pmos w=80u l=0.13u ng=8 $ as stage 1
XMN3 ring1 ring3 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 $ as stage 1
XCW3 ring1 vss cparasitic c=5f
XCW4 ring2 vss cparasitic c=5f
XCW5 ring3 vss cparasitic c=5f

* band switch drivers, a high bit opens its switches
XMB0P on0 band0 vdd vdd sg13_lv_pmos w=1u l=0.13u $ static drive
XMB0N on0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static drive
XMB1P on1 band1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ static drive
XMB1N on1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static drive
XMB2P on2 band2 vdd vdd sg13_lv_pmos w=1u l=0.13u $ static drive
XMB2N on2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static drive
XMB3P on3 band3 vdd vdd sg13_lv_pmos w=1u l=0.13u $ static drive
XMB3N on3 band3 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static drive
XMB4P on4 band4 vdd vdd sg13_lv_pmos w=1u l=0.13u $ static drive
XMB4N on4 band4 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static drive

* band capacitors, binary from a 47 fF unit
XB1 ring1 vss on0 on1 on2 on3 on4 canlume_vco_bank
XB2 ring2 vss on0 on1 on2 on3 on4 canlume_vco_bank
XB3 ring3 vss on0 on1 on2 on3 on4 canlume_vco_bank

* square up, first at the rail swing, then to full swing
* Run the first squarer from the rail, so its threshold tracks the ring's swing and the duty stays near 50 %.
XMS1P sq1 ring1 rail rail sg13_lv_pmos w=4u l=0.13u $ light load on one ring node
XMS1N sq1 ring1 vss vss sg13_lv_nmos w=2u l=0.13u $ light load on one ring node
XMS2P sq2 sq1 vdd vdd sg13_lv_pmos w=2u l=0.13u $ weak, its gate only rises to the rail
XMS2N sq2 sq1 vss vss sg13_lv_nmos w=4u l=0.13u $ pulls the threshold under half the rail
XMS3P osc sq2 vdd vdd sg13_lv_pmos w=6u l=0.13u $ drives 15 fF of divider and clock gate
XMS3N osc sq2 vss vss sg13_lv_nmos w=3u l=0.13u $ drives 15 fF of divider and clock gate
XCW6 osc vss cparasitic c=5f

.ends canlume_vco

* one ring node's capacitor bank
.subckt canlume_vco_bank node vss on0 on1 on2 on3 on4
XCF node vss cap_cmim w=11.7u l=11.7u $ fixed part, places the bands for the hot fast corner
XC0 node bot0 cap_cmim w=5.6u l=5.6u $ unit, 8.5 % of the bare ring node
XC1 node bot1 cap_cmim w=5.6u l=11.2u $ two units
XC2 node bot2 cap_cmim w=11.2u l=11.2u $ four units
XC3 node bot3 cap_cmim w=11.2u l=22.4u $ eight units
XC4 node bot4 cap_cmim w=22.4u l=22.4u $ sixteen units
XS0 bot0 on0 vss vss sg13_lv_nmos w=3u l=0.13u $ 25 ps with the unit, small off-state residue
XS1 bot1 on1 vss vss sg13_lv_nmos w=6u l=0.13u $ scaled with its capacitor
XS2 bot2 on2 vss vss sg13_lv_nmos w=12u l=0.13u $ scaled with its capacitor
XS3 bot3 on3 vss vss sg13_lv_nmos w=24u l=0.13u $ scaled with its capacitor
XS4 bot4 on4 vss vss sg13_lv_nmos w=48u l=0.13u ng=2 $ scaled with its capacitor
.ends canlume_vco_bank

* V-to-I devices around the op-amp, and the copy into the rail
.subckt canlume_vco_vtoi vdd vss pdb gate sense rail
XMV sense gate vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8 $ 200 uA at 0.6 V, 3 uA/um keeps the copies saturated
XRV sense vss vss rppd w=2u l=22u $ 3 kohm, low so the sense pole sits far above the loop crossover
XCW1 sense vss cparasitic c=5f
XMRV rail gate vdd vdd sg13_lv_pmos w=256u l=0.5u ng=32 $ four copies of XMV, 0.8 mA at 0.6 V
XMDG gate pdb vdd vdd sg13_lv_pmos w=1u l=0.13u $ overrides the op-amp output in power-down
* Keep the gate capacitor's fingers short. A long channel adds kilohms of its own resistance in series, which the
* kit's default quasi-static model leaves out.
XMCG vdd lead vdd vdd sg13_lv_pmos w=400u l=3u ng=40 $ about 13.5 pF, sets the loop crossover near 30 MHz at tt
XRZ gate lead vss rppd w=10u l=6u $ 160 ohm, zero near 70 MHz against the op-amp's next poles
.ends canlume_vco_vtoi
