* Canlume feedback dividers testbench
.include $ROOT/netlist/canlume_div2.spice
.include $ROOT/netlist/canlume_divn.spice

* set the run
.param fin=900e6
.param ratio=3
.param start=0
.param scramble=0
.param pdon=1
.param tpd=10n
.param periods=5

* derive ratio pins, stop time and start bits
.param bit1={floor(ratio/2)}
.param bit0={ratio-2*floor(ratio/2)}
.param ndiv={2*(6+ratio)}
.param tstop={tpd+(periods+2)*ndiv/fin}
.param s3={floor(start/8)}
.param s2={floor(start/4)-2*floor(start/8)}
.param s1={floor(start/2)-2*floor(start/4)}
.param s0={start-2*floor(start/2)}

* buffer like the oscillator output stage
.subckt bench_inv vdd vss in out wn=1u
XMP out in vdd vdd sg13_lv_pmos w={2*wn} l=0.13u ng=1
XMN out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends bench_inv

* supply each divider alone to read its power
Vdrive vdrive 0 {vdd}
Vdiv2 vdiv2 0 {vdd}
Vdivn vdivn 0 {vdd}

* drive osc with real edges
Vpulse pulse 0 pulse(0 {vdd} {0.5/fin} 50p 50p {0.5/fin-50p} {1/fin})
Rpulse pulse drive 1k
Xinv1 vdrive 0 drive oscb bench_inv wn=1u
Xinv2 vdrive 0 oscb osc bench_inv wn=2u

* release power-down at tpd
Vpd pdsrc 0 pulse({vdd*pdon} 0 {tpd} 50p 50p 1 2)
Rpd pdsrc pd 1k

* tie the ratio pins
Vratio1 ratio1 0 {vdd*bit1}
Vratio0 ratio0 0 {vdd*bit0}

* chain the dividers and load fb with the PFD inputs and the top-level wire
Xdiv2 vdiv2 0 pd osc half canlume_div2
Xdivn vdivn 0 pd half ratio1 ratio0 fb canlume_divn
Cfb fb 0 20f

* set the counter to start, and scramble the divide-by-two dynamic nodes
.ic v(xdivn.xbit0.m)={vdd*s0} v(xdivn.xbit0.s)={vdd*(1-s0)}
.ic v(xdivn.xbit1.m)={vdd*(1-s1)} v(xdivn.xbit1.s)={vdd*s1}
.ic v(xdivn.xbit2.m)={vdd*(1-s2)} v(xdivn.xbit2.s)={vdd*s2}
.ic v(xdivn.xbit3.m)={vdd*(1-s3)} v(xdivn.xbit3.s)={vdd*s3}
.ic v(xdiv2.a)={vdd*(1-0.5*scramble)} v(xdiv2.b)={vdd*(1-scramble)} v(xdiv2.qb)={vdd*0.5*scramble}

* pass settings to the measurements
.csparam fin={fin}
.csparam ndiv={ndiv}
.csparam tpd={tpd}
.csparam pdon={pdon}
.csparam vsupply={vdd}
.tran 1p {tstop} 0 {0.02/fin}
.options method=trap

.control
run
let mid = vsupply/2
let tosc = 1/fin

* find fb rising edges, the first one only checks start-up
meas tran tfb0 when v(fb)=$&mid rise=1
meas tran tfb1 when v(fb)=$&mid rise=2
meas tran tfb2 when v(fb)=$&mid rise=3
meas tran tfb3 when v(fb)=$&mid rise=4
meas tran tfb4 when v(fb)=$&mid rise=5

* count osc periods in each fb period
let count_first = (tfb1-tfb0)*fin
let count1 = (tfb2-tfb1)*fin
let count2 = (tfb3-tfb2)*fin
let count3 = (tfb4-tfb3)*fin
let miss = abs(count1-ndiv)+abs(count2-ndiv)+abs(count3-ndiv)
let ratio_ok = miss lt 0.3
let first_ok = abs(count_first-ndiv) lt 0.3

* check half swing and period
meas tran half_max max v(half) from=$&tfb1 to=$&tfb4
meas tran half_min min v(half) from=$&tfb1 to=$&tfb4
meas tran th1 when v(half)=$&mid rise=1 td=$&tfb1
meas tran th2 when v(half)=$&mid rise=2 td=$&tfb1
meas tran th3 when v(half)=$&mid fall=1 td=$&th1
let half_count = (th2-th1)*fin
let half_duty = (th3-th1)/(th2-th1)
let half_ok = (half_max gt 0.95*vsupply) * (half_min lt 0.05*vsupply) * (abs(half_count-2) lt 0.05)

* measure fb edge and pulse width
let low = 0.1*vsupply
let high = 0.9*vsupply
meas tran fb_rise trig v(fb) val=$&low rise=3 targ v(fb) val=$&high rise=3
meas tran tfb2_fall when v(fb)=$&mid fall=1 td=$&tfb2
let fb_rise_ps = fb_rise*1e12
let fb_width_ns = (tfb2_fall-tfb2)*1e9

* trace the fb edge back through half to the osc edge that caused it
let tback = tfb2-2*tosc
meas tran tcause_half when v(half)=$&mid rise=1 td=$&tback
let tback = tcause_half-tosc
meas tran tcause_osc when v(osc)=$&mid rise=1 td=$&tback
let delay_ps = (tfb2-tcause_osc)*1e12
let div2_delay_ps = (tcause_half-tcause_osc)*1e12
let divn_delay_ps = (tfb2-tcause_half)*1e12

* average supply power over whole periods, running and powered down
meas tran i_div2 avg i(vdiv2) from=$&tfb1 to=$&tfb4
meas tran i_divn avg i(vdivn) from=$&tfb1 to=$&tfb4
let power_div2_uw = -i_div2*vsupply*1e6
let power_divn_uw = -i_divn*vsupply*1e6
let power_uw = power_div2_uw+power_divn_uw
let power_pd_nw = 0
if pdon > 0
  let tleak = 5n+floor((tpd-5.5n)*fin)/fin
  meas tran i_pd2 avg i(vdiv2) from=5n to=$&tleak
  meas tran i_pdn avg i(vdivn) from=5n to=$&tleak
  let power_pd_nw = -(i_pd2+i_pdn)*vsupply*1e9
end

* report figures
echo "fin_mhz = $&fin"
let tfb0_ns = tfb0*1e9
print tfb0_ns ratio_ok first_ok count_first count1 count2 count3 half_ok half_count half_duty half_max half_min
print fb_rise_ps fb_width_ns delay_ps div2_delay_ps divn_delay_ps power_uw power_div2_uw power_divn_uw power_pd_nw
.endc
.end
