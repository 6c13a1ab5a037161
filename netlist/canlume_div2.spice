* Canlume divide-by-two

.subckt canlume_div2 vdd vss pd osc half

* invert power-down
XMPE pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ static enable, minimum useful size
XMNE pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ static enable, minimum width

* gate the clock, low while powered down
XMPG1 clkb osc vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ small osc load, clkb rise well inside half an osc period at ss
XMPG2 clkb pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ only holds clkb high when powered down
XMNG1 clkb osc gate vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ two in series, matched to the pull-up
XMNG2 gate pdb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ two in series, matched to the pull-up
XMPC clk clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ drives about 5 fF of clock gates at 1.8 GHz
XMNC clk clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives about 5 fF of clock gates at 1.8 GHz
XCW1 clk vss cparasitic c=2f

* set a to not qb while clk is low
XMP1 top qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ two in series, must settle a within half an osc period
XMP2 a clk top vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ two in series, must settle a within half an osc period
XMN1 a qb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ single device, a light load only

* discharge b on the clk edge when a is high
XMP3 b clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ precharges b within half an osc period
XMN2 b a mid vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, fast discharge of b
XMN3 mid clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, fast discharge of b

* set qb to not b while clk is high
XMP4 qb b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ drives qb, the feedback and the output inverter
XMN4 qb clk low vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, qb fall at 1.8 GHz ss
XMN5 low b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, qb fall at 1.8 GHz ss

* Hold qb low while powered down, so no node floats and the count restarts cleanly.
XMNP qb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ static clamp, only fights leakage

* buffer the output
XMPO half qb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ drives the divn clock gate and about 5 fF of wire
XMNO half qb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ drives the divn clock gate and about 5 fF of wire
XCW2 half vss cparasitic c=5f

.ends canlume_div2
