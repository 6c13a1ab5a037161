# VCO: V-to-I bandwidth for the loop's phase margin

The V-to-I loop (canlume_opamp, PMOS XMV, 3 kohm Rv) is compensated on the op-amp's output, the gate of XMV and XMRV, by a 13.5 pF PMOS gate capacitor (XMCG, 40 fingers of 10 um by 3 um) in series with a 160 ohm rppd resistor (XRZ). The pair places a zero near 70 MHz, against the op-amp's next poles and the sense node. The output mirror of the oscillator's op-amp copy (XMN5, XMN6) is 4 um by 1 um, so its pole sits higher than before. The loop crosses over at 15 to 45 MHz over the corners and Vctrl 0.40 to 0.82 V, with at least 62.9 deg of phase margin and 8.8 dB of gain margin. XMV, XMRV and XRV are unchanged, so the DC transfer, the tuning curves and Kvco stay as they were.

## Fault

The loop model's phase margin at ss transistors, wcs passives, 1.26 V and -40 C was 48.5 deg against the 50 deg row, with its least case at 600 MHz, band 26, Vctrl 0.45 V and a crossover up to 2.56 MHz (`python3 bench/model.py --corner ss --vdd 1.26 --temp -40 --margin-only`, schematic). The model takes the V-to-I as the single pole with the V-to-I's lag at 2 MHz (Model: the V-to-I's lag at the loop's crossover). That pole was 15.8 MHz at 0.45 V there, so the V-to-I cost about 9 deg at the crossover. The loop bandwidth could not be lowered instead, because the jitter estimate at tt is within 0.5 ps of its limit.

## Cause

The gate capacitor was sized for 60 deg of margin in the V-to-I loop at ff, so the loop crossed over at only 8 to 22 MHz. Beyond the dominant pole the loop has three further lags of similar size: the op-amp's output mirror (two 8 um by 2 um sinks on the mirror node at 11 uA), the PMOS folding cascode (5 uA), and the sense node (Rv against about 0.45 pF of the op-amp's inverting input). At ff, 0.82 V and 40 MHz the op-amp lagged 36 deg beyond its dominant pole and the sense node 17.5 deg. A smaller capacitor alone therefore could not raise the crossover without losing the margin.

The 45 um channel of the old XMCG was also not a capacitor at the loop's frequencies. With the kit's non-quasi-static model (rfmode=1) it showed about 2.5 kohm of channel resistance, and its capacitance fell from 32 pF at 100 kHz to 12.9 pF at 10 MHz (tt, 0.6 V across the gate). The default model (rfmode=0) leaves this out. With rfmode=1 on XMCG, bench/vtoi_loop.sp gave the old loop 40.0 deg of margin at ff, 1.26 V, -40 C with wcs passives and 0.82 V, and 5 dB of peaking in the V-to-I's response at ff and 0.75 V.

## Fix

| Device | Before | After | Reason |
|---|---|---|---|
| XMCG | w=60u l=45u ng=6, about 25 pF | w=400u l=3u ng=40, about 13.5 pF | halves the lag at 2 MHz, and 3 um fingers keep the channel resistance near 50 ohm with rfmode=1 |
| XRZ | none | rppd w=10u l=6u, 160 ohm, in series with XMCG | zero near 70 MHz, which returns the phase lost to the op-amp's next poles and the sense node |
| XMN5, XMN6 (canlume_opamp only) | w=8u l=2u ng=2 | w=4u l=1u ng=1 | a quarter of the mirror's gate area, which cuts the op-amp's lag at 40 MHz (ff, 0.82 V) from 36 to 28 deg |

The pump's copy, canlume_opamp_drawn, keeps the 8 um by 2 um sinks, so the two copies now differ in XMN5 and XMN6.

The zero moves with rppd and with the gate capacitance of XMCG, and the margin is least at ff with wcs rppd. A longer XRZ raises the margin up to a length of about 7 um, but it lowers the gain margin and brings peaking into the V-to-I's response, so 6 um leaves room for the capacitor's own channel resistance.

