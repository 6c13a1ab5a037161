Canlume bias start-up and currents
.include $ROOT/netlist/canlume_bias.spice

* ramp the supply and pulse power-down
VDD vdd 0 pwl(0 0 100n {vdd})
VPD pdsource 0 pwl(0 0 3u 0 3.002u {vdd} 5u {vdd} 5.002u 0)
RPD pdsource pd 1k
XCPD pd 0 cparasitic c=5f

XBIAS vdd 0 pd ib_pump ib_amp ib_cmp ib_osc canlume_bias

* load the routes to the blocks
XCWP ib_pump 0 cparasitic c=50f
XCWA ib_amp 0 cparasitic c=50f
XCWC ib_cmp 0 cparasitic c=50f
XCWO ib_osc 0 cparasitic c=50f

* read each output through a mirror into 0.6 V
XLP drainpump ib_pump 0 0 sg13_lv_nmos w=8u l=8u ng=8
XLA drainamp ib_amp 0 0 sg13_lv_nmos w=2u l=1u
XLC draincmp ib_cmp 0 0 sg13_lv_nmos w=1u l=1u
XLO drainosc ib_osc 0 0 sg13_lv_nmos w=4u l=1u
VSP drainpump 0 0.6
VSA drainamp 0 0.6
VSC draincmp 0 0.6
VSO drainosc 0 0.6

* read the diode currents with a mirror held at the diode voltage
XKP keeppump ib_pump 0 0 sg13_lv_nmos w=8u l=8u ng=8
XKA keepamp ib_amp 0 0 sg13_lv_nmos w=2u l=1u
XKC keepcmp ib_cmp 0 0 sg13_lv_nmos w=1u l=1u
XKO keeposc ib_osc 0 0 sg13_lv_nmos w=4u l=1u
EKP keeppump 0 ib_pump 0 1
EKA keepamp 0 ib_amp 0 1
EKC keepcmp 0 ib_cmp 0 1
EKO keeposc 0 ib_osc 0 1

.control
* Damp the trapezoidal rule a little, because pure trap leaves step-to-step ringing on the read currents.
option method=trap xmu=0.4
tran 1n 7u
echo "bias: transient done"
let ipump=-i(vsp)
let iamp=-i(vsa)
let icmp=-i(vsc)
let iosc=-i(vso)
let supply=-i(vdd)

* take settled values before and during power-down
meas tran ipump_final avg ipump from=2.7u to=2.95u
meas tran iamp_final avg iamp from=2.7u to=2.95u
meas tran icmp_final avg icmp from=2.7u to=2.95u
meas tran iosc_final avg iosc from=2.7u to=2.95u
let pin=supply*v(vdd)
meas tran pin_final avg pin from=2.7u to=2.95u
meas tran dpump avg i(ekp) from=2.7u to=2.95u
meas tran damp avg i(eka) from=2.7u to=2.95u
meas tran dcmp avg i(ekc) from=2.7u to=2.95u
meas tran dosc avg i(eko) from=2.7u to=2.95u
meas tran ipump_off avg ipump from=4.5u to=4.95u
meas tran iamp_off avg iamp from=4.5u to=4.95u
meas tran pin_off avg pin from=4.5u to=4.95u

* find the last exit from the 5 % band
let epump=abs(ipump/ipump_final-1)
let eamp=abs(iamp/iamp_final-1)
let ecmp=abs(icmp/icmp_final-1)
let eosc=abs(iosc/iosc_final-1)
let eone=(epump+eamp+abs(epump-eamp))/2
let etwo=(ecmp+eosc+abs(ecmp-eosc))/2
let eall=(eone+etwo+abs(eone-etwo))/2
meas tran tstart when eall=0.05 fall=last from=0 to=2.95u
meas tran trestart when eall=0.05 fall=last from=5u to=7u

let iamp_diode_ua=-damp*1e6
let icmp_diode_ua=-dcmp*1e6
let iosc_diode_ua=-dosc*1e6
let ipump_diode_ua=-dpump*1e6
let iamp_ua=iamp_final*1e6
let icmp_ua=icmp_final*1e6
let iosc_ua=iosc_final*1e6
let ipump_ua=ipump_final*1e6
let start_ns=(tstart-100n)*1e9
let restart_ns=(trestart-5.002u)*1e9
let power_uw=pin_final*1e6
let poweroff_uw=pin_off*1e6
let iamp_off_na=iamp_off*1e9
let ipump_off_na=ipump_off*1e9
echo "iamp_ua = $&iamp_ua"
echo "icmp_ua = $&icmp_ua"
echo "iosc_ua = $&iosc_ua"
echo "ipump_ua = $&ipump_ua"
echo "iamp_diode_ua = $&iamp_diode_ua"
echo "icmp_diode_ua = $&icmp_diode_ua"
echo "iosc_diode_ua = $&iosc_diode_ua"
echo "ipump_diode_ua = $&ipump_diode_ua"
echo "start_ns = $&start_ns"
echo "restart_ns = $&restart_ns"
echo "power_uw = $&power_uw"
echo "poweroff_uw = $&poweroff_uw"
echo "iamp_off_na = $&iamp_off_na"
echo "ipump_off_na = $&ipump_off_na"
.endc
.end
