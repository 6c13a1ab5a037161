* Behavioural clock gate
.subckt canlume_clkgate vdd vss pd settle osc enable rst_n gated
bgate gated vss v = v(osc)*(v(enable)/v(vdd))*(v(rst_n)/v(vdd))*(1-v(pd)/v(vdd))
.ends