A larger share of current in the op-amp's folding cascodes was tried first. With XMP3 and XMP4 at 40 uA (w=48u), the cascodes at 10 uA and the cascode bias replica XMB4 narrowed to match, the op-amp's lag at 40 MHz fell from 36 to 29 deg, but the op-amp bench's gain fell by 3.4 to 4.4 dB at tt and its noise rose 4.5 %. The folding sources already run with about 0.19 V across them against a saturation voltage of 0.20 V (tt), so more current takes them further into triode, and the gain follows their output resistance.

## Results

All figures come from the schematic. The V-to-I figures are from `python3 bench/rundeck.py bench/vtoi_loop.sp --corner CORNER [--vdd V --temp T --res R --cap C] --param rail_dc=RAIL --param rail_slope=SLOPE`, once on the cell before the change and once after, with the rail held on the running ring's level as the model bench's rail deck read it before the change. The op-amp figures are from `python3 bench/rundeck.py bench/opamp.sp` at the same conditions. Each cell gives the figure before and after the change.

The lag of the ring current at 2 MHz and its single-pole equivalent (2 MHz over the tangent of the lag) follow. The model bench's own V-to-I deck gives the same poles to within 0.1 MHz.

| Condition | Rail at 0.6 V, slope | 0.45 V | 0.6 V | 0.75 V |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.755 V, 0.105 V/V | 7.92 / 3.86 deg (14.4 / 29.6 MHz) | 6.94 / 3.34 deg (16.4 / 34.3 MHz) | 6.91 / 3.32 deg (16.5 / 34.5 MHz) |
| ss, 1.14 V, 125 C, wcs | 0.783 V, 0.091 V/V | 11.19 / 5.63 deg (10.1 / 20.3 MHz) | 10.17 / 5.07 deg (11.2 / 22.5 MHz) | 11.00 / 5.52 deg (10.3 / 20.7 MHz) |
| ff, 1.26 V, -40 C, bcs | 0.724 V, 0.122 V/V | 5.77 / 2.72 deg (19.8 / 42.1 MHz) | 4.95 / 2.30 deg (23.1 / 49.8 MHz) | 4.63 / 2.14 deg (24.7 / 53.6 MHz) |
| ss, 1.26 V, -40 C, wcs | 0.809 V, 0.111 V/V | 7.20 / 3.51 deg (15.8 / 32.6 MHz) | 6.06 / 2.90 deg (18.8 / 39.4 MHz) | 5.72 / 2.72 deg (20.0 / 42.1 MHz) |
| ss, 1.14 V, -40 C, wcs | 0.798 V, 0.086 V/V | 7.82 / 3.83 deg (14.6 / 29.9 MHz) | 6.80 / 3.29 deg (16.8 / 34.8 MHz) | 7.55 / 3.68 deg (15.1 / 31.1 MHz) |
| ff, 1.14 V, 125 C, bcs | 0.691 V, 0.107 V/V | 9.27 / 4.54 deg (12.3 / 25.2 MHz) | 8.45 / 4.11 deg (13.5 / 27.8 MHz) | 8.90 / 4.34 deg (12.8 / 26.4 MHz) |
| ff, 1.14 V, 125 C, typ | 0.671 V, 0.103 V/V | 9.70 / 4.79 deg (11.7 / 23.9 MHz) | 8.80 / 4.31 deg (12.9 / 26.5 MHz) | 9.18 / 4.50 deg (12.4 / 25.4 MHz) |
| tt, 1.26 V, -40 C | 0.767 V, 0.119 V/V | 6.42 / 3.07 deg (17.8 / 37.2 MHz) | 5.46 / 2.57 deg (20.9 / 44.5 MHz) | 5.11 / 2.39 deg (22.4 / 48.0 MHz) |
| tt, 1.14 V, 125 C | 0.737 V, 0.100 V/V | 10.20 / 5.07 deg (11.1 / 22.6 MHz) | 9.29 / 4.58 deg (12.2 / 25.0 MHz) | 9.90 / 4.89 deg (11.5 / 23.4 MHz) |

The lag falls to between 0.46 and 0.51 of its old value at every condition and Vctrl from 0.40 to 0.82 V. The largest ratio is 0.51 at ss, 1.14 V, 125 C and 0.82 V.

The -3 dB frequency of the same response:

| Condition | 0.45 V | 0.6 V | 0.75 V |
|---|---|---|---|
| tt, 1.2 V, 27 C | 20.8 / 43.2 MHz | 25.8 / 60.8 MHz | 26.5 / 64.8 MHz |
| ss, 1.14 V, 125 C, wcs | 14.0 / 27.9 MHz | 16.4 / 33.8 MHz | 15.0 / 30.3 MHz |
| ff, 1.26 V, -40 C, bcs | 30.5 / 79.9 MHz | 38.3 / 115.2 MHz | 42.1 / 123.3 MHz |
| ss, 1.26 V, -40 C, wcs | 23.1 / 50.2 MHz | 30.2 / 81.6 MHz | 33.1 / 90.4 MHz |
| ss, 1.14 V, -40 C, wcs | 21.1 / 44.2 MHz | 26.5 / 65.2 MHz | 24.3 / 58.1 MHz |
| ff, 1.14 V, 125 C, bcs | 17.6 / 36.1 MHz | 20.1 / 41.9 MHz | 18.9 / 38.9 MHz |
| ff, 1.14 V, 125 C, typ | 16.8 / 34.3 MHz | 19.4 / 40.1 MHz | 18.4 / 37.7 MHz |
| tt, 1.26 V, -40 C | 26.7 / 63.3 MHz | 34.1 / 98.5 MHz | 37.7 / 107.2 MHz |
| tt, 1.14 V, 125 C | 15.7 / 31.9 MHz | 18.1 / 37.5 MHz | 16.8 / 34.2 MHz |

The V-to-I loop's own phase margin and crossover, and its least gain margin over the five Vctrl points, are below. The last three rows are crossings of the block benches.

| Condition | 0.40 V | 0.6 V | 0.82 V | Gain margin |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 72.9 / 74.7 deg, 12.4 / 24.3 MHz | 68.1 / 69.8 deg, 14.9 / 29.7 MHz | 66.7 / 67.8 deg, 13.6 / 27.1 MHz | 14.8 / 11.5 dB |
| ss, 1.14 V, 125 C, wcs | 74.8 / 75.1 deg, 8.8 / 16.9 MHz | 70.4 / 70.0 deg, 10.3 / 19.6 MHz | 71.8 / 71.2 deg, 8.1 / 15.2 MHz | 18.1 / 15.5 dB |
| ff, 1.26 V, -40 C, bcs | 70.2 / 73.2 deg, 16.7 / 34.1 MHz | 64.6 / 67.1 deg, 20.5 / 42.6 MHz | 61.5 / 63.3 deg, 21.0 / 43.8 MHz | 12.7 / 9.0 dB |
| ss, 1.26 V, -40 C, wcs | 73.1 / 75.9 deg, 12.9 / 25.4 MHz | 66.4 / 68.8 deg, 16.8 / 33.7 MHz | 63.4 / 65.0 deg, 16.4 / 33.0 MHz | 13.4 / 10.0 dB |
| ss, 1.14 V, -40 C, wcs | 73.5 / 75.8 deg, 12.0 / 23.5 MHz | 67.2 / 69.0 deg, 15.0 / 29.7 MHz | 67.1 / 68.4 deg, 12.5 / 24.7 MHz | 14.8 / 11.4 dB |
| ff, 1.14 V, 125 C, bcs | 72.7 / 72.2 deg, 10.8 / 20.9 MHz | 69.0 / 68.2 deg, 12.3 / 23.9 MHz | 71.2 / 70.7 deg, 10.0 / 19.3 MHz | 18.1 / 15.9 dB |
| ff, 1.14 V, 125 C, typ | 72.5 / 72.1 deg, 10.3 / 19.8 MHz | 68.8 / 68.2 deg, 11.8 / 22.7 MHz | 70.5 / 70.3 deg, 9.8 / 18.8 MHz | 18.0 / 15.8 dB |
| tt, 1.26 V, -40 C | 71.3 / 74.2 deg, 14.9 / 29.8 MHz | 65.4 / 68.0 deg, 18.6 / 38.0 MHz | 62.3 / 64.0 deg, 18.7 / 38.4 MHz | 13.0 / 9.5 dB |
| tt, 1.14 V, 125 C | 73.6 / 73.5 deg, 9.8 / 18.8 MHz | 69.7 / 69.0 deg, 11.2 / 21.6 MHz | 71.5 / 71.0 deg, 9.0 / 17.1 MHz | 18.2 / 15.9 dB |
| ff, 1.26 V, -40 C, wcs | 70.0 / 73.4 deg, 15.0 / 30.3 MHz | 64.3 / 67.1 deg, 18.5 / 38.3 MHz | 60.8 / 62.9 deg, 19.3 / 40.3 MHz | 12.6 / 8.8 dB |
| ss, 1.14 V, 125 C, bcs | 75.5 / 75.6 deg, 9.6 / 18.7 MHz | 70.6 / 69.5 deg, 11.2 / 21.7 MHz | 72.9 / 71.9 deg, 8.4 / 16.2 MHz | 18.3 / 16.0 dB |
| ss, 1.14 V, -40 C, typ | 73.7 / 76.0 deg, 12.6 / 24.8 MHz | 67.2 / 68.8 deg, 15.8 / 31.5 MHz | 67.4 / 68.5 deg, 13.1 / 26.0 MHz | 14.7 / 11.3 dB |

