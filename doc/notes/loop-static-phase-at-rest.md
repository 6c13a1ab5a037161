# Loop: static phase read at rest

The static phase is the mean of the fb edge minus the reference edge at the PFD's inputs with the loop at rest, positive when fb is late. The stretch row static_phase bounds its size at 20 ps, and `fb_late_ps` gives its sign. The loop bench reads it at every corner from transistor edges at rest: at tt from the whole deck's lock window with C1's remaining drift taken out, and at ss and ff from the ten-cycle run's zero-charge phase. Where the ten-cycle run also runs at tt, its figure is printed there as a second reading of the same core.

The settling run's figure is still printed (`settling_static_phase_ps`, `settling_fb_late_ps`), but it no longer sets the row. It is read over that run's last ten cycles, 1.6 us after a 1 ns reference step, on the step's slow tail where C1 still moves, and that run's fb is a behavioural edge without the divider's own slow fb edge.

## Whole deck at tt

The whole deck's lock window opens when C1 moves less than 0.1 mV over ten reference cycles. With C1 at 29 pF and a 20 uA pump, 0.1 mV in ten cycles is 0.29 fC of net pump charge a cycle, which the pump delivers about 14 ps from its zero-charge phase. The bench therefore takes that charge out of the window's mean phase.

C1's node and vctrl are read 2 ns ahead of the window's first and last reference edges, clear of the pump's pulses. The net charge over the window's n = 10 cycles is Q = C1 dV1 + Cv dVctrl, Cv being the whole capacitance on vctrl in the core (C2 and the inputs of the blocks on vctrl). The phase at zero charge is the window's mean phase less Q / (n Icp). C1 and Cv come from the filter bench of `bench/model.py`, and Icp is the mean of the up and down currents of its pump bench at the window's mean vctrl. Both benches run in the whole deck's own folder (`whole/filter`, `whole/pump`), since the whole deck runs in a thread beside the block characterisation.

## Ten-cycle run

The ten-cycle run has every block on transistors. Its reference is placed 0.3 ns after a predicted fb edge for five cycles and 0.3 ns before it for five more, so fb leads in the first cycles and lags in the rest. The placement is only a target. The reference reaches the PFD through 1 kohm and two inverters, and fb moves as the loop pulls the ring, so every cycle's phase is read from the wave as the fb edge minus the reference edge at the PFD.

Each cycle's net pump charge is read on C1 and vctrl 2 ns ahead of the earlier of its two edges, as over the whole deck's window. The bench takes the mean phase and charge of the first three cycles on each side (cycles 0 to 2 late, 5 to 7 early) and interpolates on the line through the two means to the phase at which the charge is zero. It fails when the two sides do not lie on either side of zero charge. The slope of that line is the core's charge a second of phase, printed in microamperes beside the model's Icp.

C1's steps alone do not give each cycle's charge. A pulse puts its charge on vctrl, which passes it to C1 through R with a time constant of about R Cv (18 to 22 ns), so about 40 % of it is still on vctrl at the next reading and reaches C1 over the later cycles. The first cycle from rest then reads short and the first early cycle carries part of the late ones. On the synthetic readings of `tests/test_loop.py` (29 pF, 1 pF, 19 kohm), C1's steps alone put the zero 56 ps off, while the charge on both nodes recovers it exactly. The bench prints the figure from C1's steps alone for comparison.

As a check that needs no Cv, the bench also fits C1's steps over nine cycles from rest with a share r of each cycle's charge spilling into the next (`measure.loop.spill_fit`), taking the r of least misfit. It prints that r and the zero-charge phase of the fit, and logs the r that R and Cv give.

The line through the two sides assumes one charge slope across zero phase. The pump's DC up and down currents match (16.77 uA each at 0.6 V at ss), but a charge offset at zero phase and a change of slope at zero phase give the same two side means, so the run cannot tell them apart. The side means are printed, so you can compare the charge a second of phase on each side.

## Printed figures

