* Canlume PFD testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/netlist/canlume_pfd.spice

.param phase=0
.param tedge=2n
.csparam half={vdd/2}

* Supplies
vsup vdd 0 {vdd}
vcore vddp 0 {vdd}

* Reference and feedback through 1 kohm into inverter pairs
vref refsrc 0 pulse(0 {vdd} {tedge} 50p 50p 10n 20n)
rref refsrc refr 1k
xref1 refn refr vdd 0 sg13g2_inv_1
xref2 ref refn vdd 0 sg13g2_inv_1
vfb fbsrc 0 pulse(0 {vdd} {tedge+phase} 50p 50p 10n 20n)
rfb fbsrc fbr 1k
xfb1 fbn fbr vdd 0 sg13g2_inv_1
xfb2 fb fbn vdd 0 sg13g2_inv_1

* Enable released after the first edges
venable enable 0 pulse(0 {vdd} 10n 100p 100p 1u 2u)

xpfd vddp 0 ref fb enable up upb dn dnb late early canlume_pfd

* Pump switch and sampler loads
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f
clate late 0 2f
cearly early 0 2f

.control
echo "pfd: phase sweep"
foreach ph 0 100p -100p 500p -500p 1n -1n
  alterparam phase = $ph
  reset
  tran 10p 50n
  let up_ps = -1
  let dn_ps = -1
  meas tran up_ps trig v(up) val=half rise=2 targ v(up) val=half fall=2
  meas tran dn_ps trig v(dn) val=half rise=2 targ v(dn) val=half fall=2
  let up_ps = up_ps*1e12
  let dn_ps = dn_ps*1e12
  let reset_ps = (up_ps lt dn_ps)*up_ps + (up_ps ge dn_ps)*dn_ps
  let net_ps = up_ps - dn_ps
  meas tran late_v find v(late) at=48n
  meas tran early_v find v(early) at=48n
  let late = late_v gt half
  let early = early_v gt half
  meas tran held_max max v(up) from=0 to=10n
  meas tran heldd_max max v(dn) from=0 to=10n
  let held = (held_max lt 0.1) and (heldd_max lt 0.1)
  * Find where each pair crosses
  meas tran xup_rise find v(up) when v(up)=v(upb) cross=1
  meas tran xdn_rise find v(dn) when v(dn)=v(dnb) cross=1
  meas tran xup_fall find v(up) when v(up)=v(upb) cross=2
  meas tran xdn_fall find v(dn) when v(dn)=v(dnb) cross=2
  meas tran iavg avg i(vcore) from=20n to=40n
  meas tran dly trig v(ref) val=half rise=3 targ v(xpfd.ref_late) val=half rise=3
  meas tran tcq trig v(ref) val=half rise=3 targ v(up) val=half rise=2
  meas tran skew_up trig v(upb) val=half fall=1 targ v(up) val=half rise=1
  meas tran skew_upf trig v(upb) val=half rise=1 targ v(up) val=half fall=1
  let power_uw = -iavg*half*2*1e6
  echo "case phase = $ph"
  let skew_rise_ps = skew_up*1e12
  let skew_fall_ps = skew_upf*1e12
  let delay_ps = dly*1e12
  let tcq_ps = tcq*1e12
  print reset_ps net_ps up_ps dn_ps late early held xup_rise xup_fall xdn_rise xdn_fall skew_rise_ps skew_fall_ps delay_ps tcq_ps power_uw
  destroy all
end
.endc
.end
