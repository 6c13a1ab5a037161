* Canlume glitch-free clock gate

* Static flop, rising edge, asynchronous clear
* Each latch holds through a clocked inverter, so that its loop has two nodes and leaves mid-rail fast when it samples a moving input.
.subckt canlume_clkgate_flop vdd vss d q clk clkb rst

* Master, transparent while clk is low
XMTN d clkb a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum pass gate, no keeper to overcome
XMTP d clk a vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum pass gate, no keeper to overcome
XMCL a rst vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ clear, overrides the keeper's pull-up stack
XMAN b a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ loop gain, sets the time constant
XMAP b a vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ loop gain, trip near mid-rail
XMFP1 mp b vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ clocked keeper, as strong as the inverter
XMFP2 a clkb mp vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ clocked keeper, as strong as the inverter
XMFN2 a clk mn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ clocked keeper, as strong as the inverter
XMFN1 mn b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ clocked keeper, as strong as the inverter

* Slave, transparent while clk is high
XSTN b clk c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum pass gate, no keeper to overcome
XSTP b clkb c vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum pass gate, no keeper to overcome
XSAN q c vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ loop gain, sets the time constant
XSAP q c vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ loop gain, trip near mid-rail
XSCL q rst vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ clear, overrides the inverter's pull-up
XSFP1 sp q vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ clocked keeper, as strong as the inverter
XSFP2 c clk sp vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ clocked keeper, as strong as the inverter
XSFN2 c clkb sn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ clocked keeper, as strong as the inverter
XSFN1 sn q vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ clocked keeper, as strong as the inverter
.ends canlume_clkgate_flop

.subckt canlume_clkgate vdd vss pd settle osc enable rst_n gated

* Local clock phases
XCBN clkb osc vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ ten clocked gates, small load on osc
XCBP clkb osc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ ten clocked gates, small load on osc
XCKN clk clkb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ ten clocked gates
XCKP clk clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ ten clocked gates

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
XRSN1 rst rst_n rs vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ stacked pull-down, drives two clears
XRSN2 rs startb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ stacked pull-down
XSIN start startb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, start-up only
XSIP start startb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 $ minimum, start-up only

* Two-flop synchronizer for enable
* rst_n clears only the first flop. The second samples it on the next rising edge of osc like any change of enable, so a reset at any phase meets a stage with a whole period to resolve.
XSYNC1 vdd vss enable sync1 clk clkb rst canlume_clkgate_flop
XSYNC2 vdd vss sync1 sync2 clk clkb start canlume_clkgate_flop

* Latch, transparent while osc is low
* The second flop changes only just after a rising edge of osc, while the latch is opaque, so the latch never closes on a moving input. Only the start-up clear acts at once, through the NAND in the keeper loop.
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
