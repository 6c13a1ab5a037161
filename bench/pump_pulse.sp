Canlume charge pump pulse charge
.include $ROOT/netlist/canlume_bias.spice
.include $ROOT/netlist/canlume_pump.spice
.include $ROOT/netlist/canlume_filter.spice

* gate drive chain standing in for the detector outputs
.subckt drive vdd vss in out
XMP1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u
XMN2 out mid vss vss sg13_lv_nmos w=1u l=0.13u
.ends drive

* supply and bias
vsupply vdd 0 {vdd}
vbiassupply vddbias 0 {vdd}
vpd pd 0 0
XBIAS vddbias 0 pd ib_pump ib_amp ib_cmp ib_osc canlume_bias

* preset from a discharged filter for 1.2 us, then pulses
vpreset presetsource 0 pwl(0 {vdd} 1.2u {vdd} 1.2001u 0)
XDPRE vdd 0 presetsource preset drive
vmidpoint tap 0 {vdd/2}
rladder tap vmid 50k
vupsource upsource 0 pwl(0 0 1499.975n 0 1500.025n {vdd} 1500.475n {vdd} 1500.525n 0 1599.975n 0 1600.025n {vdd} 1600.975n {vdd} 1601.025n 0 1899.975n 0 1900.025n {vdd} 1900.375n {vdd} 1900.425n 0 1919.975n 0 1920.025n {vdd} 1920.375n {vdd} 1920.425n 0 1939.975n 0 1940.025n {vdd} 1940.375n {vdd} 1940.425n 0 1959.975n 0 1960.025n {vdd} 1960.375n {vdd} 1960.425n 0 1979.975n 0 1980.025n {vdd} 1980.375n {vdd} 1980.425n 0 2099.975n 0 2100.025n {vdd} 2109.975n {vdd} 2110.025n 0)
vupbsource upbsource 0 pwl(0 {vdd} 1499.975n {vdd} 1500.025n 0 1500.475n 0 1500.525n {vdd} 1599.975n {vdd} 1600.025n 0 1600.975n 0 1601.025n {vdd} 1899.975n {vdd} 1900.025n 0 1900.375n 0 1900.425n {vdd} 1919.975n {vdd} 1920.025n 0 1920.375n 0 1920.425n {vdd} 1939.975n {vdd} 1940.025n 0 1940.375n 0 1940.425n {vdd} 1959.975n {vdd} 1960.025n 0 1960.375n 0 1960.425n {vdd} 1979.975n {vdd} 1980.025n 0 1980.375n 0 1980.425n {vdd} 2099.975n {vdd} 2100.025n 0 2109.975n 0 2110.025n {vdd})
vdnsource dnsource 0 pwl(0 0 1699.975n 0 1700.025n {vdd} 1700.475n {vdd} 1700.525n 0 1799.975n 0 1800.025n {vdd} 1800.975n {vdd} 1801.025n 0 1899.975n 0 1900.025n {vdd} 1900.375n {vdd} 1900.425n 0 1919.975n 0 1920.025n {vdd} 1920.375n {vdd} 1920.425n 0 1939.975n 0 1940.025n {vdd} 1940.375n {vdd} 1940.425n 0 1959.975n 0 1960.025n {vdd} 1960.375n {vdd} 1960.425n 0 1979.975n 0 1980.025n {vdd} 1980.375n {vdd} 1980.425n 0)
vdnbsource dnbsource 0 pwl(0 {vdd} 1699.975n {vdd} 1700.025n 0 1700.475n 0 1700.525n {vdd} 1799.975n {vdd} 1800.025n 0 1800.975n 0 1801.025n {vdd} 1899.975n {vdd} 1900.025n 0 1900.375n 0 1900.425n {vdd} 1919.975n {vdd} 1920.025n 0 1920.375n 0 1920.425n {vdd} 1939.975n {vdd} 1940.025n 0 1940.375n 0 1940.425n {vdd} 1959.975n {vdd} 1960.025n 0 1960.375n 0 1960.425n {vdd} 1979.975n {vdd} 1980.025n 0 1980.375n 0 1980.425n {vdd})
XDUP vdd 0 upsource up drive
XDUPB vdd 0 upbsource upb drive
XDDN vdd 0 dnsource dn drive
XDDNB vdd 0 dnbsource dnb drive

