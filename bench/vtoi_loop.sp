* Canlume oscillator V-to-I loop gain
.include $ROOT/netlist/canlume_bias.spice
.include $ROOT/netlist/canlume_vco.spice

.param vc=0.6 rail_dc=0.76

* supply and bias
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd ib_pump ib_amp ib_cmp ib_osc canlume_bias

* open loop: broken at the op-amp's feedback input, closed at dc
vctrl vctrl 0 {vc}
vrail rail 0 {rail_dc}
xamp vdd 0 amp_in vctrl gate ib_amp canlume_opamp
xsense vdd 0 vdd gate sense rail canlume_vco_vtoi
lbreak sense amp_in 1g
cbreak amp_in inject 1
vinject inject 0 dc 0 ac 1

* A second op-amp input keeps the sense node's load as in the cell.
xload vdd 0 sense vctrl load_out ib_amp canlume_opamp

* closed loop: vctrl to rail current
vctrl2 vctrl2 0 dc {vc} ac 1
vrail2 rail2 0 {rail_dc}
xamp2 vdd 0 sense2 vctrl2 gate2 ib_amp canlume_opamp
xsense2 vdd 0 vdd gate2 sense2 rail2 canlume_vco_vtoi

.control
foreach point 0.40 0.6 0.82
  alterparam vc=$point
  reset
  echo "vctrl = $point"

  * loop gain
  ac dec 40 1k 2g
  let loop = -v(sense)/v(amp_in)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac loop_dc_db find loop_db at=1k
  meas ac ugf when loop_db=0
  meas ac phase_ugf find loop_deg when loop_db=0
  let vtoi_ugf_mhz = ugf/1e6
  let vtoi_pm_deg = 180+phase_ugf
  print vtoi_ugf_mhz vtoi_pm_deg loop_dc_db

  * vctrl to rail current
  let gain = db(i(vrail2))
  meas ac gain_dc find gain at=1k
  let corner = gain_dc-3
  meas ac pole when gain=$&corner
  let vtoi_pole_mhz = pole/1e6
  let vtoi_gm_ms = 10^(gain_dc/20)*1e3
  print vtoi_pole_mhz vtoi_gm_ms

  * capacitance seen on vctrl
  let cap = imag(-i(vctrl2))/(2*pi*frequency)*1e15
  meas ac vctrl_cap_ff find cap at=1meg
end
.endc
.end
