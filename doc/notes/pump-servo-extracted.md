# Charge pump: servo loop margin on the extracted pump

The replica servo of canlume_pump holds the replica drain rep at vctrl. Its amplifier XSERVO, a canlume_opamp_drawn, drives the down-mirror gate net vgn and is compensated by XRZ and XCC from vgn to rep. You measure its loop on the extracted layout with `make servo-extracted CORNER=tt` (or `ss`, `ff`). The target draws the pump, extracts it with `signoff extract` and runs `bench/pump_servo_extracted.py` twice, once on the extracted netlist and once on the schematic pump flattened with the extraction's net names. Each corner takes about 40 s of CPU on one core. The bench is not part of CI and has no sign-off row.

## Method

The whole pump cell is simulated with the schematic bias cell, both switch pairs off and preset low, so the servo's inverting input sits behind the sense resistor XRS as it does in the chip. The loop is opened at vgn by the Tian probe of the servo design bench (`bench/pump_servo.sp`), and both injections run from 1 kHz to 2 GHz at Vctrl 0.40, 0.45, 0.60, 0.75 and 0.82 V, at each corner's own supply, temperature and passive models.

The net vgn is split in two. The amplifier side holds the channels of the servo's output devices (eight XMP6 and two XMN4 fingers), its pole capacitor XC1 and the 12 wiring capacitors from vgn to the amplifier's inner nets (10.8 fF in all). The mirror side holds the twelve gate fingers of XMN1 and XMN1R, the nulling resistor XRZ with XCC behind it and the other 16 wiring capacitors (60.5 fF, of which 43.5 fF go to ground). The capacitors to the amplifier's inputs rep and vsense stay on the mirror side, since they return the output to the input as the Miller path does.

The split was checked by three runs by hand on copies of the script's opened netlists:

- Moving XC1 and the 43.5 fF to ground across the break changed no figure at tt, as a shunt at the break node should not.
- Moving the 12 capacitors to the amplifier's inner nets to the mirror side moved the margin by 0.02 deg at most at tt.
- With XRS replaced by a short, the flattened schematic gave the figures of `make servo` within 0.01 deg and 0.01 MHz at all three corners and five levels.

## Results

The schematic and extracted columns come from `make servo-extracted` at each corner. The column of the design bench comes from `make servo` on the schematic. The gain margin is read where the loop phase reaches -180 deg.

