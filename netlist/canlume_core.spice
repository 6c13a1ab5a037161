* Canlume analog top
.subckt canlume_core vdd vss ref pd settle preset enable gate_enable rst_n ratio1 ratio0 band4 band3 band2 band1 band0
+ clk_out fb late early hi lo vctrl

* bias
xbias vdd vss pd ib_pump ib_amp ib_cmp ib_osc canlume_bias

* phase detector and pump
xpfd vdd vss ref fb enable up upb dn dnb late early canlume_pfd
xpump vdd vss up upb dn dnb ib_pump ib_amp preset vmid vctrl canlume_pump
xfilter vctrl vss canlume_filter
xwindow vdd vss pd vctrl ib_cmp vmid hi lo canlume_window

* oscillator and feedback dividers
xvco vdd vss pd settle vctrl ib_osc ib_amp band4 band3 band2 band1 band0 osc canlume_vco
xdiv2 vdd vss pd osc half canlume_div2
xdivn vdd vss pd half ratio1 ratio0 fb canlume_divn

* output path
xgate vdd vss pd settle osc gate_enable rst_n gated canlume_clkgate
xbuf vdd vss gated clk_out canlume_outbuf

* estimated wire loads
XCW1 vctrl vss cparasitic c=40f $ vctrl runs from the pump to the filter, VCO and window
XCW2 osc vss cparasitic c=15f $ oscillator to the divider and the clock gate
XCW3 half vss cparasitic c=8f
XCW4 fb vss cparasitic c=15f $ feedback back to the PFD
XCW5 up vss cparasitic c=5f
XCW6 upb vss cparasitic c=5f
XCW7 dn vss cparasitic c=5f
XCW8 dnb vss cparasitic c=5f
XCW9 gated vss cparasitic c=10f
XCW10 vmid vss cparasitic c=10f
XCW11 ib_pump vss cparasitic c=10f
XCW12 ib_amp vss cparasitic c=20f
XCW13 ib_osc vss cparasitic c=10f
XCW14 ib_cmp vss cparasitic c=10f
.ends
