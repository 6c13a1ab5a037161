* Canlume clock gate testbench
.include $ROOT/netlist/canlume_clkgate.spice
.include $ROOT/netlist/canlume_outbuf.spice

* Phase and period are given per run by clkgate_sweep.py
.param edge=80p
.param tenrise=4n
.param tenfall=12n
.param tenback=20n
.param trstfall=28n
.csparam half={vdd/2}

* Supplies
vsup vdd 0 {vdd}
vcore vddg 0 {vdd}

* Oscillator through 1 kohm and an inverter pair
vosc src 0 pulse(0 {vdd} 0.5n 60p 60p {period/2-60p} {period})
rosc src srcr 1k
xn1 oscb srcr 0 0 sg13_lv_nmos w=0.6u l=0.13u
xp1 oscb srcr vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn2 osc oscb 0 0 sg13_lv_nmos w=0.6u l=0.13u
xp2 osc oscb vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* Enable and reset from logic through 1 kohm
venable ensrc 0 pwl(0 0 {tenrise+phase} 0 {tenrise+phase+edge} {vdd} {tenfall+phase} {vdd} {tenfall+phase+edge} 0 {tenback} 0 {tenback+edge} {vdd})
renable ensrc enable 1k
vrst rstsrc 0 pwl(0 0 2n 0 {2n+edge} {vdd} {trstfall+phase} {vdd} {trstfall+phase+edge} 0)
rrst rstsrc rst_n 1k

* Start-up clear off, as after the bias wait
rpd pd 0 1k
rsettle settle 0 1k

xgate vddg 0 pd settle osc enable rst_n gated canlume_clkgate

* Output buffer as the load
xbuf vdd 0 gated out canlume_outbuf
cload out 0 200f

.control
echo "clkgate: events at phase offset"
tran 2p 33n
meas tran ien avg i(vcore) from=23n to=27.444n
meas tran ioff avg i(vcore) from=16.5n to=19.833n
let power_uw = -ien*half*2*1e6
let power_off_uw = -ioff*half*2*1e6
print power_uw power_off_uw
wrdata gated.txt v(gated) v(osc)
.endc
.end
