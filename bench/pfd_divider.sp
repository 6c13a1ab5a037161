Canlume PFD into pump with fb from the divider
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/netlist/canlume_bias.spice
.include $ROOT/netlist/canlume_pfd.spice
.include $ROOT/netlist/canlume_pump.spice
.include $ROOT/netlist/canlume_filter.spice
.include $ROOT/netlist/canlume_window.spice
.include $ROOT/netlist/canlume_div2.spice
.include divider.inc

.param fin=900e6
.param tref=50n
.param step=10p
.param stop=100n
.param trelease=12n
.csparam tstop={stop}
.options method=trap

* supplies and bias
vsupply vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vpd pd 0 0
XBIAS vdd 0 pd ib_pump ib_amp ib_cmp ib_osc canlume_bias

* drive osc through inverters like the oscillator output stage
.subckt bench_inv vdd vss in out wn=1u
XMP out in vdd vdd sg13_lv_pmos w={2*wn} l=0.13u ng=1
XMN out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends bench_inv
vpulse pulse 0 pulse(0 {vdd} {0.5/fin} 50p 50p {0.5/fin-50p} {1/fin})
rpulse pulse drive 1k
XOSC1 vdrive 0 drive oscb bench_inv wn=1u
XOSC2 vdrive 0 oscb osc bench_inv wn=2u

* run the dividers at ratio 11 from state 0, released at 10 ns
vdivpd divpdsource 0 pulse({vdd} 0 10n 50p 50p 1 2)
rdivpd divpdsource divpd 1k
vratio ratio 0 {vdd}
XDIV2 vdd 0 divpd osc half canlume_div2
XDIVN vdd 0 divpd half ratio ratio fb canlume_divn
.ic v(xdivn.xbit0.m)=0 v(xdivn.xbit0.s)={vdd}
.ic v(xdivn.xbit1.m)={vdd} v(xdivn.xbit1.s)=0
.ic v(xdivn.xbit2.m)={vdd} v(xdivn.xbit2.s)=0
.ic v(xdivn.xbit3.m)={vdd} v(xdivn.xbit3.s)=0

* drive ref as the loop bench does, through 1 kohm, an inv_1 and an inv_2
* Step the reference period short of the fb period, so fb moves one step later against it each cycle.
vref refsource 0 pulse(0 {vdd} {tref} 50p 50p {10n-50p} {18/fin-step})
rref refsource refr 1k
XREF1 refn refr vdd 0 sg13g2_inv_1
XREF2 ref refn vdd 0 sg13g2_inv_2

* release preset early, so vctrl and the pump have settled when the detector is enabled 5 ns before the first compared edges
vpreset preset 0 pwl(0 {vdd} {trelease} {vdd} {trelease+0.1n} 0)
venable enable 0 pwl(0 0 {tref-5n} 0 {tref-4.9n} {vdd})

XPFD vdd 0 ref fb enable up upb dn dnb late early canlume_pfd
XPUMP vdd 0 up upb dn dnb ib_pump ib_amp preset vmid pumpout canlume_pump
XWINDOW vdd 0 pd vctrl ib_cmp vmid hi lo canlume_window
.include load.inc

* wire loads of the core
XCWFB fb 0 cparasitic c=15f
XCWHALF half 0 cparasitic c=8f
XCWOSC osc 0 cparasitic c=15f
XCWUP up 0 cparasitic c=5f
XCWUPB upb 0 cparasitic c=5f
XCWDN dn 0 cparasitic c=5f
XCWDNB dnb 0 cparasitic c=5f
XCWMID vmid 0 cparasitic c=10f
clate late 0 2f
cearly early 0 2f

* charge read through the meter
vmeter pumpout vctrl 0

.control
tran 10p $&tstop
set wr_singlescale
set wr_vecnames
wrdata pfd_divider.txt i(vmeter) v(ref) v(fb) v(up) v(dn) v(vctrl)
echo "waveforms written to pfd_divider.txt"
.endc
.end
