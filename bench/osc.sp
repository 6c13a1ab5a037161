* Canlume oscillator tuning range
.include $ROOT/netlist/canlume_bias.spice
.include $ROOT/netlist/canlume_vco.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* segment timing: 32 codes at each of five Vctrl points
.param start=30n segment=24n settle_time=7n window=16n
.param group={32*segment}

* supply and bias
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd ib_pump ib_amp ib_cmp ib_osc canlume_bias

* settle asserted through the bias wait, then released
vsettle settle_in 0 pulse({vdd} 0 20n 50p 50p 1 2)
xsettle settle_b settle_in vdd 0 sg13g2_inv_1
xsettle2 settle settle_b vdd 0 sg13g2_inv_1

* Vctrl steps through 1 kohm
vctrl_source vctrl_drive 0 pwl(0 0.45
+ {start+group-0.5n} 0.45 {start+group+0.5n} 0.525
+ {start+2*group-0.5n} 0.525 {start+2*group+0.5n} 0.6
+ {start+3*group-0.5n} 0.6 {start+3*group+0.5n} 0.675
+ {start+4*group-0.5n} 0.675 {start+4*group+0.5n} 0.75)
rctrl vctrl_drive vctrl 1k

* band code counts up once a segment, each bit through a kit inverter
vbit0 bit0_in 0 pulse({vdd} 0 {start+segment} 50p 50p {segment-50p} {2*segment})
vbit1 bit1_in 0 pulse({vdd} 0 {start+2*segment} 50p 50p {2*segment-50p} {4*segment})
vbit2 bit2_in 0 pulse({vdd} 0 {start+4*segment} 50p 50p {4*segment-50p} {8*segment})
vbit3 bit3_in 0 pulse({vdd} 0 {start+8*segment} 50p 50p {8*segment-50p} {16*segment})
vbit4 bit4_in 0 pulse({vdd} 0 {start+16*segment} 50p 50p {16*segment-50p} {32*segment})
xbit0 band0 bit0_in vdd 0 sg13g2_inv_1
xbit1 band1 bit1_in vdd 0 sg13g2_inv_1
xbit2 band2 bit2_in vdd 0 sg13g2_inv_1
xbit3 band3 bit3_in vdd 0 sg13g2_inv_1
xbit4 band4 bit4_in vdd 0 sg13g2_inv_1

* measurement window inside each segment
vwindow window 0 pulse(0 1 {start+settle_time} 50p 50p {window} {segment})

* oscillator with the divider and clock gate as its load
vvco vdd_vco 0 {vdd}
xvco vdd_vco 0 pd settle vctrl ib_osc ib_amp band4 band3 band2 band1 band0 osc canlume_vco
cload osc 0 15f

* start the ring from a defined state
.ic v(xvco.ring1)=0

.control
set wr_singlescale
set wr_vecnames
echo "running 160 segments"
tran 40p 3870n 0 40p
wrdata osc_wave.txt v(osc) v(window) i(vvco)
echo "segments written to osc_wave.txt"
shell exec python3 -c "import os; f = open('/proc/%d/stat' % os.getppid()).read().rsplit(')', 1)[1].split(); print('cpu_s', '=', (int(f[11]) + int(f[12])) / os.sysconf('SC_CLK_TCK'))"
.endc
.end
