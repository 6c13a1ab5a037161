Canlume PFD into charge pump
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/netlist/canlume_bias.spice
.include $ROOT/netlist/canlume_pfd.spice
.include $ROOT/netlist/canlume_pump.spice

.param vhold=0.6
.param stop=170n
.csparam tstop={stop}
.options method=trap

* supplies and bias
vsupply vdd 0 {vdd}
vbiassupply vddbias 0 {vdd}
vpfdsupply vddpfd 0 {vdd}
vpd pd 0 0
XBIAS vddbias 0 pd ib_pump ib_amp ib_cmp ib_osc canlume_bias

* reference and feedback through 1 kohm into inverter pairs
* The feedback edges come from the bench script, one rising edge a reference cycle at that cycle's phase error.
vref refsource 0 pulse(0 {vdd} 10n 50p 50p 10n 20n)
rref refsource refr 1k
XREF1 refn refr vdd 0 sg13g2_inv_1
XREF2 ref refn vdd 0 sg13g2_inv_1
.include fb_edges.inc
rfb fbsource fbr 1k
XFB1 fbn fbr vdd 0 sg13g2_inv_1
XFB2 fb fbn vdd 0 sg13g2_inv_1

* detector released before the first edges
venable enable 0 pwl(0 0 5n 0 5.1n {vdd})
vpreset preset 0 0
vmidpoint tap 0 {vdd/2}
rladder tap vmid 50k

XPFD vddpfd 0 ref fb enable up upb dn dnb late early canlume_pfd
XPUMP vdd 0 up upb dn dnb ib_pump ib_amp preset vmid pumpout canlume_pump

* wire loads of the core, and the same on ref as on fb
XCWREF ref 0 cparasitic c=15f
XCWFB fb 0 cparasitic c=15f
XCWUP up 0 cparasitic c=5f
XCWUPB upb 0 cparasitic c=5f
XCWDN dn 0 cparasitic c=5f
XCWDNB dnb 0 cparasitic c=5f
clate late 0 2f
cearly early 0 2f

* vctrl held, charge read through the meter
* The 10 ohm resistor moves vctrl by 0.2 mV at most.
vmeter pumpout vctrl 0
rhold vctrl held 10
vctrlhold held 0 {vhold}

.control
* Keep the step at 10 ps, since a 20 ps step scattered the local slopes between 10 ps phase points by half of Icp at ff.
tran 10p $&tstop
set wr_singlescale
set wr_vecnames
wrdata pfd_pump.txt i(vmeter) v(ref) v(fb) v(up) v(dn)
echo "waveforms written to pfd_pump.txt"
.endc
.end
