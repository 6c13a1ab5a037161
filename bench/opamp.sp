* Canlume op-amp testbench
.include $ROOT/netlist/canlume_opamp.spice

* Set the run settings
* The deck runner writes --param values above this body and ngspice keeps the
* last definition, so change these in an edited copy of the deck.
.param vcm=0.6
.param cload=1p
.param cbig=20p
.csparam vcm={vcm}

* Make the ib gate voltage with 10 uA into a reference diode
vref vddref 0 {vdd}
iref vddref ib 10u
XMREF ib ib 0 0 sg13_lv_nmos w=2u l=1u ng=1

* Break the follower loop for ac and close it at dc
vsup vdd 0 {vdd}
vin inp 0 dc {vcm} ac 1
xamp vdd 0 inp inn out ib canlume_opamp
lbreak out inn 1g
cbreak inn 0 1
cload out 0 {cload}

* Repeat the loop into the large load, on its own supply for the power figure
vsupbig vddbig 0 {vdd}
vinbig inpbig 0 dc {vcm} ac 1
xampbig vddbig 0 inpbig innbig outbig ib canlume_opamp
lbreakbig outbig innbig 1g
cbreakbig innbig 0 1
cloadbig outbig 0 {cbig}

* Repeat the loop at the ends of the common-mode range
vinlow inplow 0 dc 0.4 ac 1
xamplow vdd 0 inplow innlow outlow ib canlume_opamp
lbreaklow outlow innlow 1g
cbreaklow innlow 0 1
cloadlow outlow 0 {cload}
vinhigh inphigh 0 dc 0.8 ac 1
xamphigh vdd 0 inphigh innhigh outhigh ib canlume_opamp
lbreakhigh outhigh innhigh 1g
cbreakhigh innhigh 0 1
cloadhigh outhigh 0 {cload}

* Close a follower to read the capacitance its input puts on the driving node
vinf inpf 0 dc {vcm} ac 1
xampf vdd 0 inpf outf outf ib canlume_opamp
cloadf outf 0 {cload}

* Wire an inverting gain of one for the output swing
vinsw insw 0 dc {vcm}
vrefsw refsw 0 dc {vcm}
rin insw innsw 10meg
rfb innsw outsw 10meg
xampsw vdd 0 refsw innsw outsw ib canlume_opamp
csw outsw 0 {cload}

* Step a follower into the large load
vstep inpstep 0 pulse({vcm-0.15} {vcm+0.15} 100n 1n 1n 1.9u 4u)
xampstep vdd 0 inpstep outstep outstep ib canlume_opamp
cstep outstep 0 {cbig}

.control
echo "opamp: operating point"
op
let power_uw = -i(vsupbig)*v(vddbig)*1e6
let offset_mv = (v(out)-v(inp))*1e3
print power_uw offset_mv

echo "opamp: open-loop response"
ac dec 40 10 1g
let gain = db(v(out)/v(inp))
let phase = 180/pi*cph(v(out)/v(inp))
let gainbig = db(v(outbig)/v(inpbig))
let phasebig = 180/pi*cph(v(outbig)/v(inpbig))
let gainlow = db(v(outlow)/v(inplow))
let phaselow = 180/pi*cph(v(outlow)/v(inplow))
let gainhigh = db(v(outhigh)/v(inphigh))
let phasehigh = 180/pi*cph(v(outhigh)/v(inphigh))
meas ac gain_db find gain at=10
meas ac gain_cm04_db find gainlow at=10
meas ac gain_cm08_db find gainhigh at=10
meas ac gbw_hz when gain=0
meas ac phase_unity find phase when gain=0
meas ac phasebig_unity find phasebig when gainbig=0
meas ac phaselow_unity find phaselow when gainlow=0
meas ac phasehigh_unity find phasehigh when gainhigh=0
let gbw_mhz = gbw_hz/1e6
let pm_deg = 180+phase_unity
let pm20p_deg = 180+phasebig_unity
let pm_cm04_deg = 180+phaselow_unity
let pm_cm08_deg = 180+phasehigh_unity
print gbw_mhz pm_deg pm20p_deg pm_cm04_deg pm_cm08_deg

* take the input capacitance at 1 MHz, open loop and as a follower
let cin = -imag(i(vin))/(2*pi*frequency)
let cinf = -imag(i(vinf))/(2*pi*frequency)
meas ac cin_open find cin at=1e6
meas ac cin_follower find cinf at=1e6
let cin_ff = cin_open*1e15
let cin_follower_ff = cin_follower*1e15
print cin_ff cin_follower_ff

echo "opamp: noise"
noise v(out) vin lin 1 1meg 1meg
setplot noise1
let noise_nv = inoise_spectrum*1e9
print noise_nv

echo "opamp: offset across the common-mode range"
dc vin 0.4 0.8 0.01
let error = (v(out)-v(inp))*1e3
let offset_max_mv = vecmax(abs(error))
print offset_max_mv

echo "opamp: output swing"
* keep the points where the open-loop gain stays above 40 dB
dc vinsw 0.1 1.1 0.005
let closed = -deriv(v(outsw))
let open = 2*closed/(1-closed)
let inside = open ge 100
let swing_low = vecmin(v(outsw) + 10*(1-inside))
let swing_high = vecmax(v(outsw) - 10*(1-inside))
print swing_low swing_high

echo "opamp: step response"
* close the broken loops so the 1 F and 1 GH parts stay out of the transient
alter cbreak = 1e-18
alter cbreakbig = 1e-18
alter cbreaklow = 1e-18
alter cbreakhigh = 1e-18
alter lbreak = 1e-12
alter lbreakbig = 1e-12
alter lbreaklow = 1e-12
alter lbreakhigh = 1e-12
tran 2n 4u
let below = vcm-0.12
let above = vcm+0.12
let near = vcm+0.147
meas tran rise_start when v(outstep)=$&below rise=1
meas tran rise_end when v(outstep)=$&above rise=1
meas tran fall_start when v(outstep)=$&above fall=1
meas tran fall_end when v(outstep)=$&below fall=1
meas tran settle_at when v(outstep)=$&near rise=1
let slew_up_vus = 0.24/(rise_end-rise_start)/1e6
let slew_down_vus = 0.24/(fall_end-fall_start)/1e6
let settle_ns = (settle_at-100e-9)*1e9
print slew_up_vus slew_down_vus settle_ns
.endc
.end
