* Canlume divide-by-six-to-nine counter

* store d on the rising edge of ck
.subckt canlume_divn_flop vdd vss d ck ckb q qb
XMN1 d ckb m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ master input gate, 1.1 ns period at ss
XMP1 d ck m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ master input gate, 1.1 ns period at ss
XMN2 mb m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ drives the slave gate
XMP2 mb m vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 $ drives the slave gate
XMN3 mf mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ keeper, minimum
XMP3 mf mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ keeper, minimum
XMN4 mf ck m vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ keeper gate, minimum
XMP4 mf ckb m vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ keeper gate, minimum
XMN5 mb ck s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ slave input gate, 1.1 ns period at ss
XMP5 mb ckb s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ slave input gate, 1.1 ns period at ss
XMN6 q s vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ drives up to three gate inputs
XMP6 q s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ drives up to three gate inputs
XMN7 qb q vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ slave keeper that also drives up to three gate inputs
XMP7 qb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ slave keeper that also drives up to three gate inputs
XMN8 qb ckb s vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ keeper gate, minimum
XMP8 qb ck s vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ keeper gate, minimum
.ends canlume_divn_flop

.subckt canlume_divn vdd vss pd half ratio1 ratio0 fb

* gate the clock, stopped high while powered down
XMPG1 gate half vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ two in series, about 6 fF of clock gates
XMPG2 ckb pd gate vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ two in series, about 6 fF of clock gates
XMNG1 ckb half vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ about 6 fF of clock gates
XMNG2 ckb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ only holds ckb low when powered down
XMPC ck ckb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ about 6 fF of clock gates
XMNC ck ckb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ about 6 fF of clock gates
XCW1 ck vss cparasitic c=3f
XCW2 ckb vss cparasitic c=3f

* invert the static ratio bit
XMPR ratio1b ratio1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ static, minimum useful size
XMNR ratio1b ratio1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ static, minimum width

* Count q2..q0 up from the start value 3 - ratio, carry into q3, and load the start
* value while q3 is high. States 8 to 15 leave within two clocks, so no reset is needed.

* count bit 0, loading not ratio0
XMN0A d0 q0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ single device
XMN0B d0 q3 n0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
XMN0C n0 ratio0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
XMP0A d0 q0 p0 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series
XMP0B p0 q3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series
XMP0C p0 ratio0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series

* count bit 1, stored inverted, loading not ratio1
XMN1A d1 q1 n1a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
XMN1B n1a q0b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
XMN1C d1 q1b n1b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
XMN1D n1b q0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
XMN1E d1 q3 n1c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
XMN1F n1c ratio1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
XMP1A p1a q1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ three in series
XMP1B p1a q0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ three in series
XMP1C p1b q1b p1a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ three in series
XMP1D p1b q0 p1a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ three in series
XMP1E d1 q3 p1b vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ three in series
XMP1F d1 ratio1b p1b vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ three in series

* count bit 2, stored inverted, loading zero
XMN2A d2 q2 n2a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
XMN2B n2a q1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
XMN2C n2a q0b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
XMN2D d2 q2b n2b vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ three in series
XMN2E n2b q1 n2c vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ three in series
XMN2F n2c q0 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ three in series
XMP2A p2a q2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ up to three in series
XMP2B p2b q1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ up to three in series
XMP2C p2a q0b p2b vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ up to three in series
XMP2D d2 q2b p2a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ up to three in series
XMP2E d2 q1 p2a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ up to three in series
XMP2F d2 q0 p2a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ up to three in series

* carry into bit 3, stored inverted
XMN3A d3 q2 n3a vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ three in series
XMN3B n3a q1 n3b vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ three in series
XMN3C n3b q0 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ three in series
XMP3A d3 q2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ single device
XMP3B d3 q1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ single device
XMP3C d3 q0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ single device

* hold the count
Xbit0 vdd vss d0 ck ckb q0 q0b canlume_divn_flop
Xbit1 vdd vss d1 ck ckb q1b q1 canlume_divn_flop
Xbit2 vdd vss d2 ck ckb q2b q2 canlume_divn_flop
Xbit3 vdd vss d3 ck ckb q3b q3 canlume_divn_flop

* Take fb from the q3 register, so its rising edge is one clock-to-output after half.
* Three inverters turn q3b into fb, tapered and skewed for the rising edge of fb, the only edge the PFD uses. One inverter on q3b gave fb a 60 ps edge at the PFD against 24 ps for the reference, which moves the zero-charge phase.
XMPF1 fb1 q3b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ light load on the flop's slave output, skewed to rise
XMNF1 fb1 q3b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, the falling edge of fb1 is not timed
XMPF2 fb2 fb1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ taper near three
XMNF2 fb2 fb1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ taper near three, skewed to fall
XMPF3 fb fb2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 $ about 25 fF of PFD inputs and wire, 24 ps rise like the reference
XMNF3 fb fb2 vss vss sg13_lv_nmos w=4u l=0.13u ng=6 $ skewed to rise, falls in about 45 ps at tt
XCW3 fb vss cparasitic c=5f

.ends canlume_divn
