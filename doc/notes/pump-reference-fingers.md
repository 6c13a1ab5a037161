# Pump current against its V/R reference

The pump current must be a fixed multiple of the V/R reference current in the bias cell, so that Icp x R moves only with vdd. In the first landing it was not. At ss and 1.14 V the pump delivered 13.8 uA at -40 C where the V/R reference set 17.4 uA (ratio 0.79), and the ratio rose to 0.93 at 125 C.

## Cause

The ib_pump diode in canlume_bias was one 4 um by 1 um finger. The pump copied it into one 1 um finger (XMNR1, 5 uA) and one 0.5 um finger (XMNB1, 2.5 uA), with the ratio set by width. Narrow lv NMOS fingers carry less current per micron than wide ones, and the loss depends on corner and temperature. The copy's drain also sits at the PMOS reference gate (0.63 to 0.82 V) instead of at the diode voltage, which adds current back.

`bench/pump_fingers.sp` shows each effect on its own, with ideal 20 uA into the diode and every copy at the diode's own drain voltage unless stated. It was run with `python3 bench/rundeck.py bench/pump_fingers.sp --corner C --vdd 1.14 --temp T` (schematic), with its default 1 um by 8 um finger for the new diode. A ratio is the copy's current over its share by width or finger count.

| Corner, temp | 0.5 um finger | 1 um finger | 2 um finger | 1 um finger, drain 0.7 V |
|---|---|---|---|---|
| ss, -40 C | 0.669 | 0.748 | 0.850 | 0.816 |
| ss, 27 C | 0.744 | 0.799 | 0.878 | 0.868 |
| ss, 125 C | 0.826 | 0.855 | 0.909 | 0.923 |
| tt, 27 C | 0.850 | 0.848 | 0.896 | 0.935 |
| ff, 27 C | 0.968 | 0.900 | 0.915 | 1.007 |

The last column follows the pump's own ratio at ss and 1.14 V (0.79, 0.85 and 0.93), so the narrow fingers account for the loss and its drift with temperature.

## First repair, and why it was not kept

The chain was first rebuilt from 2 um by 1 um NMOS fingers (eight in the diode, two in XMNR1, one in XMNB1). The width error vanished, but the pump then ran 1.15 to 1.33 times the V/R current (`bench/pump.sp`, 18 conditions, schematic), and more at 1.26 V than at 1.14 V. At 2.5 uA a finger the diode sits at 0.31 to 0.36 V in weak inversion, and XMNR1, with its drain at 0.64 to 0.78 V, gains current through drain-induced barrier lowering.

`bench/pump_fingers.sp` also copies a diode of eight fingers of finger_w by finger_l into two fingers at a drain of 0.7 V. Run at 1.14 V, -40 and 125 C, ss, tt and ff (`--param finger_w=W --param finger_l=L`, schematic), the copy carried these multiples of its share:

| Finger | Diode voltage (V) | Copy at 0.7 V |
|---|---|---|
| 2 um by 1 um | 0.22 to 0.40 | 1.19 to 1.27 |
| 2 um by 2 um | 0.26 to 0.41 | 1.11 to 1.16 |
| 2 um by 4 um | 0.32 to 0.43 | 1.06 to 1.09 |
| 1 um by 8 um | 0.49 to 0.63 | 1.006 to 1.026 |

## Fix

Every device that copies the pump current is built from one finger, and ratios are set by finger count only.

| Device | Cell | Fingers | Current |
|---|---|---|---|
| XMNP (ib_pump diode) | canlume_bias | 8 of 1 um by 8 um | 20 uA |
| XMNR1 | canlume_pump | 2 of 1 um by 8 um | 5 uA |
| XMNB1 | canlume_pump | 1 of 1 um by 8 um | 2.5 uA |
| XMPR1 (up reference) | canlume_pump | 4 of 4 um by 2 um | 5 uA |
| XMPB2 | canlume_pump | 2 of 4 um by 2 um | 2.5 uA |
| XMPQ | canlume_pump | 1 of 4 um by 2 um | 1.25 uA |
| XMP1, XMP1R | canlume_pump | 16 of 4 um by 2 um | 20 uA |
| XMPR2, XMP2, XMP2R (cascodes) | canlume_pump | 4, 16, 16 of 4 um by 0.5 um | 5, 20, 20 uA |

The 8 um NMOS length raises the diode voltage to 0.49 to 0.63 V, close to the drain of XMNR1, and keeps its drain error within 2.6 %. The PMOS total widths are unchanged, so the overdrive and the matching of the up stacks stay as before. XMPB1 and XMNB2 set cascode gate voltages, not currents, and keep their sizes. XMNQ keeps the size of the servo amplifier's own reference finger.

