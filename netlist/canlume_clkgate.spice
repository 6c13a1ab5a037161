* Canlume glitch-free clock gate

* Static flop, rising edge, asynchronous clear
.subckt canlume_clkgate_flop vdd vss d q clk clkb rst_n rst

* Master, transparent while clk is low
XMTN d clkb a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum pass gate
XMTP d clk a vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum pass gate
XMAP1 b a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
XMAP2 b rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
XMAN1 b a ma vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ stacked pull-down
XMAN2 ma rst_n vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ stacked pull-down
XMFN af b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper
XMFP af b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper
XMKN af clk a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper gate
XMKP af clkb a vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper gate

* Slave, transparent while clk is high
XSTN b clk c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum pass gate
XSTP b clkb c vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum pass gate
XSAP1 sa rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ stacked pull-up
XSAP2 q c sa vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ stacked pull-up
XSAN1 q c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XSAN2 q rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XSFN cf q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper
XSFP cf q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper
XSKN cf clkb c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper gate
XSKP cf clk c vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper gate
.ends canlume_clkgate_flop

.subckt canlume_clkgate vdd vss pd settle osc enable rst_n gated

* Local clock and reset phases
XCBN clkb osc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives ten pass gates
XCBP clkb osc vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ drives ten pass gates
XCKN clk clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives ten pass gates
XCKP clk clkb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ drives ten pass gates

* Supply-ramp detector
* powerup stays high until a fixed share of vdd turns the sense device on, at 0.65 to 0.82 V over the corners, so it clears the gate on a stopped ring at power-on whatever the ramp rate. settle stays a port for the core's wiring and no longer clears the gate, because a reset raises it while the gate is open.
* The foot opens while pd is high, so the detector draws no current in power-down. powerup then rises to the rail and holds the clear with pd, until the foot closes again after pd falls.
XPIP pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum, drives the foot only
XPIN pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, drives the foot only
XPFN foot pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ wide, so the trip moves by under 10 mV
XPRT vdd sense vss rhigh w=0.5u l=150u $ 0.6 Mohm, about 1 uA through the divider
XPRB sense foot vss rhigh w=0.5u l=180u $ 0.55 of vdd on the sense gate, sets the trip
XPSN powerup sense foot vss sg13_lv_nmos w=0.3u l=2u ng=1 $ weak, so the trip sits well above its threshold
XPRL vdd powerup vss rhigh w=0.5u l=150u $ 0.6 Mohm load, 2 uA once tripped

* Start-up clear from pd or the detector
* pd clears the gate at once, because a stopped ring never clocks the retimed clear. The logic raises pd only with the gate closed, so no pulse is cut.
XSTP1 sp pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ series pull-up
XSTP2 startb powerup sp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ series pull-up
XSTN1 startb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XSTN2 startb powerup vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XRSP1 rst rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
XRSP2 rst startb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
XRSN1 rst rst_n rs vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ stacked pull-down
XRSN2 rs startb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ stacked pull-down
XRCN clear_n rst vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ drives the first flop and the retiming gate
XRCP clear_n rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ drives the first flop and the retiming gate

* Retime reset into the high phase of osc
* The second flop and the latch input may only change while the latch is opaque. A reset edge close to the falling edge of osc then has half a period to settle before the latch closes. The inverter in its loop is a NAND with startb, so the start-up clear reaches the second flop and rst_hold in either phase of osc.
XRTN clear_n clk rst_hold vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum pass gate
XRTP clear_n clkb rst_hold vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum pass gate
XRIP1 rst_holdb rst_hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ drives four gates of the second flop
XRIP2 rst_holdb startb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ start-up clear
XRIN1 rst_holdb rst_hold ri vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ stacked pull-down
XRIN2 ri startb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ stacked pull-down
XRFN rst_holdf rst_holdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper
XRFP rst_holdf rst_holdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper
XRKN rst_holdf clkb rst_hold vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper gate
XRKP rst_holdf clk rst_hold vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper gate

* Two-flop synchronizer for enable
XSYNC1 vdd vss enable sync1 clk clkb clear_n rst canlume_clkgate_flop
XSYNC2 vdd vss sync1 sync2 clk clkb rst_hold rst_holdb canlume_clkgate_flop

* Latch, transparent while osc is low
* rst_n never clears the latch directly. The cleared second flop reaches it in the next low phase of osc, so a pulse in flight completes. Only the start-up clear acts at once, through the NAND in the keeper loop.
XLTN sync2 clkb hold vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum pass gate
XLTP sync2 clk hold vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum pass gate
XLIP1 holdb hold vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
XLIP2 holdb startb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ start-up clear
XLIN1 holdb hold li vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ stacked pull-down
XLIN2 li startb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ stacked pull-down
XLFN holdf holdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper
XLFP holdf holdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper
XLKN holdf clk hold vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper gate
XLKP holdf clkb hold vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper gate

* Gate osc with the latched enable
XGAP1 gatedb osc vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ balances the stacked pull-down
XGAP2 gatedb hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ balances the stacked pull-down
XGAN1 gatedb osc ga vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ osc on the output side for speed
XGAN2 ga hold vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ stacked pull-down
XGON gated gatedb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ drives the output buffer input
XGOP gated gatedb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ drives the output buffer input

* Wire loads
XCW1 clk vss cparasitic c=3f $ clock route over three cells
XCW2 clkb vss cparasitic c=3f $ clock route over three cells
XCW3 gated vss cparasitic c=2f $ local route
.ends canlume_clkgate
