Canlume window trip points
.include $ROOT/netlist/canlume_window.spice

* supply, power-down and bias
VDD vdd 0 {vdd}
VPD pdsource 0 pwl(0 0 196u 0 196.1u {vdd})
RPD pdsource pd 1k
IREF 0 ib_cmp 5u
XREF ib_cmp ib_cmp 0 0 sg13_lv_nmos w=1u l=1u

* sweep vctrl slowly, then step it 50 mV past each tap
VCT ramp 0 dc 0.6 ac 1 pwl(0 0.35 2u 0.35 42u 0.85 82u 0.35 90u 0.6 100u 0.6 100.2u {0.625*vdd+0.05} 120u {0.625*vdd+0.05} 120.2u 0.6 140u 0.6 140.2u {0.375*vdd-0.05} 160u {0.375*vdd-0.05} 160.2u 0.6 200u 0.6)
RCT ramp vctrl 1k
XCWV vctrl 0 cparasitic c=20f

XWIN vdd 0 pd vctrl ib_cmp vmid hi lo canlume_window

* load vmid with an op-amp gate and hi, lo with logic inputs
XCLM vmid 0 cparasitic c=10f
XCLH hi 0 cparasitic c=10f
XCLL lo 0 cparasitic c=10f

.control
option method=trap xmu=0.4
ac lin 1 1meg 1meg
* measure the vctrl load less the 20 fF wire
let cin_ff=imag(-i(vct))/(2*pi*1e6)*1e15-20
echo "cin_mid_ff = $&cin_ff"
alter vct dc=0.45
ac lin 1 1meg 1meg
let cin_ff=imag(-i(vct))/(2*pi*1e6)*1e15-20
echo "cin_low_ff = $&cin_ff"
alter vct dc=0.75
ac lin 1 1meg 1meg
let cin_ff=imag(-i(vct))/(2*pi*1e6)*1e15-20
echo "cin_high_ff = $&cin_ff"
tran 2n 200u 0 2n
echo "window: sweep done"
let hin=v(hi)/v(vdd)
let lon=v(lo)/v(vdd)
meas tran thr when hin=0.5 rise=1 from=2u to=82u
meas tran thf when hin=0.5 fall=1 from=2u to=82u
meas tran tlr when lon=0.5 rise=1 from=2u to=82u
meas tran tlf when lon=0.5 fall=1 from=2u to=82u
meas tran hi_rise_v find v(vctrl) at=thr
meas tran hi_fall_v find v(vctrl) at=thf
meas tran lo_rise_v find v(vctrl) at=tlr
meas tran lo_fall_v find v(vctrl) at=tlf
meas tran vmid_v avg v(vmid) from=88u to=99u
meas tran vupper avg v(xwin.upper) from=88u to=99u
meas tran vlower avg v(xwin.lower) from=88u to=99u
let pin=-i(vdd)*v(vdd)
meas tran pavg avg pin from=88u to=99u
meas tran poff avg pin from=198u to=200u
meas tran hi_off max v(hi) from=198u to=200u
meas tran lo_off max v(lo) from=198u to=200u
let vcm=v(vctrl)/v(vdd)
meas tran tsh when v(vctrl)=0.7 rise=1 from=100u to=101u
meas tran tdh when hin=0.5 rise=1 from=100u to=110u
meas tran tsl when v(vctrl)=0.5 fall=1 from=140u to=141u
meas tran tdl when lon=0.5 rise=1 from=140u to=150u
let hi_delay_ns=(tdh-tsh)*1e9
let lo_delay_ns=(tdl-tsl)*1e9
let delay_ns=(hi_delay_ns+lo_delay_ns+abs(hi_delay_ns-lo_delay_ns))/2
let power_uw=pavg*1e6
let poweroff_uw=poff*1e6
let hysteresis_hi_mv=(hi_rise_v-hi_fall_v)*1e3
let hysteresis_lo_mv=(lo_fall_v-lo_rise_v)*1e3
let upper_v=vupper
let lower_v=vlower
echo "hi_rise_v = $&hi_rise_v"
echo "hi_fall_v = $&hi_fall_v"
echo "lo_rise_v = $&lo_rise_v"
echo "lo_fall_v = $&lo_fall_v"
echo "hysteresis_hi_mv = $&hysteresis_hi_mv"
echo "hysteresis_lo_mv = $&hysteresis_lo_mv"
echo "upper_v = $&upper_v"
echo "lower_v = $&lower_v"
echo "vmid_v = $&vmid_v"
echo "power_uw = $&power_uw"
echo "poweroff_uw = $&poweroff_uw"
echo "hi_delay_ns = $&hi_delay_ns"
echo "lo_delay_ns = $&lo_delay_ns"
echo "delay_ns = $&delay_ns"
echo "hi_pd_v = $&hi_off"
echo "lo_pd_v = $&lo_off"
.endc
.end
