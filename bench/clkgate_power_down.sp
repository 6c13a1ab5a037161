* Canlume clock gate supply current and power-down exit
.include $ROOT/netlist/canlume_clkgate.spice
.include $ROOT/netlist/canlume_outbuf.spice

* Order the events as the logic does: close, reset, power-down, wake, release, open
.param period=1.1111n edge=80p
.param tenable=4n tclose=14n trstfall=26n tpdrise=30n tstop=32n
.param tpdfall=130n trstrise=160n topen=170n tend=180n
.csparam vsup={vdd}
.csparam period={period}

* Supplies, the ring and buffers apart from each gate's own
vsup vdd 0 {vdd}
vlow vddl 0 {vdd}
vhigh vddh 0 {vdd}

* Ring at 900 MHz, stopped from tstop to tpdfall
* The ring's park level in power-down is not fixed by the gate, so one copy parks osc low and the other high.
vclock clock 0 pulse(0 1 0.5n 60p 60p {period/2-60p} {period})
vrun run 0 pwl(0 1 {tstop} 1 {tstop+edge} 0 {tpdfall} 0 {tpdfall+edge} 1)
bsrcl srcl 0 v={vdd}*v(clock)*v(run)
bsrch srch 0 v={vdd}*(1-v(run)*(1-v(clock)))
rsrcl srcl srclr 1k
xnl1 oscbl srclr 0 0 sg13_lv_nmos w=0.6u l=0.13u
xpl1 oscbl srclr vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xnl2 oscl oscbl 0 0 sg13_lv_nmos w=0.6u l=0.13u
xpl2 oscl oscbl vdd vdd sg13_lv_pmos w=1.2u l=0.13u
rsrch srch srchr 1k
xnh1 oscbh srchr 0 0 sg13_lv_nmos w=0.6u l=0.13u
xph1 oscbh srchr vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xnh2 osch oscbh 0 0 sg13_lv_nmos w=0.6u l=0.13u
xph2 osch oscbh vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* Logic pins through 1 kohm
venable ensrc 0 pwl(0 0 {tenable} 0 {tenable+edge} {vdd} {tclose} {vdd} {tclose+edge} 0 {topen} 0 {topen+edge} {vdd})
renable ensrc enable 1k
vrst rstsrc 0 pwl(0 0 2n 0 {2n+edge} {vdd} {trstfall} {vdd} {trstfall+edge} 0 {trstrise} 0 {trstrise+edge} {vdd})
rrst rstsrc rst_n 1k
vpd pdsrc 0 pwl(0 0 {tpdrise} 0 {tpdrise+edge} {vdd} {tpdfall} {vdd} {tpdfall+edge} 0)
rpd pdsrc pd 1k
rsettle settle 0 1k

* Two gates, each into the output buffer and 200 fF
xgl vddl 0 pd settle oscl enable rst_n gatedl canlume_clkgate
xbufl vdd 0 gatedl outl canlume_outbuf
cloadl outl 0 200f
xgh vddh 0 pd settle osch enable rst_n gatedh canlume_clkgate
xbufh vdd 0 gatedh outh canlume_outbuf
cloadh outh 0 200f

* Third gate held in power-down, for the settled current
vstill vdds 0 {vdd}
xgs vdds 0 vdds 0 0 0 0 gateds canlume_clkgate

.save i(vlow) i(vhigh) i(vstill) v(vddl) v(pd) v(gatedl) v(gatedh) v(outl) v(outh) v(xgl.startb) v(xgh.startb) v(xgl.powerup) v(xgh.powerup)

.control
echo "clkgate power-down: enabled, disabled, power-down and wake"
tran 4p 180n

* Measure each gate's supply current in each state
meas tran ienable_low avg i(vlow) from=10n to=18.889n
meas tran idisable_low avg i(vlow) from=17.778n to=24.444n
meas tran ipd_low avg i(vlow) from=100n to=128n
meas tran iwake_low avg i(vlow) from=150n to=158.889n
meas tran ienable_high avg i(vhigh) from=10n to=18.889n
meas tran idisable_high avg i(vhigh) from=17.778n to=24.444n
meas tran ipd_high avg i(vhigh) from=100n to=128n
meas tran iwake_high avg i(vhigh) from=150n to=158.889n
let enabled_low_uw = -ienable_low*vsup*1e6
let disabled_low_uw = -idisable_low*vsup*1e6
let power_down_low_na = -ipd_low*1e9
let wake_low_uw = -iwake_low*vsup*1e6
let enabled_high_uw = -ienable_high*vsup*1e6
let disabled_high_uw = -idisable_high*vsup*1e6
let power_down_high_na = -ipd_high*1e9
let wake_high_uw = -iwake_high*vsup*1e6
print enabled_low_uw disabled_low_uw power_down_low_na wake_low_uw
print enabled_high_uw disabled_high_uw power_down_high_na wake_high_uw

* Check that nothing passes between the close and the opening
meas tran closed_peak_low max v(gatedl) from=18n to=170n
meas tran closed_peak_high max v(gatedh) from=18n to=170n
meas tran out_peak_low max v(outl) from=18n to=170n
meas tran out_peak_high max v(outh) from=18n to=170n
let closed_peak_low_share = closed_peak_low/vsup
let closed_peak_high_share = closed_peak_high/vsup
let out_peak_low_share = out_peak_low/vsup
let out_peak_high_share = out_peak_high/vsup
print closed_peak_low_share closed_peak_high_share out_peak_low_share out_peak_high_share

* Time the detector's release after pd falls
meas tran pd_fall when v(pd)=vsup/2 fall=1 td=120n
meas tran startb_rise_low when v(xgl.startb)=vsup/2 rise=1 td=120n
meas tran startb_rise_high when v(xgh.startb)=vsup/2 rise=1 td=120n
let release_low_ns = (startb_rise_low-pd_fall)*1e9
let release_high_ns = (startb_rise_high-pd_fall)*1e9
print release_low_ns release_high_ns

* Time the first pulse after the opening
meas tran open_rise_low when v(gatedl)=vsup/2 rise=1 td=170n
meas tran open_fall_low when v(gatedl)=vsup/2 fall=1 td=170n
meas tran open_rise_high when v(gatedh)=vsup/2 rise=1 td=170n
meas tran open_fall_high when v(gatedh)=vsup/2 fall=1 td=170n
let open_latency_low_ns = (open_rise_low-170n)*1e9
let first_pulse_low_share = (open_fall_low-open_rise_low)/period
let open_latency_high_ns = (open_rise_high-170n)*1e9
let first_pulse_high_share = (open_fall_high-open_rise_high)/period
print open_latency_low_ns first_pulse_low_share open_latency_high_ns first_pulse_high_share

* Take the settled currents under reset and in power-down, the ring parked low
op
let reset_static_ua = -i(vlow)*1e6
let power_down_static_na = -i(vstill)*1e9
print reset_static_ua power_down_static_na

* Sweep the rail under reset for the detector's trip
dc vlow 0 1.3 2m
let trip_margin = v(xgl.startb)-v(vddl)/2
meas dc trip_v when trip_margin=0 rise=1
print trip_v
.endc
.end
