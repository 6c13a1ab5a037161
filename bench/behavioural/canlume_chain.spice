* Behavioural oscillator and dividers
.subckt canlume_chain control osc fb params: ratio=9 delay=300p vhigh=1.2

* oscillator on the V-to-I's output
* The deck drives control from the transistor V-to-I's sense node, which the d_osc input reads without loading it.
aosc control dosc chain_osc
adiv2 dosc dhalf chain_half
adivn dhalf dfb chain_count
aout [dosc dfb] [osc fb] chain_dac

* The deck defines chain_osc, the d_osc fitted to the band's f(V), since the number of its points follows the tuning table.

* dividers with the transistor divider's delay on fb
.model chain_half d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model chain_count d_fdiv(div_factor={ratio} high_cycles=4 i_count=0 rise_delay={delay} fall_delay={delay})
.model chain_dac dac_bridge(out_low=0 out_high={vhigh} t_rise=40e-12 t_fall=40e-12)
.ends
