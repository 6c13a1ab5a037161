# Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in a transient, so the random jitter of canlume is an estimate. It combines the ring's impulse sensitivity function (ISF), taken from charge kicks in one transient, with device noise from `.noise` at bias points of the cycle and at the lock point, and shapes every source through the open loop of the model. Every figure below is an estimate from the schematic. The jitter of a noiseless transient is never given as random jitter.

## Running it

The jitter row has a bench of its own, `bench/jitter.py`, which the sign-off runs at the typical corner. It runs the block decks that the loop's transfer functions read (a band scan at 0.6 V and the tuning table of the band nearest 900 MHz and its two neighbours over the Vctrl window, at the corner's own temperature, and the pump, reset pulse, divider, filter and V-to-I decks), then the ring's kicks and the .noise runs, and prints `jitter_ps` with one `jitter_<source>_ps` line for each source. To run it at a corner by hand, with the plot:

    make jitter CORNER=tt

`python3 bench/jitter.py --corner tt --params FILE` skips the block simulations and takes the model parameters from a JSON file written by `model.Parameters.to_json`. The data behind the plot are written to `estimate.json` in the run folder, and `bench/plot_noise.py` draws them.

## Method

### Lock point

The band and Vctrl for 900 MHz come from the model parameters at the corner's own temperature, chosen as the model bench chooses them (the serving band whose lock Vctrl lies nearest 0.6 V). A 20 ns run of the ring at 50 steps a cycle measures the frequency, and Vctrl is trimmed once through Kvco when it is more than 0.1 % off. The kick run at 200 steps a cycle reads about 0.1 % faster. The ring runs with its bias cell, loaded by canlume_div2, canlume_clkgate and the core's wire capacitors.

### Impulse sensitivity

One transient at 200 steps a cycle (trap) carries 30 kicks, ten on each ring node. A kick is a 5 fC trapezoid 10 ps long, against a stage delay near 185 ps. The kicks are four cycles apart and interleaved over the nodes, so that their phases, each read from the kicked node's own rising edge, spread over the cycle. The output edges from eight cycles before the first kick are fitted as a cubic in the edge count plus one step at each kick, leaving out two cycles after each kick. Each step is the kick's lasting shift, and h(x) = -2 pi shift / (T q) in rad/C.

The three nodes are pooled into one ISF, which then serves every node at its own phase. This rests on the ring's symmetry: the three stages and banks are alike, and only ring1 carries more, the squarer input and the power-down clamp, a few femtofarads of gate against the node's bank and stage. Each node's kicks are checked against the curve of the other two, and the noise densities below are taken on every node without symmetry.

### Ring device noise

At 16 bias points spread evenly over one cycle before the first kick, the three ring nodes and the rail are held by sources at the transient's voltages. `.noise` (default sparse solver, since KLU breaks `.noise`) gives the current density into each node's source. The kit's PSP devices report their flicker part by name, so white and flicker are separated exactly. The white part of the node is read at the oscillation frequency, where the bank's series resistance also counts. The flicker part is kept for each device apart, at each offset frequency.

The free-running phase noise, one-sided, is

- white: S_phi(f) = sum over nodes of mean over x of h(x)^2 S_i(x), over (2 pi f)^2,
- flicker: S_phi(f) = sum over nodes and devices of (mean over x of h(x) sqrt(S_flicker,device(x, f)))^2, over (2 pi f)^2,

and L(f) = S_phi(f) / 2. Each device's flicker is a slow change of its own current, so it is upconverted on its own and the devices are added in power. The node's total density would let the pull-up and the pull-down, which conduct in opposite halves of the cycle where h has opposite signs, cancel in part (`jitter-device-flicker.md`). The bench logs the devices with the largest shares of the ring's flicker at 1 MHz.

### Noise at the oscillator input

A deck at the lock point holds the ring nodes and the rail at the rail's mean voltage, so that the ring draws no current and the rail source carries only the sources' current. The pump (idle), filter, window comparators and the 40 fF vctrl wire sit on vctrl, which a 1 GH inductor anchors at DC. `.noise` of the rail current is split by instance into the filter resistor, the V-to-I op-amp, the V-to-I sense devices (XMV, XRV, XMRV), the fixed-current chain behind the bias cell and the bias cell itself. A DC sweep of Vctrl in the same deck gives the V-to-I gain, which refers each part to Vctrl, and Kvco turns it into phase: S_phi(f) = Kvco^2 S_v(f) / f^2.

### Pump

A third deck holds vctrl at the lock point with both pump switches on, as during the reset pulse, and `.noise` gives the pump's output current density. It counts for the reset pulse's share of each reference period, S_phi = S_i x (reset pulse x fref) x (2 pi / Icp)^2 at the phase detector.

### Loop

T(f) comes from `model.openloop.loop_gain` at the lock point, with the divider and sampling delays and the V-to-I pole. The ring and the input sources are shaped by |1/(1+T)|^2 and the pump by |N T/(1+T)|^2 with N = 18. The reference is noiseless. The jitter is sqrt(2 x integral of L(f) from 10 kHz to 25 MHz) / (2 pi f_out), and each source's share is its own integral.

