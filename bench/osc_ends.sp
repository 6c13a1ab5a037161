* Canlume oscillator range ends
.include $ROOT/netlist/canlume_bias.spice
.include $ROOT/netlist/canlume_vco.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply and bias
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd ib_pump ib_amp ib_cmp ib_osc canlume_bias

* settle asserted through the bias wait, then released
vsettle settle_in 0 pulse({vdd} 0 20n 50p 50p 1 2)
xsettle settle_b settle_in vdd 0 sg13g2_inv_1
xsettle2 settle settle_b vdd 0 sg13g2_inv_1

* band pins, static
vhigh high 0 {vdd}

* slowest band at the bottom of the window
vlow_source low_drive 0 0.45
rlow low_drive vctrl_low 1k
xlow vdd_low 0 pd settle vctrl_low ib_osc ib_amp 0 0 0 0 0 osc_low canlume_vco
vlow_supply vdd_low 0 {vdd}
cload_low osc_low 0 15f

* fastest band at the top of the window
vhigh_source high_drive 0 0.75
rhigh high_drive vctrl_high 1k
xhigh vdd_high 0 pd settle vctrl_high ib_osc ib_amp high high high high high osc_high canlume_vco
vhigh_supply vdd_high 0 {vdd}
cload_high osc_high 0 15f

* start both rings from a defined state
.ic v(xlow.ring1)=0 v(xhigh.ring1)=0

.control
set wr_singlescale
set wr_vecnames
* Hold the step to 8 ps, 50 steps a cycle of the fastest ring that the corners give (about 2.5 GHz).
echo "running both rings to 150 ns"
tran 8p 150n 0 8p
wrdata osc_ends.txt v(osc_low) v(osc_high)
echo "waveforms written to osc_ends.txt"
.endc
.end