* pump into the loop filter and the other blocks on vctrl
XPUMP vdd 0 up upb dn dnb ib_pump ib_amp preset vmid pumpout canlume_pump
vmeter pumpout vctrl 0
XFILTER vctrl 0 canlume_filter
XCOTHER vctrl 0 cparasitic c=0.2p
.ic v(vctrl)=0.2 v(xfilter.zero)=0.2

.control
tran 50p 2.2u

* take the pump current from the charge of the 10 ns pulse
* Integrate each pulse over 90 ns, so the charge that first lands on the pump's own vctrl capacitance has mostly reached the filter.
meas tran q_long integ i(vmeter) from=2.098u to=2.19u
let icp = q_long/10n
let icp_ua = icp*1e6
echo "icp_ua = $&icp_ua"

* measure single pulses against Icp x width
meas tran q_up_05 integ i(vmeter) from=1.498u to=1.59u
meas tran q_up_10 integ i(vmeter) from=1.598u to=1.69u
meas tran q_dn_05 integ i(vmeter) from=1.698u to=1.79u
meas tran q_dn_10 integ i(vmeter) from=1.798u to=1.89u
let q_up_05_fc = q_up_05*1e15
let q_up_10_fc = q_up_10*1e15
let q_dn_05_fc = -q_dn_05*1e15
let q_dn_10_fc = -q_dn_10*1e15
let q_ideal_05_fc = icp*0.5n*1e15
let q_ideal_10_fc = icp*1n*1e15
let ratio_up_05 = q_up_05/(icp*0.5n)
let ratio_up_10 = q_up_10/(icp*1n)
let ratio_dn_05 = -q_dn_05/(icp*0.5n)
let ratio_dn_10 = -q_dn_10/(icp*1n)
echo "q_ideal_05_fc = $&q_ideal_05_fc"
echo "q_up_05_fc = $&q_up_05_fc"
echo "q_dn_05_fc = $&q_dn_05_fc"
echo "q_ideal_10_fc = $&q_ideal_10_fc"
echo "q_up_10_fc = $&q_up_10_fc"
echo "q_dn_10_fc = $&q_dn_10_fc"
echo "ratio_up_05 = $&ratio_up_05"
echo "ratio_up_10 = $&ratio_up_10"
echo "ratio_dn_05 = $&ratio_dn_05"
echo "ratio_dn_10 = $&ratio_dn_10"

* measure the net charge of the locked state and of idle cycles
meas tran q_lock integ i(vmeter) from=1.898u to=1.99u
meas tran q_idle integ i(vmeter) from=1.99u to=2.09u
let q_lock_fc = q_lock*1e15/5
let q_idle_fc = q_idle*1e15/5
let lock_offset_ps = q_lock/5/icp*1e12
echo "q_lock_fc = $&q_lock_fc"
echo "q_idle_fc = $&q_idle_fc"
echo "lock_offset_ps = $&lock_offset_ps"

* check preset settling from the discharged filter
meas tran vctrl_preset_1us find v(vctrl) at=1u
meas tran zero_preset_1us find v(xfilter.zero) at=1u
meas tran vmid_level find v(vmid) at=1.1u
let preset_vctrl_error_mv = (vctrl_preset_1us - vmid_level)*1e3
let preset_zero_error_mv = (zero_preset_1us - vmid_level)*1e3
echo "preset_vctrl_error_mv = $&preset_vctrl_error_mv"
echo "preset_zero_error_mv = $&preset_zero_error_mv"

* measure the supply current and the dump node swing
meas tran i_idle avg i(vsupply) from=2.0u to=2.09u
meas tran i_lock avg i(vsupply) from=1.9u to=1.99u
meas tran dump_max max v(xpump.dump) from=1.45u to=2.2u
meas tran dump_min min v(xpump.dump) from=1.45u to=2.2u
let idle_ua = -i_idle*1e6
let lock_ua = -i_lock*1e6
echo "idle_ua = $&idle_ua"
echo "lock_ua = $&lock_ua"

* write the waveforms
set wr_singlescale
set wr_vecnames
wrdata pump_pulse.txt v(vctrl) i(vmeter) v(up) v(dn) v(xpump.dump) v(xpump.xcore.pu) v(xpump.xcore.nd)
echo "pulse waveforms written to pump_pulse.txt"
.endc
.end
