* Canlume bias cell

.subckt canlume_bias vdd vss pd ib_pump ib_amp ib_cmp ib_osc

* invert power-down
XMIP pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ logic only
XMIN pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u $ logic only

* constant-gm core, 5 uA a branch
XM1 ncore ncore vss vss sg13_lv_nmos w=2u l=1u $ unit diode, moderate inversion at 5 uA
XM2 pcore ncore source vss sg13_lv_nmos w=8u l=1u $ four units, sets the gm ratio
XRS source vss vss rppd w=1u l=81u $ degeneration, trimmed for 5 uA at typical
XM3 pcore pcore vdd vdd sg13_lv_pmos w=4u l=1u $ 5 uA at about 0.55 V source-gate
XM4 ncore pcore vdd vdd sg13_lv_pmos w=4u l=1u $ matches XM3

* start-up
XMS1 kick pd vdd vdd sg13_lv_pmos w=0.3u l=4u $ weak pull-up, under 1 uA
XMS2 pcore kick vss vss sg13_lv_nmos w=1u l=0.5u $ pulls the PMOS gates down when the core is off
XMS3 kick ncore vss vss sg13_lv_nmos w=4u l=0.5u $ overpowers XMS1 tenfold once the core runs
XMS4 kick pd vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds the kicker off in power-down

* constant-gm outputs
XMPA ib_amp pcore vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ 10 uA, two units
XMNA ib_amp ib_amp vss vss sg13_lv_nmos w=2u l=1u $ ib_amp reference diode
XMPC ib_cmp pcore vdd vdd sg13_lv_pmos w=4u l=1u $ 5 uA, one unit
XMNC ib_cmp ib_cmp vss vss sg13_lv_nmos w=1u l=1u $ ib_cmp reference diode
XMPO ib_osc pcore vdd vdd sg13_lv_pmos w=16u l=1u ng=4 $ 20 uA, four units
XMNO ib_osc ib_osc vss vss sg13_lv_nmos w=4u l=1u $ ib_osc reference diode

* supply fraction for the pump reference
* Switch the ladder at its foot, so vref rises to vdd in power-down and the amplifier pair cannot conduct backwards.
XRLT vdd vref vss rppd w=1u l=325u $ about 85 kohm
XRLB vref foot vss rppd w=1u l=151.5u $ about 39 kohm, vref at 0.317 of vdd for 20 uA
XMPL foot pdb vss vss sg13_lv_nmos w=4u l=0.13u $ switch, its drop trimmed into XRLB

* V/R amplifier
* Tie the pair bodies to vdd. With the bodies on the tail, the drain of XMAB forward-biases into the well in power-down.
XMAT tail pcore vdd vdd sg13_lv_pmos w=4u l=1u $ 5 uA tail
XMAA first sense tail vdd sg13_lv_pmos w=8u l=2u $ weak inversion, long for low offset
XMAB drive vref tail vdd sg13_lv_pmos w=8u l=2u $ reference side
XMAL first first vss vss sg13_lv_nmos w=1u l=2u $ mirror load, sits near the drive level
XMAM drive first vss vss sg13_lv_nmos w=1u l=2u $ mirror load
XCA drive vdd cap_cmim w=15u l=15u $ dominant pole, about 340 fF

* pump reference current
XMPR sense drive vdd vdd sg13_lv_pmos w=4u l=2u $ 20 uA, narrow so drive stays near first
* Draw the V/R resistor exactly like the loop filter resistor (rppd, 2 um wide), so their ratio holds over process and temperature.
XRP sense vss vss rppd w=2u l=147u $ 19 kohm, drawn as the filter resistor
XMPP ib_pump drive vdd vdd sg13_lv_pmos w=4u l=2u $ copy of XMPR
* Draw the ib_pump diode from the pump's own 1 um by 8 um nmos finger. A copy in narrower fingers runs up to 25 % low, and the long channel keeps the copies' higher drain voltage from adding current.
XMNP ib_pump ib_pump vss vss sg13_lv_nmos w=8u l=8u ng=8 $ eight fingers, 2.5 uA each

* power-down clamps
XMDC pcore pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ core off
XMDD drive pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ pump reference off
XMDN ncore pd vss vss sg13_lv_nmos w=0.3u l=0.13u $ core gate low
XMDA ib_amp pd vss vss sg13_lv_nmos w=0.3u l=0.13u $ output low
XMDB ib_cmp pd vss vss sg13_lv_nmos w=0.3u l=0.13u $ output low
XMDO ib_osc pd vss vss sg13_lv_nmos w=0.3u l=0.13u $ output low
XMDP ib_pump pd vss vss sg13_lv_nmos w=0.3u l=0.13u $ output low

.ends canlume_bias
