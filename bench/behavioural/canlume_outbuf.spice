* Behavioural output buffer
.subckt canlume_outbuf vdd vss in out
bbuf drive vss v = v(in)
rout drive out 200
.ends