With rfmode=1 on the new XMCG the least margin is 65.4 deg and the least gain margin 7.7 dB (ff, 1.26 V, -40 C, wcs, 0.82 V), the lag ratio stays at or below 0.52, and the response peaks by at most 0.8 dB.

The capacitance on vctrl, the V-to-I's noise referred to vctrl, and the op-amp's supply current:

| Condition | vctrl capacitance, 0.40 to 0.82 V | Noise at 1 MHz, 0.6 V | Noise at 10 MHz, 0.6 V | Op-amp supply, 0.6 V |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 257 to 288 / 256 to 288 fF | 35.0 / 35.0 nV/rtHz | 25.0 / 24.3 nV/rtHz | 99.0 / 99.0 uA |
| ss, 1.14 V, 125 C, wcs | 269 to 296 / 267 to 294 fF | 39.0 / 38.8 nV/rtHz | 30.0 / 28.5 nV/rtHz | 105.2 / 105.2 uA |
| ff, 1.26 V, -40 C, bcs | 253 to 277 / 252 to 276 fF | 31.3 / 31.3 nV/rtHz | 21.4 / 21.0 nV/rtHz | 100.6 / 100.6 uA |
| ss, 1.26 V, -40 C, wcs | 245 to 276 / 245 to 276 fF | 35.4 / 35.4 nV/rtHz | 24.5 / 24.0 nV/rtHz | 74.2 / 74.2 uA |
| ss, 1.14 V, -40 C, wcs | 252 to 276 / 251 to 275 fF | 34.9 / 34.9 nV/rtHz | 24.4 / 23.7 nV/rtHz | 66.8 / 66.8 uA |
| ff, 1.14 V, 125 C, bcs | 276 to 310 / 275 to 308 fF | 35.0 / 34.9 nV/rtHz | 26.2 / 25.2 nV/rtHz | 143.3 / 143.3 uA |
| ff, 1.14 V, 125 C, typ | 274 to 306 / 273 to 304 fF | 36.6 / 36.5 nV/rtHz | 28.0 / 26.8 nV/rtHz | 127.8 / 127.8 uA |
| tt, 1.26 V, -40 C | 249 to 278 / 248 to 278 fF | 33.3 / 33.3 nV/rtHz | 22.9 / 22.5 nV/rtHz | 86.3 / 86.3 uA |
| tt, 1.14 V, 125 C | 272 to 303 / 270 to 301 fF | 37.0 / 36.9 nV/rtHz | 28.1 / 26.9 nV/rtHz | 122.3 / 122.3 uA |

XMCG and XRZ draw no current and the mirror's current is set by the folding branches, so the supply current is unchanged at every condition. The op-amp bench gives:

