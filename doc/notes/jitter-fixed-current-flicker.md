# Jitter: flicker of the oscillator's current mirrors

The jitter estimate at 900 MHz puts the largest share on the fixed oscillator current, and the next after the ring on the V-to-I's own devices, not on the bias cell or the op-amp that the plan budgets for. The 470 kohm and 10 pF filter does its work on the bias cell's noise. The mirrors behind it are not filtered, and their flicker reaches the rail multiplied by the copy ratios.

| Device in canlume_vco | Role | At the oscillator input, 1 MHz | At 100 kHz |
|---|---|---|---|
| XMFD | fixed-current diode, copied ten times by XMRF | 45.9 nV/rtHz | 119 nV/rtHz |
| XMF | fixed-current NMOS behind the filter, four units | 30.5 nV/rtHz | 71 nV/rtHz |
| XMV | V-to-I sense PMOS, copied four times by XMRV | 29.9 nV/rtHz | 77 nV/rtHz |
| XMRF | fixed-current copy into the rail | 15.3 nV/rtHz | 40 nV/rtHz |
| XMRV | V-to-I copy into the rail | 15.0 nV/rtHz | 39 nV/rtHz |
| XMCF | 10 pF filter gate | 14.3 nV/rtHz | 21 nV/rtHz |
| XRF | 470 kohm filter resistor | 12.0 nV/rtHz | 116 nV/rtHz |
| xfilter XR1 | loop filter resistor (19.0 kohm), for comparison | 17.1 nV/rtHz | |
| xamp | V-to-I op-amp, for comparison | 8.2 nV/rtHz | |

Each figure is the device's share of the rail current noise, referred to Vctrl through the V-to-I's DC gain of 1.46 mS. They come from `.noise` of the schematic in the input noise deck of `python3 bench/jitter.py --corner tt` (27 C, band 26 at 0.604 V, ring nodes held at the rail). The device figures were the same in the model bench's run under `signoff sim` that `jitter-estimate.md` reports, which gives the filter resistor's figure. The grouped shares are 60 nV/rtHz for the fixed current and 34 nV/rtHz for the V-to-I sense devices at 1 MHz, against the plan's 10 nV/rtHz for the amplifier.

Through the loop, the estimate gives 6.4 ps for the fixed current and 3.6 ps for the V-to-I sense devices, about what the plan's rule of 1.2 ps for each 10 nV/rtHz at the oscillator input predicts. With the ring at 4.6 ps the total is 9.26 ps, near the specification's 10 ps.

The repair belongs to canlume_vco and is not made here. Flicker falls with gate area, so the mirror devices (XMFD, XMF, XMRF, XMV, XMRV) can be made longer at the same current density, or degenerated with rppd in their sources. Moving the RC filter to the gate of XMRF would filter XMFD and XMF as well and leave only XMRF's own flicker.