At ss, 1.14 V and 125 C the ib_pump diode sits at 0.59 V, which leaves 0.55 V across XMPP in the bias cell, and XMNB1 keeps 0.45 V across it.

## Results

`bench/pump.sp` printed these figures, run with `python3 bench/rundeck.py bench/pump.sp --corner C --vdd V --temp T` and `bench/pump_post.py` (schematic). The V/R current is unchanged by the repair. Currents are at Vctrl 0.6 V, mismatch is over 0.45 to 0.75 V.

| Corner | vdd (V) | Temp (C) | V/R (uA) | Icp before (uA) | Icp after (uA) | Ratio before | Ratio after | Mismatch before (%) | Mismatch after (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.14 | -40 | 19.20 | 16.96 | 19.42 | 0.883 | 1.011 | 0.0059 | 0.0060 |
| tt | 1.14 | 27 | 18.98 | 17.71 | 19.15 | 0.933 | 1.009 | 0.0066 | 0.0069 |
| tt | 1.14 | 125 | 18.56 | 18.40 | 18.65 | 0.991 | 1.005 | 0.0267 | 0.0264 |
| tt | 1.26 | -40 | 21.36 | 19.54 | 21.84 | 0.915 | 1.022 | 0.0049 | 0.0051 |
| tt | 1.26 | 27 | 21.12 | 20.27 | 21.51 | 0.960 | 1.018 | 0.0053 | 0.0055 |
| tt | 1.26 | 125 | 20.67 | 20.90 | 20.95 | 1.011 | 1.014 | 0.0272 | 0.0272 |
| ss | 1.14 | -40 | 17.38 | 13.76 | 17.41 | 0.792 | 1.002 | 0.0016 | 0.0016 |
| ss | 1.14 | 27 | 17.18 | 14.65 | 17.19 | 0.853 | 1.001 | 0.0018 | 0.0019 |
| ss | 1.14 | 125 | 16.79 | 15.55 | 16.77 | 0.926 | 0.999 | 0.0281 | 0.0260 |
| ss | 1.26 | -40 | 19.34 | 16.00 | 19.62 | 0.827 | 1.014 | 0.0013 | 0.0014 |
| ss | 1.26 | 27 | 19.12 | 16.90 | 19.35 | 0.884 | 1.012 | 0.0014 | 0.0016 |
| ss | 1.26 | 125 | 18.71 | 17.77 | 18.88 | 0.949 | 1.009 | 0.0285 | 0.0268 |
| ff | 1.14 | -40 | 21.43 | 20.91 | 21.86 | 0.976 | 1.020 | 0.0189 | 0.0190 |
| ff | 1.14 | 27 | 21.20 | 21.45 | 21.52 | 1.012 | 1.016 | 0.0207 | 0.0207 |
| ff | 1.14 | 125 | 20.71 | 21.86 | 20.93 | 1.055 | 1.011 | 0.0267 | 0.0279 |
| ff | 1.26 | -40 | 23.83 | 23.91 | 24.54 | 1.003 | 1.030 | 0.0160 | 0.0162 |
| ff | 1.26 | 27 | 23.57 | 24.40 | 24.14 | 1.035 | 1.024 | 0.0169 | 0.0168 |
| ff | 1.26 | 125 | 23.05 | 24.71 | 23.48 | 1.072 | 1.019 | 0.0275 | 0.0290 |

The ratio, and so Icp x R over vdd, now spans 0.999 to 1.030 over the 18 conditions, against 0.792 to 1.072 before. At ss and 1.14 V it moves by 0.3 % over temperature, against 17 % before. What is left grows with vdd, because the drain of XMNR1 follows vdd while the diode does not.

The other figures after the repair (schematic):

| Figure | Value | Run |
|---|---|---|
| Servo phase margin, Vctrl 0.40 to 0.82 V | 79.0 deg (tt), 71.4 deg (ss), 76.3 deg (ff), worst at 0.82 V | `make servo CORNER=tt`, ss, ff |
| Servo crossover | 3.7 to 4.3 MHz (tt), 1.9 to 2.1 MHz (ss), 8.1 to 10.3 MHz (ff) | same runs |
| Mismatch, 20 fixed-seed mismatch samples | 0.012 to 2.25 %, sigma 0.67 % | `signoff sim signoff/canlume.toml pump --corner tt --samples 20` |
| Icp over the V/R current, same samples | 0.991 to 1.040, sigma 0.012 | same run |
