* Behavioural charge pump
.subckt canlume_pump vdd vss up upb dn dnb ib_pump ib_amp preset vmid vctrl params: icp=20u
bup vss vctrl i = {icp}*v(up)/v(vdd)*(1-v(preset)/v(vdd))
bdn vctrl vss i = {icp}*v(dn)/v(vdd)*(1-v(preset)/v(vdd))
bpreset vctrl vss i = (v(vctrl)-v(vmid))/2e3*v(preset)/v(vdd)
.ends
