* Behavioural bias
.subckt canlume_bias vdd vss pd ib_pump ib_amp ib_cmp ib_osc
ipump vdd ib_pump 20u
xpump ib_pump ib_pump vss vss sg13_lv_nmos w=4u l=1u
iamp vdd ib_amp 10u
xamp ib_amp ib_amp vss vss sg13_lv_nmos w=2u l=1u
icmp vdd ib_cmp 5u
xcmp ib_cmp ib_cmp vss vss sg13_lv_nmos w=1u l=1u
iosc vdd ib_osc 20u
xosc ib_osc ib_osc vss vss sg13_lv_nmos w=4u l=1u
.ends