| Figure | Meaning |
|---|---|
| `static_phase_ps` | size of the static phase that the row reads, the whole deck's at tt and the ten-cycle run's at ss and ff |
| `fb_late_ps` | the same with its sign, positive when fb is late |
| `whole_fb_late_raw_ps` | the whole deck's mean phase over its lock window |
| `whole_drift_phase_ps` | the part of it that C1's drift over the window accounts for, Q / (n Icp) |
| `whole_rest_charge_fc` | net pump charge over the window's ten cycles |
| `whole_icp_ua` | Icp at the window's mean vctrl |
| `whole_fb_late_ps` | the whole deck's phase at zero charge |
| `cycles_late_phase_ps`, `cycles_early_phase_ps` | mean measured phase of the three cycles on each side |
| `cycles_late_charge_fc`, `cycles_early_charge_fc` | mean net charge a cycle on each side |
| `cycles_charge_gain_ua` | the core's charge a second of phase between the two sides |
| `cycles_fb_late_ps` | the ten-cycle run's zero-charge phase |
| `cycles_c1_only_fb_late_ps` | the same from C1's steps alone |
| `cycles_spill_fb_late_ps`, `cycles_spill` | zero-charge phase and spill of the fit to C1's steps alone |
| `settling_static_phase_ps`, `settling_fb_late_ps` | the settling run's last ten cycles, as before |

## Runs

The runs below are on the schematic netlists, each in a fresh folder.

| Run | Command |
|---|---|
| ss, ten-cycle and settling runs | `python3 bench/loop.py --corner ss --method split --jobs 1 --folder build/static_ss` |
| tt, whole deck | `python3 bench/loop.py --corner tt --method whole --jobs 1 --folder build/static_tt` |
| tt, ten-cycle and settling runs | `python3 bench/loop.py --corner tt --method split --jobs 1 --folder build/static_tt_split` |

The whole deck at tt took 1476 s of CPU and came to rest 1.417 us into the run. Over its lock window C1 fell 0.051 mV while vctrl rose 0.017 mV, a net -1.461 fC on 29.04 pF and 0.989 pF, and Icp was 20.33 uA at 0.599 V.

| Figure | tt, whole deck | tt, ten-cycle run | ss, ten-cycle run |
|---|---|---|---|
| mean phase over the lock window | -47.43 ps | | |
| C1's drift, Q / (n Icp) | -7.18 ps | | |
| mean phase and charge with the reference late | | -340.7 ps, -5.389 fC | -378.5 ps, -4.751 fC |
| mean phase and charge with the reference early | | +430.9 ps, +8.154 fC | +380.1 ps, +5.726 fC |
| charge a second of phase (model's Icp) | | 17.55 uA (20.33 uA) | 13.81 uA (16.77 uA) |
| zero-charge phase from C1's steps alone | | -13.81 ps | +4.82 ps |
| zero-charge phase of the spill fit, spill (from R Cv) | | -36.27 ps, 0.400 (0.372) | -36.20 ps, 0.430 (0.437) |
| phase at rest | -40.24 ps (`fb_late_ps`) | -33.63 ps (`cycles_fb_late_ps`) | -34.54 ps (`fb_late_ps`) |
| settling run's last ten cycles (`settling_fb_late_ps`) | | -17.25 ps | -2.76 ps |

The ss run was made before the spill fit was added to the bench, so its spill figures were read afterwards from that run's wave with the bench's `zero_charge()`, which gives its other figures unchanged.

At both corners fb comes early at rest, by 40.24 ps at tt and 34.54 ps at ss, so the row static_phase, at most 20 ps, is not met at either. At tt the ten-cycle run's zero-charge phase lies 6.6 ps from the whole deck's, which reads the core at rest over ten cycles without any step. C1's steps alone would have put tt at -13.81 ps and ss at +4.82 ps, while the spill fit, which needs no Cv, agrees with the charge on both nodes within 3 ps at both corners. The ff corner was not run.