| Condition | Gain at CM 0.4, 0.6, 0.8 V | Noise at 1 MHz | Largest follower error | Margin into 1 pF |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 63.4, 65.4, 63.6 / 62.2, 64.4, 63.1 dB | 8.15 / 8.37 nV/rtHz | 0.26 / 0.26 mV | 66.7 / 71.7 deg |
| ss, 1.14 V, 125 C, wcs | 52.6, 62.5, 44.1 / 51.0, 61.5, 44.0 dB | 11.16 / 11.39 nV/rtHz | 0.99 / 0.96 mV | 69.3 / 73.7 deg |
| ff, 1.26 V, -40 C, bcs | 65.1, 67.2, 67.1 / 64.0, 66.4, 66.5 dB | 6.22 / 6.41 nV/rtHz | 0.18 / 0.19 mV | 62.7 / 68.2 deg |
| ss, 1.26 V, -40 C, wcs | 61.8, 66.0, 66.5 / 60.9, 65.2, 66.0 dB | 6.55 / 6.78 nV/rtHz | 0.16 / 0.17 mV | 68.2 / 72.5 deg |
| ss, 1.14 V, -40 C, wcs | 61.7, 65.8, 64.0 / 60.8, 65.1, 63.8 dB | 6.60 / 6.78 nV/rtHz | 0.17 / 0.18 mV | 67.2 / 71.9 deg |
| ff, 1.14 V, 125 C, bcs | 54.3, 62.9, 42.4 / 52.8, 62.0, 42.4 dB | 10.73 / 10.94 nV/rtHz | 1.40 / 1.45 mV | 65.2 / 69.8 deg |
| ff, 1.14 V, 125 C, typ | 54.3, 62.9, 42.4 / 52.8, 62.0, 42.4 dB | 10.73 / 10.94 nV/rtHz | 1.40 / 1.45 mV | 66.8 / 71.2 deg |
| tt, 1.26 V, -40 C | 64.0, 66.6, 66.8 / 63.0, 65.8, 66.3 dB | 6.39 / 6.59 nV/rtHz | 0.17 / 0.18 mV | 65.6 / 70.5 deg |
| tt, 1.14 V, 125 C | 53.4, 62.7, 43.1 / 51.9, 61.7, 43.1 dB | 10.95 / 11.17 nV/rtHz | 1.18 / 1.19 mV | 67.3 / 71.8 deg |

The gain falls by at most 1.6 dB (CM 0.4 V at 125 C), the input noise at 1 MHz rises 2 to 3.5 %, and the op-amp's own margin into 1 pF rises by 4 to 6 deg, since the mirror pole also limited it.

The loop model and the jitter estimate move as follows. Each pair of runs is the same command on the netlists before and after the change.

| Figure | Before | After | Run |
|---|---|---|---|
| Least phase margin, ss, 1.26 V, -40 C, wcs | 48.50 deg | 53.21 deg | `python3 bench/model.py --corner ss --vdd 1.26 --temp -40 --margin-only` |
| Loop bandwidth there | 2.08 to 2.56 MHz | 2.07 to 2.54 MHz | the same |
| Model's V-to-I pole there, 0.45, 0.6, 0.75 V | 15.8, 18.8, 20.0 MHz | 32.6, 39.4, 42.1 MHz | the same |
| Least phase margin, tt | not run | 56.33 deg | `python3 bench/model.py --corner tt --margin-only` |
| Jitter at tt | 9.476 ps | 9.063 ps | `make jitter CORNER=tt` |
| V-to-I amplifier share | 0.996 ps | 0.984 ps | the same |
| V-to-I sense devices share | 3.705 ps | 3.560 ps | the same |
| Oscillator wake, settled_pct_wait_a, tt, ss, ff | 100.13 % at tt | 100.12, 100.08, 100.17 % | `make wake CORNER=tt` (ss, ff) |

The jitter bench closes the model's loop, so the higher V-to-I pole lowers the peaking of the loop's noise transfer near its bandwidth. The ring's share falls by 8 % and every other share by less than 4 %. The amplifier's share falls least, since its input noise at 1 MHz rose from 8.17 to 8.38 nV/rtHz.

## Side effects

The gain margin of the V-to-I loop falls from 12.6 to 8.8 dB at its worst, because the loop's gain stays flat above the zero. The mirror sinks have a quarter of their old area (4 um2 each), so their threshold mismatch doubles. It reaches the op-amp's input scaled by their gm against the NMOS pair's, about 0.2, and the bench does not simulate it. The op-amp's lowest output with 40 dB of gain rises by 10 to 25 mV.

The V-to-I now settles faster after a Vctrl step. The model bench reads the running ring's rail 25 ns after each 150 mV step of its rail deck, and the old V-to-I had not settled by then. At tt that reading was 5.5 mV low at 0.6 V and 10 mV low at 0.75 V against a run with 130 ns of settling. It is now within 1 mV, so the model's vtoi_rail figures move up by 5 to 12 mV with this change.
