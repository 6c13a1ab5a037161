# Loop: the settling run's V-to-I on transistors

The settling run of `bench/loop.py` closes the loop at each corner with the PFD, pump, filter, bias, window comparators and the V-to-I on transistors. The V-to-I is canlume_opamp and canlume_vco_vtoi, wired as canlume_vco wires them and powered up, with the op-amp's bias from canlume_bias. Only the ring and the dividers are behavioural. A d_osc reads the V-to-I's sense node through the band's f(V) from the corner's tuning deck, and d_fdiv dividers give fb the osc-to-fb delay that the ten-cycle run measured in the core. Sense follows vctrl at DC, so the tuning table of vctrl serves for sense, and the two pre-runs take up the op-amp's offset when they move Vctrl onto the target. The deck carries the core's estimated wire loads on every node that it holds on transistors (vctrl 40 fF, fb 15 fF, the pump's switch drives, vmid and the bias lines), as the model bench's edge deck does.

vctrl's load and the V-to-I's response in the run therefore come from transistors, while the model takes c_vctrl from its filter deck and vtoi_pole from its V-to-I deck. The rows agree_peak and agree_settle compare two independent figures of each.

## The ring's rail

A source holds the ring's rail at the level that the running ring puts it at the run's Vctrl, interpolated between the three points of the model bench's rail deck (canlume_vco running in band 16), as the edge deck holds it. No bench gives the ring's load on its rail as a current against voltage, and a behavioural load would also need the fixed-current copy XMRF that shares the rail. The rail reaches the V-to-I's loop only through the drain of the copy XMRV, whose gate is the op-amp's compensated output. On the V-to-I with its earlier 25 pF gate capacitor, holding the V-to-I deck's rail at 1.0 V instead of the running ring's 0.755 V moved the pole at 0.6 V from 25.8 to 25.7 MHz at tt (note "Ten-cycle run: what one pump pulse meets on vctrl").

## What the run had before

The chain buffered vctrl into an RC at the model's vtoi_pole at the start Vctrl, and a capacitor on vctrl made the load up to the model's c_vctrl, less what the run's own blocks put there (a short AC deck, `settling_load`). An error in either figure reached the run and the model alike, so both rows passed with it.

| Part | Before | Now |
|---|---|---|
| V-to-I | buffered RC at the model's vtoi_pole | canlume_opamp and canlume_vco_vtoi |
| Oscillator's load on vctrl | capacitor, the model's c_vctrl less the run's blocks | the op-amp's input |
| Oscillator's input | the RC's output | sense |
| Wire loads | 15 fF on fb | the core's, on every node that the deck holds on transistors |
| 50 MHz ripple printed | vctrl | vctrl and sense |

## Figures

The figures come from `python3 bench/loop.py --corner ss --method split --jobs 1 --folder build/vtoi_ss` and the same command with `--corner ff --folder build/vtoi_ff`, on the schematic netlists. Each bench took 10 to 11 minutes.

| Figure | ss | ff |
|---|---|---|
| Band, settling run's start Vctrl | 28, 0.5751 V | 23, 0.5885 V |
| Rail held at | 0.7814 V | 0.7229 V |
| Model's V-to-I pole at the start Vctrl, c_vctrl | 16.0 MHz, 1.051 pF | 37.7 MHz, 0.961 pF |
| C1 from its fitted end at the step | -0.0553 mV | -0.0170 mV |
| Overshoot, run and model | 129.9, 107.7 ps | 129.6, 123.4 ps |
| Settling to 20 ps, run and model | 1010.8, 1051.9 ns | 862.1, 879.3 ns |
| peak_error_pct (agree_peak) | 17.1 | 4.8 |
| settle_error_pct (agree_settle) | 4.1 | 2.0 |
| Lock error | 4.11 ps | 1.27 ps |
| Static phase | 5.97 ps, fb late | 21.05 ps, fb early |
| Worst spur of the eleven windows | -68.0 dBc | -70.7 dBc |
| spur_window_step_db, spur_floor_dbc | 0.9 dB, -84.5 dBc | 0.5 dB, -97.1 dBc |
| vctrl at 50 MHz, spur through Kvco | 259.63 uV, -57.2 dBc | 141.24 uV, -60.8 dBc |
| sense at 50 MHz, spur through Kvco | 40.65 uV, -73.3 dBc | 46.98 uV, -70.4 dBc |
| settling_cpu_s | 213 | 221 |

Before this change, runs of the same bench on the schematic gave peak_error_pct 0.6 (ss) and 0.0 (ff) and settle_error_pct 1.4 and 0.5 with the step at 0.8 us (`loop-rest-at-step.md`), and a worst spur of -63.0 dBc (ss) and -61.1 dBc (ff) with vctrl at 362.4 and 214.2 uV (`loop-spur-windows.md`). No run of the previous deck was made beside these.

## Agreement at ss

agree_peak holds at ss with 2.9 points to spare, where the previous deck had agreed within 0.6 %. The run now overshoots 22 ps more than the model. The V-to-I lags more at the loop's frequencies than a single pole at its -3 dB frequency. The ratio of the Fourier components of sense and vctrl over the 1.6 us after the step, read from the run's wave, lags 13.7 degrees at 2.5 MHz at ss and 7.1 degrees at ff, against 8.9 and 3.8 degrees for the model's single pole. At 50 MHz sense is 17.0 dB (ss) and 11.1 dB (ff) under vctrl, against 10.3 and 4.4 dB for that pole. The model would match the run better with the V-to-I's phase at the crossover than with its -3 dB frequency, which is a change to the model bench's V-to-I deck and was not made here.

## What the rows see now

To check the change, the bench's own comparison (`loop_figures`, `rest_at_step` and `compare` of `bench/loop.py`) was replayed on each run's wave and saved parameters with the model's figures altered. With c_vctrl doubled, the model overshoots 187.0 ps (ss) and 196.9 ps (ff), and peak_error_pct is 44.0 and 51.9, so agree_peak fails. With the V-to-I pole halved it overshoots 143.2 and 136.9 ps, and peak_error_pct is 10.3 and 5.6. The rows therefore catch a c_vctrl twice too large, and a pole error only as far as it moves the overshoot past 20 %.

## Spur at ss

At ff the output's spur (-70.7 dBc) agrees within 0.3 dB with what sense's 50 MHz component gives through Kvco. At ss it is 5 dB above it (-68.0 against -73.3 dBc). Osc edges integrated from sense through the run's own f(V) table give -73.0 dBc on the same windows. The d_osc places the osc edge that comes about 1.5 ns after each reference edge 0.87 ps later than that integral, and the other edges of the period within 0.21 ps of each other. The excess is the behavioural oscillator's, not the circuit's, and the row ref_spur reads -68.0 dBc against its -35 dBc limit. If you need the circuit's spur at ss, take sense_ripple_spur_dbc. The d_osc's timing near that edge has not been traced.
