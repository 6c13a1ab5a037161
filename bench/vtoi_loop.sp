* Canlume oscillator V-to-I loop gain
.include $ROOT/netlist/canlume_bias.spice
.include $ROOT/netlist/canlume_vco.spice

* The running ring's rail moves a few tens of mV over the tuning range, so hold it on a line through rail_dc at 0.6 V.
.param vc=0.6 rail_dc=0.76 rail_slope=0

* supply and bias
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd ib_pump ib_amp ib_cmp ib_osc canlume_bias

* open loop: broken at the op-amp's feedback input, closed at dc
vctrl vctrl 0 {vc}
vrail rail 0 {rail_dc+rail_slope*(vc-0.6)}
xamp vdd 0 amp_in vctrl gate ib_amp canlume_opamp
xsense vdd 0 vdd gate sense rail canlume_vco_vtoi
lbreak sense amp_in 1g
cbreak amp_in inject 1
vinject inject 0 dc 0 ac 1

* A second op-amp input keeps the sense node's load as in the cell.
xload vdd 0 sense vctrl load_out ib_amp canlume_opamp

* closed loop: vctrl to rail current, the op-amp on its own supply
vctrl2 vctrl2 0 dc {vc} ac 1
vrail2 rail2 0 {rail_dc+rail_slope*(vc-0.6)}
vdd2 vdd2 0 {vdd}
xamp2 vdd2 0 sense2 vctrl2 gate2 ib_amp canlume_opamp
xsense2 vdd 0 vdd gate2 sense2 rail2 canlume_vco_vtoi
hrail2 rail_noise 0 vrail2 1

.control
foreach point 0.40 0.45 0.6 0.75 0.82
  alterparam vc=$point
  reset
  echo "vctrl = $point"

  * read the op-amp's supply current
  op
  let amp_ua = -i(vdd2)*1e6
  print amp_ua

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
  meas ac phase_cross when loop_deg=-180
  meas ac gain_cross find loop_db at=phase_cross
  let vtoi_gain_margin_db = -gain_cross
  print vtoi_ugf_mhz vtoi_pm_deg vtoi_gain_margin_db loop_dc_db

  * vctrl to rail current
  let gain = db(i(vrail2))
  meas ac gain_dc find gain at=1k
  let corner = gain_dc-3
  meas ac pole when gain=$&corner
  let vtoi_pole_mhz = pole/1e6
  let vtoi_gm_ms = 10^(gain_dc/20)*1e3
  let vtoi_peak_db = vecmax(gain)-gain_dc
  print vtoi_pole_mhz vtoi_gm_ms vtoi_peak_db

  * read the lag at 2 MHz and the single pole with that lag
  let lag = -180/pi*cph(i(vrail2))
  meas ac vtoi_lag_deg find lag at=2meg
  let vtoi_lag_pole_mhz = 2/tan(vtoi_lag_deg*pi/180)
  print vtoi_lag_pole_mhz

  * capacitance seen on vctrl
  let cap = imag(-i(vctrl2))/(2*pi*frequency)*1e15
  meas ac vctrl_cap_ff find cap at=1meg

  * refer the rail current's noise to vctrl
  noise v(rail_noise) vctrl2 dec 1 1meg 10meg
  setplot previous
  let noise_nv = inoise_spectrum*1e9
  let vtoi_noise_1m_nv = noise_nv[0]
  let vtoi_noise_10m_nv = noise_nv[1]
  print vtoi_noise_1m_nv vtoi_noise_10m_nv
end
.endc
.end