| Corner | Vctrl (V) | PM, `make servo` (deg) | PM, schematic (deg) | PM, extracted (deg) | Crossover, schematic (MHz) | Crossover, extracted (MHz) | GM, schematic (dB) | GM, extracted (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.40 | 82.5 | 78.7 | 75.4 | 3.65 | 3.61 | 19.1 | 17.9 |
| tt | 0.45 | 82.2 | 78.2 | 74.7 | 3.76 | 3.71 | 18.9 | 17.7 |
| tt | 0.60 | 81.1 | 76.3 | 72.5 | 4.02 | 3.95 | 18.1 | 16.9 |
| tt | 0.75 | 80.0 | 74.5 | 70.3 | 4.14 | 4.05 | 17.9 | 16.6 |
| tt | 0.82 | 79.3 | 73.8 | 69.4 | 4.06 | 3.97 | 17.9 | 16.5 |
| ss | 0.40 | 74.3 | 72.3 | 69.5 | 1.94 | 1.93 | 22.6 | 20.5 |
| ss | 0.45 | 74.0 | 71.8 | 68.8 | 1.98 | 1.97 | 22.4 | 20.2 |
| ss | 0.60 | 73.2 | 70.5 | 67.2 | 2.06 | 2.04 | 22.1 | 19.6 |
| ss | 0.75 | 72.3 | 69.3 | 65.6 | 2.05 | 2.03 | 21.8 | 19.0 |
| ss | 0.82 | 71.6 | 68.6 | 64.8 | 1.95 | 1.92 | 21.4 | 18.3 |
| ff | 0.40 | 85.4 | 79.5 | 75.7 | 7.43 | 7.24 | 14.2 | 13.3 |
| ff | 0.45 | 84.5 | 78.6 | 74.6 | 7.69 | 7.48 | 14.0 | 13.0 |
| ff | 0.60 | 81.2 | 75.5 | 71.4 | 8.33 | 8.06 | 13.2 | 12.2 |
| ff | 0.75 | 78.0 | 72.8 | 68.5 | 8.64 | 8.31 | 12.9 | 11.9 |
| ff | 0.82 | 76.7 | 72.0 | 67.5 | 8.62 | 8.28 | 12.8 | 11.8 |

Every margin on the extracted pump is above the pump's 60 deg servo budget. The lowest phase margin is 64.8 deg at ss and Vctrl 0.82 V, and the lowest gain margin is 11.8 dB at ff and 0.82 V. The layout costs 2.8 to 4.5 deg against the schematic, most at the top of the Vctrl range, and it lowers the crossover by 1 to 4 %.

## Where the layout's margin goes

At ss and Vctrl 0.82 V, copies of the opened extracted netlist were run by hand with the wiring capacitors of one group of nets deleted. A capacitor between two groups leaves with either of them, so the shares overlap.

| Wiring deleted | PM (deg) | Given back (deg) |
|---|---|---|
| none | 64.8 | |
| all | 68.1 | 3.3 |
| the amplifier's inner nets | 66.8 | 2.0 |
| rep and vsense | 66.0 | 1.1 |
| the core's nets | 65.2 | 0.4 |
| vgn | 65.1 | 0.3 |

The devices as drawn, with no wiring at all, give 68.1 deg against 68.6 deg on the schematic. As on the op-amp drawn alone (Op-amp layout: phase margin lost to fold-node straps), most of the loss is wiring on the amplifier's own nodes.

## The design bench left out the sense resistor

`make servo` drove the servo's inverting input from vctrl directly, without the XRS that the cell puts between vctrl and vsense, so it read 2.0 to 5.9 deg more margin than the cell's own schematic (79.3 against 73.8 deg at tt and 71.6 against 68.6 deg at ss, Vctrl 0.82 V). The bench now senses vctrl through XRS and feeds the dump buffer from the sense node, as the cell does. `make servo CORNER=tt` then gives 76.3, 74.5 and 73.8 deg at 0.60, 0.75 and 0.82 V, and `make servo CORNER=ss` 70.5, 69.3 and 68.6 deg, the whole cell's schematic figures above to the printed digit. Its first figure, named dc_gain_db before, is the loop gain at 1 kHz and is now printed as gain_1khz_db.

## At the crossings

The crossings of `make crossings` run the servo bench on the schematic only. You repeat them on the extracted pump with `python3 bench/pump_servo_extracted.py --crossing slow_bcs --crossing hot_fast_low` (add `--schematic` for the flattened schematic, and `--crossing cold_slow --crossing fast_wcs` for the other two), after `make gds` and `signoff extract -j 1 signoff/canlume_pump.toml canlume_pump`. The schematic figures agree with the servo rows of the crossings page to within 0.15 deg.

| Crossing | Vctrl (V) | PM, schematic (deg) | PM, extracted (deg) | GM, schematic (dB) | GM, extracted (dB) |
|---|---|---|---|---|---|
| slow_bcs (ss, 1.14 V, 125 C, bcs) | 0.60 | 63.4 | 59.5 | 17.2 | 15.2 |
| slow_bcs | 0.75 | 61.8 | 57.5 | 16.4 | 14.4 |
| slow_bcs | 0.82 | 61.2 | 56.8 | 16.1 | 14.1 |
| hot_fast_low (ff, 1.14 V, 125 C, typ) | 0.60 | 65.2 | 61.5 | 19.6 | 17.2 |
| hot_fast_low | 0.75 | 63.9 | 59.9 | 19.5 | 16.9 |
| hot_fast_low | 0.82 | 62.8 | 58.7 | 19.3 | 16.5 |
| cold_slow (ss, 1.14 V, -40 C, typ) | 0.82 | 80.3 | 75.7 | 18.0 | 16.8 |
| fast_wcs (ff, 1.26 V, -40 C, wcs) | 0.82 | 80.7 | 76.5 | 13.3 | 12.3 |

The two hot crossings at 1.14 V leave only 1.2 to 2.8 deg above the 60 deg budget on the schematic, and the layout takes 3.7 to 4.4 deg there, so the extracted pump misses the budget from Vctrl 0.60 V up at slow_bcs and from 0.75 V up at hot_fast_low. The worst figure is 56.8 deg at slow_bcs and 0.82 V. The ss sign-off corner differs from slow_bcs only in its wcs passives. There the extracted crossover at 0.82 V is 1.92 MHz against 2.60 MHz at slow_bcs, and the margin is 64.8 deg. The block was not changed here.
