Pump reference finger check

* old ib_pump diode, one 4 um by 1 um finger
iold 0 gold 20u
XOLD gold gold 0 0 sg13_lv_nmos w=4u l=1u

* copies in narrower fingers of the same length
eold dold 0 gold 0 1
vcopy05 dold d05 0
vcopy1 dold d1 0
vcopy2 dold d2 0
XC05 d05 gold 0 0 sg13_lv_nmos w=0.5u l=1u
XC1 d1 gold 0 0 sg13_lv_nmos w=1u l=1u
XC2 d2 gold 0 0 sg13_lv_nmos w=2u l=1u

* one-finger copy at the drain voltage of XMNR1
vfar1 dfar1 0 {vdrain}
XFAR1 dfar1 gold 0 0 sg13_lv_nmos w=1u l=1u

* new ib_pump diode, eight fingers of width finger_w and length finger_l
inew 0 gnew 20u
XNEW gnew gnew 0 0 sg13_lv_nmos w={8*finger_w} l={finger_l} ng=8

* two-finger copies at the diode voltage and at the drain voltage of XMNR1
enew dnew 0 gnew 0 1
vunit dnew dunit 0
vfar8 dfar8 0 {vdrain}
XUNIT dunit gnew 0 0 sg13_lv_nmos w={2*finger_w} l={finger_l} ng=2
XFAR8 dfar8 gnew 0 0 sg13_lv_nmos w={2*finger_w} l={finger_l} ng=2

.param vdrain=0.7 finger_w=1u finger_l=8u

.control
op

* divide each copy's current by its share of the diode's 20 uA
let finger05_ratio = i(vcopy05) / 2.5e-6
let finger1_ratio = i(vcopy1) / 5e-6
let finger2_ratio = i(vcopy2) / 10e-6
let finger1_drain_ratio = -i(vfar1) / 5e-6
let unit_ratio = i(vunit) / 5e-6
let unit_drain_ratio = -i(vfar8) / 5e-6
let old_vgs = v(gold)
let new_vgs = v(gnew)
print finger05_ratio finger1_ratio finger2_ratio finger1_drain_ratio unit_ratio unit_drain_ratio old_vgs new_vgs
.endc
.end
