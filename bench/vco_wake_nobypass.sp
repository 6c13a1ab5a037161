* Canlume oscillator wake from power-down without the settle bypass
.include $ROOT/netlist/canlume_bias.spice
.include $ROOT/netlist/canlume_vco.spice

* wake timing as in vco_wake.sp
.param wake=200n

* band code 26 and Vctrl at 0.6 V
vhigh high 0 {vdd}
vtune tune 0 0.6

* copy B, settle never asserted
vdd_b vdd_b 0 {vdd}
vpd_b pd_b_in 0 pwl(0 {vdd} {wake} {vdd} {wake+100p} 0)
rpd_b pd_b_in pd_b 1k
rsettle_b settle_b 0 1k
rtune_b tune vctrl_b 1k
xbias_b vdd_b 0 pd_b ib_pump_b ib_amp_b ib_cmp_b ib_osc_b canlume_bias
xvco_b vdd_b 0 pd_b settle_b vctrl_b ib_osc_b ib_amp_b high high 0 high 0 osc_b canlume_vco
cload_b osc_b 0 15f

.control
set wr_singlescale
set wr_vecnames
echo "running the wake of copy B to 2.2 us"
tran 40p 2.2u 0 40p
wrdata vco_wake_nobypass.txt v(osc_b) v(xvco_b.fix)
echo "waveforms written to vco_wake_nobypass.txt"
meas tran fix_wait_b find v(xvco_b.fix) at=1.48u
meas tran fix_end_b find v(xvco_b.fix) at=2.2u
shell exec python3 -c "import os; f = open('/proc/%d/stat' % os.getppid()).read().rsplit(')', 1)[1].split(); print('cpu_s', '=', (int(f[11]) + int(f[12])) / os.sysconf('SC_CLK_TCK'))"
.endc
.end
