* Canlume oscillator wake from power-down
.include $ROOT/netlist/canlume_bias.spice
.include $ROOT/netlist/canlume_vco.spice

* wake timing, settle held for 64 reference cycles
.param wake=200n wait=1.28u

* band code 26 and Vctrl at 0.6 V
vhigh high 0 {vdd}
vtune tune 0 0.6

* copy A, settle bypass through the wait
vdd_a vdd_a 0 {vdd}
vpd_a pd_a_in 0 pwl(0 {vdd} {wake} {vdd} {wake+100p} 0)
rpd_a pd_a_in pd_a 1k
vsettle_a settle_a_in 0 pwl(0 {vdd} {wake+wait} {vdd} {wake+wait+100p} 0)
rsettle_a settle_a_in settle_a 1k
rtune_a tune vctrl_a 1k
xbias_a vdd_a 0 pd_a ib_pump_a ib_amp_a ib_cmp_a ib_osc_a canlume_bias
xvco_a vdd_a 0 pd_a settle_a vctrl_a ib_osc_a ib_amp_a high high 0 high 0 osc_a canlume_vco
cload_a osc_a 0 15f

.control
set wr_singlescale
set wr_vecnames
echo "running the wake of copy A to 2.2 us"
tran 40p 2.2u 0 40p
wrdata vco_wake.txt v(osc_a) v(xvco_a.fix)
echo "waveforms written to vco_wake.txt"
meas tran fix_wait_a find v(xvco_a.fix) at=1.48u
meas tran fix_end_a find v(xvco_a.fix) at=2.2u
shell exec python3 -c "import os; f = open('/proc/%d/stat' % os.getppid()).read().rsplit(')', 1)[1].split(); print('cpu_s', '=', (int(f[11]) + int(f[12])) / os.sysconf('SC_CLK_TCK'))"
.endc
.end
