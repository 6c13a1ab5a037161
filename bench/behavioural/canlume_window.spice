* Behavioural window comparators
.subckt canlume_window vdd vss pd vctrl ib_cmp vmid hi lo
rtop vdd vmid 30k
rbottom vmid vss 30k
bhi hi vss v = v(vdd)*(0.5+0.5*tanh(200*(v(vctrl)-0.625*v(vdd))))
blo lo vss v = v(vdd)*(0.5+0.5*tanh(200*(0.375*v(vdd)-v(vctrl))))
.ends
