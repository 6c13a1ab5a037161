* Behavioural oscillator and dividers
.subckt canlume_chain vctrl osc fb params: v0=0 v1=0.45 v2=0.525 v3=0.6 v4=0.675 v5=0.75 v6=1.2
+ f0=0 f1=0 f2=0 f3=0 f4=0 f5=0 f6=0 ratio=9 delay=300p pole=10e6 vhigh=1.2

* V-to-I pole
* The buffer keeps the RC off vctrl, whose own load is placed beside the chain at the measured value.
ebuffer drive 0 vctrl 0 1
rpole drive control 1k
cpole control 0 {1 / (2 * 3.14159265 * 1000 * pole)}

aosc control dosc chain_osc
adiv2 dosc dhalf chain_half
adivn dhalf dfb chain_count
aout [dosc dfb] [osc fb] chain_dac

* oscillator fitted to the band's f(V)
.model chain_osc d_osc(cntl_array=[{v0} {v1} {v2} {v3} {v4} {v5} {v6}] freq_array=[{f0} {f1} {f2} {f3} {f4} {f5} {f6}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)

* dividers with the transistor divider's delay on fb
.model chain_half d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model chain_count d_fdiv(div_factor={ratio} high_cycles=4 i_count=0 rise_delay={delay} fall_delay={delay})
.model chain_dac dac_bridge(out_low=0 out_high={vhigh} t_rise=40e-12 t_fall=40e-12)
.ends
