# Loop model

The model is a sampled description of the canlume loop that steps once per reference cycle. It takes every figure from block simulations of one corner, so it follows the schematic at that corner and carries no typed-in design value. `bench/model.py` makes those simulations and writes them to `parameters.json` in its run folder, and you can load that file again with `model.Parameters.from_json`.

## Parameters

`model.Parameters` holds the figures of one corner in SI units. Each one comes from a short simulation that `bench/model.py` runs through the corner's models and netlists.

| Field | Meaning | Simulation |
|---|---|---|
| freq[temp][band][point] | oscillator frequency at the osc node, before the dividers | `bench/osc_model.sp` (nine Vctrl points from 0.15 to 1.05 V) at -40, 27 and 125 °C and the corner's supply, read from its `osc_table.csv`. Every band is read at 27 °C and at the corner's own temperature. At the other temperatures the deck reads only the bands that serve a rate at either of those and three bands either side, and the others are NaN (null in the file) |
| band_codes | the band codes of freq's rows, where the table holds only some bands; empty when it holds all 32 | the loop and jitter benches, whose tables read the bands next to one rate over 0.45 to 0.75 V |
| pump_vctrl, i_up, i_dn | pump currents against Vctrl, as magnitudes | `bench/pump.sp` |
| reset_pulse | up and dn overlap at zero phase error | PFD driving the pump, real-edged ref and fb |
| late_threshold | phase error past which late or early is set | the same run, from the sampler delay |
| divider_delay | osc edge to fb edge | `bench/dividers.sp` at 900 MHz |
| r_filter, c1 | filter resistor and integrating capacitor | AC run of canlume_filter alone at 500 kHz |
| c_vctrl | every capacitance on vctrl, C2 included | AC run of canlume_core at 1 MHz, less the filter's R and C1 branch |
| c_pulse, q_edge, q_return | the capacitance that one pump pulse reaches on vctrl, the charge that the switches' edges draw from vctrl as the pulse starts, and the charge that they give back as the reset ends | the PFD into the pump with the filter, the window comparators and the V-to-I's input on vctrl, placed and wired as in canlume_core and driven by the bench, two down pulses of about 0.2 and 0.6 ns lead from rest at 0.6 V |
| vtoi_pole | the single pole that gives the V-to-I's closed-loop lag at 2 MHz, at 0.45, 0.6 and 0.75 V | AC run of the op-amp and canlume_vco_vtoi, Vctrl to ring current |
| preset_r, vmid | source resistance and voltage that drive vctrl while preset is high | AC run of the pump and window with preset high |
| trip_lo, trip_hi and their releases | window comparator trips | slow Vctrl ramp through the window |

A missing, non-numeric or misshapen field stops `from_json` with a message that names it. The preset, window and pulse figures may be NaN when only the loop dynamics are needed. A band that a table did not read is never taken from another row: `model.frequency` fails by name for a band outside band_codes, or for a band unmeasured at a temperature that the call needs.

## Open loop

`model.openloop.loop_gain(params, ratio, band, vctrl, freq)` gives T(j2πf) at the PFD as

T = Icp/2π · Z(s) · 2π Kvco / (s N) · 1/(1 + s/ωp) · exp(-s (t_div + T_ref/2)),

where Z is c_vctrl in parallel with R in series with C1, Kvco is the local slope of the measured f(V) (`model.kvco`), ωp is the V-to-I pole at that Vctrl and Icp is the mean of the up and down currents. `model.openloop.margin` returns the unity-gain frequency and the phase margin there.

## Sampled loop

`model.loop.Loop(params, ratio, band)` advances one reference cycle per `cycle()` call. In each cycle the pump runs for the phase error plus the reset overlap, with Iup(V) and Idn(V) taken at the cycle's Vctrl. The filter's two capacitors are advanced in closed form over the pulse and then over 16 sub-steps of the rest of the cycle. The V-to-I pole is advanced in closed form alongside, and the oscillator phase is summed from f(band, V, T) over those sub-steps. The divider fires at every N oscillator cycles and its edge leaves one divider delay later. While preset is high, the PFD is off and vctrl is pulled to vmid through the preset's source resistance. While pd is high, the ring stops. `cycle()` returns the fb count and the late, early, hi and lo flags that a logic bench reads.

`model.loop.pulse_dip(params, vctrl, lead)` gives vctrl's fall to its lowest point over one down pulse of the given lead and the reset overlap that follows it,

dip = (Idn · lead + q_edge) / c_pulse,

less the charge that leaves for C1 through R meanwhile. When Idn exceeds Iup, the fall goes on over the overlap. `model.loop.pulse_step(params)` gives the rise of vctrl as the reset ends,

step = q_return / c_pulse,

and `model.loop.pulse_level(params, vctrl, lead, after)` gives the fall left a given time after the fb edge, once the pulse's charge has spread over the whole node,

level = (Idn · lead + (Idn − Iup) · reset) / c_vctrl,

less the charge that has left through R by then. The edges' charge is not in the level, so the sampled loop leaves all three pulse figures out and keeps c_vctrl over the whole cycle. The pulse figures are fitted from dips at leads of about 0.2 and 0.6 ns, so use `pulse_dip` between them.

`model.loop.step_response` starts the loop in lock and delays the reference by a step. It locks at the model's own Vctrl for the rate and keeps the given vctrl - vzero, because a start even 0.1 % off frequency moves the overshoot by about 30 %.

## Limits

The PFD pairs edges as a tri-state detector does: a ref edge that comes while up is still on is ignored, and so is an extra fb edge while dn is on, so the fb count and the pull-in hold far from lock. The oscillator curve goes on straight outside the measured Vctrl points and the pump currents are held at their end values there. Random noise is not in this model, and the jitter estimate is in `model/noise.py` and `bench/jitter.py`.
