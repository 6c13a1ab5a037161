# Model: the ends of the pump and tuning tables

The loop model takes the pump currents and f(V) only from measured points. The pump's table came from a DC sweep of Vctrl from 0.40 to 0.82 V, and the tuning table from the five-point deck at 0.45 to 0.75 V. Past those ends the model went on in straight lines, f(V) with its end slope and the pump at its end currents. The hold-mode drift ramps to 125 C took Vctrl to 0.352 V (ss), 0.359 V (tt) and 0.394 V (ff), and the ramp to -40 C at ff took it to 0.781 V. drift_hold was therefore judged on an extension that no block simulation backed. These figures come from the model bench's logic rows on the earlier plant files (`logic.model_rows` on `tests/cases/plant_CORNER.json`, model).

## Pump table

`bench/pump.sp` now sweeps Vctrl from 50 mV above ground to 50 mV below the supply in 10 mV steps. The sweep's top end is read from the supply at the operating point, so it follows the condition's vdd. Both currents stay within 0.2 % of their value at 0.6 V from 0.15 V to 0.80 V. They fall where the mirrors leave saturation, as the table shows (schematic, `python3 bench/rundeck.py bench/pump.sp --corner CORNER`).

| Corner | Up, down at 0.05 V | Up, down at 0.6 V | Up, down at 50 mV below vdd |
|---|---|---|---|
| tt, 1.2 V, 27 C | 20.34, 19.24 uA | 20.33, 20.33 uA | 11.06, 11.05 uA |
| ss, 1.14 V, 125 C | 16.78, 15.98 uA | 16.77, 16.77 uA | 8.33, 8.22 uA |
| ff, 1.26 V, -40 C | 24.56, 23.50 uA | 24.54, 24.54 uA | 14.23, 14.24 uA |

pump_mismatch and mismatch_ladder_pct read the same points as before, and give the same figures to the last digit at tt and ss (0.0061 % and 0.0260 %).

## Tuning table

The model deck now reads all 32 bands at 0.3, 0.45, 0.525, 0.6, 0.675, 0.75 and 0.825 V. The step from 0.3 V to 0.45 V is twice the others, so the deck waits 120 ns after it, where it waits 80 ns after each 75 mV step. No reading at the five old points differs from the earlier tt table by more than 0.064 %, and the median difference is 0.013 %, the same at 0.45 V as at the other points. The range and overlap that the deck prints are still taken at 0.45 and 0.75 V.

The extra points cost 41 % more CPU. At tt, 1.2 V and 27 C the deck took 149.5 s against 105.6 s for the five-point deck, run side by side on this machine. The deck runs fifteen times in a CI run. At this machine's 44 s a run the two points add about 11 minutes of CPU in all, and at the 190 to 283 s a deck recorded in an earlier CI run (`vco-model-deck-cost.md`) up to 29 minutes.

## Interpolation

A single polynomial through seven points can wiggle between them, so f(V) is now a not-a-knot cubic spline through the measured points, and it holds its end value outside them, with zero slope. With three points the spline is the parabola through them. The spline is linear in the data, so the logic plant blends its fitted coefficients between the table's temperatures and gets the model's own curve. At band 26 and 0.61 V the spline and the old quartic on the five inner points differ by 0.8 ppm in frequency and 0.02 % in slope.

The settling run's behavioural oscillator is built from the same spline, sampled at 12.5 mV or closer across the table and held at its end values out to 0 V and the supply. The d_osc model is written into the deck, since the number of its points follows the table.

## Model figures at tt

`python3 bench/model.py --corner tt` on the new tables (model, schematic parameters) gives the README's figures except for the phase margin. The least margin sits at 700 MHz, band 23, at the 0.45 V window end, where the old quartic took its end slope from points on one side only. With the 0.3 V point the spline gives 517.0 MHz/V there against the quartic's 508.0 MHz/V, so the margin falls by 0.3 deg.

| Figure | Earlier run | New tables |
|---|---|---|
| bandwidth, least and most | 1.81, 2.15 MHz | 1.807, 2.144 MHz |
| phase_margin | 54.9 deg | 54.62 deg |
| Kvco at 900 MHz, band 26 | 601 MHz/V | 601.1 MHz/V |
| jitter | 9.10 ps | 9.098 ps |
| lock_time | 12.14 us | 12.140 us |
| drift_track, drift_hold losses | 0, 0 | 0, 0 |
| Vctrl at the end of the hold ramp to 125 C | 0.359 V | 0.358 V |
| CPU of the model bench with its logic rows | 647 s (CI run) | 662 s |

The hold ramp to 125 C now ends inside the tuning table, 58 mV above its 0.3 V end, so drift_hold at tt is judged on measured points.

The model rows on the regenerated plant files of ss and ff (`logic.model_rows`, model) give 0 losses in every ramp, lock within 12.1 us (ss) and 12.2 us (ff), and hold-ramp ends at 0.351 V (ss, 125 C), 0.394 V (ff, 125 C) and 0.781 V (ff, -40 C), each inside the measured points.
