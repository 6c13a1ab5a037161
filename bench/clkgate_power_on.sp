* Canlume clock gate at power-on
.include $ROOT/netlist/canlume_bias.spice
.include $ROOT/netlist/canlume_vco.spice
.include $ROOT/netlist/canlume_div2.spice
.include $ROOT/netlist/canlume_clkgate.spice
.include $ROOT/netlist/canlume_outbuf.spice

* Rail ramp, reset release, bias wait and gate opening
.param ramp=200n release=300n wait=1.28u open=1.64u edge=100p

* Rail from zero
vsup vdd 0 pwl(0 0 {ramp} {vdd})

* Logic outputs through 1 kohm, following the rail while it ramps
vsettle settlesrc 0 pwl(0 0 {ramp} {vdd} {release+wait} {vdd} {release+wait+edge} 0)
rsettle settlesrc settle 1k
rpd pd 0 1k
vrst rstsrc 0 pwl(0 0 {release} 0 {release+edge} {vdd})
rrst rstsrc rst_n 1k
venable enablesrc 0 pwl(0 0 {open} 0 {open+edge} {vdd})
renable enablesrc enable 1k
vband bandsrc 0 pwl(0 0 {ramp} {vdd})
rband bandsrc high 1k

* Preset follower's vctrl, half the rail
vtune tune 0 pwl(0 0 {ramp} {vdd/2})
rtune tune vctrl 1k

* Oscillator at band 26 with its bias, from a stopped ring
xbias vdd 0 pd ib_pump ib_amp ib_cmp ib_osc canlume_bias
xvco vdd 0 pd settle vctrl ib_osc ib_amp high high 0 high 0 osc canlume_vco
xdiv2 vdd 0 pd osc half canlume_div2
XCWO osc 0 cparasitic c=15f
XCWH half 0 cparasitic c=8f

* Two gates, each into the output buffer and 200 fF
* Run both keeper states on one ring to halve the run time. The second gate adds 4 fF to osc.
xgate0 vdd 0 pd settle osc enable rst_n gated0 canlume_clkgate
XCWG0 gated0 0 cparasitic c=10f
xbuf0 vdd 0 gated0 clk_out0 canlume_outbuf
cload0 clk_out0 0 200f
xgate1 vdd 0 pd settle osc enable rst_n gated1 canlume_clkgate
XCWG1 gated1 0 cparasitic c=10f
xbuf1 vdd 0 gated1 clk_out1 canlume_outbuf
cload1 clk_out1 0 200f

.save v(vdd) v(osc) v(settle) v(rst_n) v(enable) v(gated0) v(clk_out0) v(xgate0.hold) v(gated1) v(clk_out1) v(xgate1.hold)
.control
set wr_singlescale
set wr_vecnames
echo "clkgate power-on: ramp, reset, bias wait, enable"
tran 20p 1.66u 0 20p
wrdata power_on.txt v(vdd) v(osc) v(settle) v(rst_n) v(enable) v(gated0) v(clk_out0) v(xgate0.hold) v(gated1) v(clk_out1) v(xgate1.hold)
.endc
.end
