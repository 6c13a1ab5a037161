* Behavioural divider by 6 to 9
.subckt canlume_divn vdd vss pd half ratio1 ratio0 fb params: ratio=9 delay=200p
ain [half] [dhalf] div_adc
adiv dhalf dfb div_count
aout [dfb] [fb] div_dac
.model div_adc adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1e-12 fall_delay=1e-12)
.model div_count d_fdiv(div_factor={ratio} high_cycles=4 i_count=0 rise_delay={delay} fall_delay={delay})
.model div_dac dac_bridge(out_low=0 out_high=1.2 t_rise=40e-12 t_fall=40e-12)
.ends
