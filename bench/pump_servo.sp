Canlume charge pump servo loop gain
.include $ROOT/netlist/canlume_bias.spice
.include $ROOT/netlist/canlume_pump.spice

* supply and bias
vsupply vdd 0 {vdd}
vpd pd 0 0
XBIAS vdd 0 pd ib_pump ib_amp ib_cmp ib_osc canlume_bias

* switch drives, both off
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vcontrol vctrl 0 0.6

* pump with the servo loop opened by a Tian probe at the amplifier output
* Sense vctrl through the cell's own resistor, whose pole with the amplifier inputs costs margin
XCORE vdd 0 up upb dn dnb ib_pump ibq vgn rep dump vctrl canlume_pump_core
XRS vctrl vsense 0 rppd w=1u l=100u
XSERVO vdd 0 rep vsense amplified ibq canlume_opamp_drawn
vprobe vgn amplified dc 0 ac 1
iprobe 0 amplified dc 0 ac 0

* dump buffer as in the cell, its input at the sense node
XDUMP vdd 0 vsense dump dump ib_amp canlume_opamp_drawn
XCD dump 0 cap_cmim w=25u l=25u

.nodeset v(vgn)=0.35 v(amplified)=0.35 v(rep)=0.6 v(dump)=0.6

.control
foreach level 0.40 0.45 0.60 0.75 0.82
  alter vcontrol dc=$level

  * inject voltage
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 50 1k 2g
  let tv = -v(amplified)/v(vgn)
  set voltage_plot = $curplot

  * inject current
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 50 1k 2g
  let ti = -(1 + i(vprobe))/i(vprobe)
  let tv = {$voltage_plot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let gain = mag(loop)
  let phase = 180/pi*cph(loop)
  let gain_1khz_db = db(loop[0])

  * find crossover and margin
  meas ac ugf when gain=1 fall=1
  meas ac phase_ugf find phase at=$&ugf
  let servo_ugf_mhz = ugf/1e6
  let servo_pm_deg = 180 + phase_ugf
  echo "vctrl = $level"
  print gain_1khz_db servo_ugf_mhz servo_pm_deg
end
.endc
.end
