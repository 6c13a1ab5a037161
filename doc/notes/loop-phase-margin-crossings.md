# Loop: phase margin at the supply and temperature crossings

The phase margin row binds at every crossing of 1.14 and 1.26 V with -40, 27 and 125 C, and the model bench ran only at the three sign-off corners. The model bench now takes `--margin-only`, which runs the blocks that the open loop reads, and the sign-off runs it at ss with 1.26 V and -40 C (rows phase_margin_crossing, bandwidth_low_crossing and bandwidth_high_crossing). It reads every band at the crossing's temperature and, at 27 and 125 C, only the bands that serve a rate at the crossing, whose lock points set each band's reach. `make margin-crossings` runs all eighteen crossings of tt, ss and ff on the extracted pump and writes `doc/margin_crossings.md`.

## Fault

On the extracted pump four crossings missed 50 deg (`python3 bench/margin_crossings.py --workers 6` on commit 065c73a with the bench of this change, model, extracted pump):

| Transistors, passives | Supply, temperature | Least margin | Where | Highest crossover |
|---|---|---|---|---|
| ss, wcs | 1.26 V, -40 C | 47.89 deg | 600 MHz, band 26, 0.45 V | 2.545 MHz |
| ss, wcs | 1.14 V, -40 C | 48.21 deg | 800 MHz, band 31, 0.45 V | 2.394 MHz |
| ss, wcs | 1.26 V, 27 C | 49.41 deg | 800 MHz, band 29, 0.45 V | 2.255 MHz |
| tt, typ | 1.26 V, -40 C | 49.68 deg | 700 MHz, band 25, 0.45 V | 2.514 MHz |

The three sign-off corners gave 51.36 to 51.87 deg in the same run.

## Cause

The crossover follows Icp x R x Kvco / N. Icp x R follows the supply, and at 1.26 V and -40 C Kvco is largest in the bands that lock near the bottom of the window, so the crossover reaches 2.5 MHz. At that frequency the open loop at ss, 1.26 V and -40 C loses 18 deg to the pole of R with the load on vctrl, 9.6 deg to the sampling and divider delays, and 9.2 deg to the V-to-I, whose lag at 2 MHz matched a single pole at 15.8 MHz.

The model's parameters at that crossing, each changed alone, gave these least margins (model, extracted pump):

| Change | Least margin | Bandwidth |
|---|---|---|
| none | 47.89 deg | 2.07 to 2.55 MHz |
| V-to-I pole 1.5 times higher | 50.72 deg | 2.07 to 2.56 MHz |
| V-to-I pole 1.8 times higher | 51.70 deg | 2.08 to 2.56 MHz |
| load on vctrl 0.8 times (or R 0.8 times with Icp and C1 1.25 times) | 50.65 deg | 2.10 to 2.60 MHz |
| Icp 0.9 times | 50.55 deg | 1.88 to 2.32 MHz |
| C1 1.2 times | 48.61 deg | 2.07 to 2.55 MHz |

A lower Icp or R lowers the crossover, which lets more of the oscillator's noise through, and the jitter estimate at tt stood at 9.52 ps against 10 ps (note "Loop: phase margin with the V-to-I pole" found the same trade for R). The load on vctrl is mostly the input pairs of the V-to-I's op-amp and of the drawn pump's two op-amps, so it cannot fall by a fifth without a new pump layout. The V-to-I was the lever that costs no bandwidth.

## Fix

The V-to-I's compensation became a 13.5 pF gate capacitor in series with 160 ohm, and the oscillator's op-amp copy got a faster output mirror, which halves the V-to-I's lag at 2 MHz at every corner and crossing while its own loop keeps at least 62.9 deg (note "VCO: V-to-I bandwidth for the loop's phase margin"). The filter, the pump and its layout are unchanged.

Every crossing now meets the row, with the least margin 52.58 deg at ss, 1.26 V and -40 C and the bandwidth between 1.40 and 2.54 MHz (`make margin-crossings` on this change, model, extracted pump, `doc/margin_crossings.md`). The jitter estimate at tt fell from 9.48 to 9.06 ps on the schematic (`make jitter CORNER=tt` before and after), because the faster V-to-I lowers the peaking of the loop's noise transfer.

## Repairs met on the way

The model bench's filter deck found no operating point of the whole core at ss, 1.26 V and -40 C ("Timestep too small", node pd). It now leaves out the dividers, the clock gate and the output buffer, which load no part of vctrl, and ties their outputs down. At that crossing it gives R 20.73 kohm, C1 31.93 pF and 1.016 pF on vctrl, and at ss and ff the figures that the whole core gave before (21.4 and 17.0 kohm, 1.09 and 1.01 pF on vctrl).

With the new V-to-I, the drift rows at ff read 2 losses (`signoff sim signoff/canlume.toml model --corner ff`, extracted pump). The loop had settled with fb 0.02 ps late, and the ramp to 125 C moved fb through the reference edge. The model counted the fb edge that arrived 0.4 fs before the reference edge in both cycles, because each cycle's count started from the ring's frequency at the cycle's start while the last cycle's count ended on the ring's path through the cycle. The plant then drove an extra fb edge and the logic saw a slip. Each cycle's count now starts where the last one ended, and the same parameters give no loss in either mode (`tests/test_model.py` holds the case).

The oscillator table's 1.05 V point at 125 C is read before the V-to-I has settled there, which moved the bandwidth at 0.75 V with the change. That item stands in the pending list as osc_model_end_point.
