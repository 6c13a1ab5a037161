* Behavioural PFD
.subckt canlume_pfd vdd vss ref fb enable up upb dn dnb late early
abridge [ref fb enable] [dref dfb den] pfd_adc
aup one dref zero rst dup dupb pfd_dff
adn one dfb zero rst ddn ddnb pfd_dff
aone one pfd_one
azero zero pfd_zero
aboth [dup ddn] both pfd_and
areset [both ~den] rst pfd_or
arefd dref drefd pfd_sample_delay
afbd dfb dfbd pfd_sample_delay
alate dup drefd zero zero dlate dlateb pfd_dff
aearly ddn dfbd zero zero dearly dearlyb pfd_dff
aout [dup dupb ddn ddnb dlate dearly] [up upb dn dnb late early] pfd_dac
.model pfd_adc adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_dac dac_bridge(out_low=0 out_high=1.2 t_rise=40e-12 t_fall=40e-12)
.model pfd_dff d_dff(clk_delay=150e-12 set_delay=150e-12 reset_delay=150e-12 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_one d_pullup
.model pfd_and d_and(rise_delay=100e-12 fall_delay=100e-12)
.model pfd_zero d_pulldown
* reset while both are high or enable is low
.model pfd_or d_or(rise_delay=150e-12 fall_delay=150e-12)
.model pfd_sample_delay d_buffer(rise_delay=1.25e-9 fall_delay=1.25e-9)
.ends
