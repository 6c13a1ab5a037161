Canlume charge pump current match
.include $ROOT/netlist/canlume_bias.spice
.include $ROOT/netlist/canlume_pump.spice

* supply and bias
vsupply vdd 0 {vdd}
vbiassupply vddbias 0 {vdd}
vpd pd 0 0
XBIAS vddbias 0 pd ib_pump ib_amp ib_cmp ib_osc canlume_bias

* switch drives, up on
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}
vpreset preset 0 0

* ladder tap and held control voltage
vmidpoint tap 0 {vdd/2}
rladder tap vmid 50k
vcontrol vctrl 0 0.6

* pump under test
XPUMP vdd 0 up upb dn dnb ib_pump ib_amp preset vmid vctrl canlume_pump

* copy of the V/R resistor at the sense voltage
* Keep it drawn as XRP in canlume_bias. Its current is the V/R reference that the pump current is held to.
evr vrcopy 0 xbias.sense 0 1
XRVR vrcopy 0 0 rppd w=2u l=147u

.control
set wr_singlescale
set wr_vecnames

* sweep with up on, from near ground to near the supply
op
let top = v(vdd) - 0.05
set top = $&top
dc vcontrol 0.05 $top 0.01
let i_up = i(vcontrol)
set up_plot = $curplot

* sweep with down on
let supply = v(vdd)[0]
alter vup dc=0
alter vupb dc=$&supply
alter vdn dc=$&supply
alter vdnb dc=0
dc vcontrol 0.05 $top 0.01
let i_dn = -i(vcontrol)
let i_up = {$up_plot}.i_up
let i_supply = -i(vsupply)
let i_vr = -i(evr)

wrdata pump_currents.txt v(vctrl) i_up i_dn i_supply i_vr
echo "pump sweeps written to pump_currents.txt"
.endc
.end
