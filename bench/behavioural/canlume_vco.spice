* Behavioural oscillator
.subckt canlume_vco vdd vss pd settle vctrl ib_osc ib_amp band4 band3 band2 band1 band0 osc params: fcenter=900e6 kvco=600e6 vcenter=0.6
aosc vctrl dosc vco_osc
aout [dosc] [osc] vco_dac
.model vco_osc d_osc(cntl_array=[0 {vcenter} 1.2] freq_array=[{fcenter-kvco*vcenter} {fcenter} {fcenter+kvco*(1.2-vcenter)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
.model vco_dac dac_bridge(out_low=0 out_high=1.2 t_rise=40e-12 t_fall=40e-12)
.ends