## Results

The estimate at the typical corner comes from `python3 bench/jitter.py --corner tt` on the schematic, with its own block simulations and the filter at 19.0 kohm and 29.0 pF. It printed jitter_ps = 9.257 and the shares below. The model bench runs the same estimate at tt and prints jitter_ps and the shares from it. The ring ran at 901.5 MHz in band 26 at 0.604 V, where Kvco is 600.8 MHz/V, and the open loop crosses at 1.96 MHz with 57.3 degrees of margin.

| Source | Share | Figure behind it | Plan's budget |
|---|---|---|---|
| fixed current mirror | 6.43 ps | 60 nV/rtHz at the input at 1 MHz | not budgeted |
| ring | 4.61 ps | free-running L(1 MHz) -94.0 dBc/Hz, 87 % of it flicker | 4.3 ps at -96 dBc/Hz |
| V-to-I sense devices | 3.62 ps | 34 nV/rtHz at 1 MHz | not budgeted |
| filter resistor | 1.84 ps | 17.1 nV/rtHz | 2.1 ps |
| charge pump | 1.82 ps | Icp 20.3 uA, on for 2.16 % of each period | 1 ps |
| bias cell | 1.45 ps | 8.1 nV/rtHz at 1 MHz, behind the 470 kohm and 10 pF filter | 0.7 ps |
| V-to-I amplifier | 0.97 ps | 8.2 nV/rtHz at 1 MHz | 1.2 ps |
| other at the input | 0.53 ps | window comparators and the idle pump | |
| total, rss | 9.26 ps | closed-loop L(1 MHz) -93.8 dBc/Hz | 5.1 ps |

The specification allows 10 ps. The input figures are each source's share of the rail current noise, referred to Vctrl through the V-to-I's DC gain of 1.458 mS. The flicker of the oscillator's own current mirrors sets the largest shares, as `jitter-fixed-current-flicker.md` explains. Within the ring, the three pull-up PMOS devices XMP1 to XMP3 give 99.3 % of the flicker at 1 MHz and the pull-down NMOS devices 0.7 %. The filter moved twice during this work, and the estimate, while it still took each node's total flicker, gave 9.03 ps with 19.0 kohm and 17.1 pF (crossing at 1.95 MHz) and 9.59 ps with 16.2 kohm and 23.9 pF (crossing at 1.70 MHz), each from `python3 bench/jitter.py --corner tt` (the first rerun with `--params` from the parameters.json that its block simulations wrote, after canlume_clkgate gained its pd and settle ports).

The ISF peaks at 3.5e12 rad/C and falls to -0.65e12 rad/C. Its mean, 1.34e12 rad/C, is 0.65 of its rms value, so the ring upconverts its flicker strongly. Each node's kicks depart from the curve of the other two nodes by 8.5 % rms at most, and the white densities of the three nodes agree within 1 %. The edge fit left a residual of 16.6 fs against shifts of up to 3.1 ps. The estimate took 97 s of CPU (its cpu_s figure), most of it in the kick transient, and the standalone run with its block simulations 231 s on one core. Keeping each device's flicker apart adds under 0.1 s.

![Phase noise at tt](../plots/phase_noise_tt.png)

## Checks

Kicks of 10 fC in place of 5 fC changed the ring's share by 1 % (4.29 ps against 4.33 ps) in two runs with a development parameter file (`bench/jitter.py --params`), so the ISF is read in its linear range. The noise decks, rerun with 32 bias points in place of 16 on the kick transient of the standalone run with the 16.2 kohm filter, gave the ring's share as 4.60 ps against 4.59 ps. Both checks were made while the estimate took each node's total flicker.

## What the estimate leaves out

- The noise of the PFD, the dividers, the clock gate and the output buffer, supply noise, and the reference.
- The ring's noise at the rail node within the cycle. The rail sources are treated as a slow current through Kvco, which holds well below the oscillation frequency.
- A device whose flicker reached two ring nodes would count as two independent sources. In the ring noise decks each ring device feeds only its drain node, so this does not arise.
- The white part of the capacitor bank's series resistance is read at the oscillation frequency alone, not at each harmonic of the ISF.
- The pump's noise is taken as stationary over the pulse, and the pump's current noise while idle (only leakage) falls in the input deck.

## Planted fault

`tests/faults/fixed_current_filter_short.patch` draws the fixed oscillator current's filter resistor at 9 um for 900 um (about 4.7 kohm for 470 kohm), so the bias filter's corner moves from under 30 kHz to about 3 MHz. The sign-off plants it in a copy of the project and reruns the row jitter, which runs the jitter bench alone. On a patched copy, `python3 bench/jitter.py --corner tt` (schematic parameters from its own block simulations) gave an estimate of 22.4 ps, with the bias cell's share at 20.2 ps against 1.45 ps in the clean design.

A fault on the phase margin was tried first: the loop filter resistor drawn at a tenth of its length gave 9.4 deg on a patched copy at tt. It is not in the sign-off, because a fault reruns its row at every corner it names, and the model bench at three corners costs about half an hour of CPU, while the jitter row runs at tt alone.
