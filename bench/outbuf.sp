* Canlume output buffer testbench
.include $ROOT/netlist/canlume_outbuf.spice

.param period={1/900meg}
.csparam half={vdd/2}
.csparam low={0.1*vdd}
.csparam high={0.9*vdd}
.csparam period={1/900meg}

* Supplies
vsup vdd 0 {vdd}
vcore vddo 0 {vdd}

* Gate-like drive through 1 kohm and an inverter pair
vclk src 0 pulse(0 {vdd} 0.2n 60p 60p {period/2-60p} {period})
rclk src srcr 1k
xn1 inb srcr 0 0 sg13_lv_nmos w=0.6u l=0.13u
xp1 inb srcr vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn2 in inb 0 0 sg13_lv_nmos w=0.6u l=0.13u
xp2 in inb vdd vdd sg13_lv_pmos w=1.2u l=0.13u

xbuf vddo 0 in out canlume_outbuf

* Clock tree load
cload out 0 200f

.control
echo "outbuf: 900 MHz into 200 fF"
tran 1p 12n
meas tran t10r when v(out)=low rise=8
meas tran t90r when v(out)=high rise=8
meas tran t90f when v(out)=high fall=8
meas tran t10f when v(out)=low fall=8
meas tran thr when v(out)=half rise=8
meas tran thf when v(out)=half fall=8
meas tran thr2 when v(out)=half rise=9
meas tran tdelay trig v(in) val=half rise=8 targ v(out) val=half rise=8
let rise_ps = (t90r-t10r)*1e12
let fall_ps = (t10f-t90f)*1e12
let duty_pct = 100*(thf-thr)/(thr2-thr)
meas tran iavg avg i(vcore) from=thr to=thr2
let power_uw = -iavg*half*2*1e6
let delay_ps = tdelay*1e12
print rise_ps fall_ps duty_pct power_uw delay_ps
.endc
.end
