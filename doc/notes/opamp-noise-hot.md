# Op-amp: input noise at 125 C

## What failed

The input noise at 1 MHz is 8.4 nV/rtHz at tt and 27 C, but 11.4 nV/rtHz at ss and 125 C, against a limit of 10 nV/rtHz. Every process corner gives 10.9 to 11.4 nV/rtHz at 125 C (`python3 bench/rundeck.py bench/opamp.sp --corner C --vdd V --temp 125`, schematic). These are the figures of the oscillator's copy. The pump's copy keeps the earlier, longer output-mirror sinks, which gave 8.2 nV/rtHz at tt and 10.7 to 11.2 nV/rtHz at 125 C.

## Cause

The input pairs run in weak inversion, where the input noise power scales with kT and inversely with gm per current. From 27 C to 125 C the first rises by 33 % and the second falls by about 25 % at a fixed bias current, so the noise voltage grows by about 35 %.

An early version gave the PMOS pair twice the NMOS tail current (40 uA against 20 uA). The PMOS pair then gave 46 % of the noise, because a PMOS in SG13G2 gives less gm per current and more flicker noise at 1 MHz than an NMOS of the same area. The current was moved to the NMOS pair (60 uA against 10 uA), and with larger input devices, longer folding sources and 5 uA left in the PMOS cascodes instead of 10 uA, the tt figure fell from 11.6 to 8.2 nV/rtHz for 117 uW instead of 114 uW.

## Fix

No fix within the 120 uW budget was found. Scaling the noise power with current suggests that 10 nV/rtHz at 125 C with a fixed 10 uA bias needs about 1.3 times the input-pair and folding current in the oscillator's copy, and about 1.25 times in the pump's. That estimate was not simulated. With the bias cell's own ib_amp current, which rises with temperature, the ss run gives 10.9 nV/rtHz for the oscillator's copy and 10.7 nV/rtHz for the pump's (a copy of `bench/opamp.sp` with ib taken from canlume_bias, `--corner ss`, schematic).
