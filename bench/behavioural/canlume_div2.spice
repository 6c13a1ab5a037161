* Behavioural divider by 2
.subckt canlume_div2 vdd vss pd osc half params: delay=100p
ain [osc] [dosc] div_adc
adiv dosc dhalf div_half
aout [dhalf] [half] div_dac
.model div_adc adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1e-12 fall_delay=1e-12)
.model div_half d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay={delay} fall_delay={delay})
.model div_dac dac_bridge(out_low=0 out_high=1.2 t_rise=40e-12 t_fall=40e-12)
.ends
