# Charge pump: servo loop compensation

## What failed

The first Miller network of the replica servo (2 pF with a 10-square rppd, about 2.6 kohm) gave a negative phase margin in `bench/pump_servo.sp` at tt, with the crossover near 18 MHz. Raising the capacitor alone moved the crossover down only slowly.

## Cause

Two effects added up. The nulling resistor was below 1/gm of the down mirror (about 3.9 kohm at 20 uA), so the zero sat in the right half-plane near 60 MHz. The servo amplifier also carries its own 3.3 pF output capacitor, which lands on the mirror gate node beside about 0.9 pF of mirror gates, and this holds the second pole near 8 MHz whatever the Miller capacitor is. With the amplifier at full ib_amp its input gm is near 0.5 mS, so a Miller capacitor large enough to cross over below that pole would have been over 10 pF.

## Fix

The servo amplifier runs from a local bias at an eighth of the ib_amp current (XMPQ, XMNQ), which divides its gm and its supply current by about eight. The Miller capacitor is 5 pF and the nulling resistor is 30 squares (about 8 kohm), which puts a left half-plane zero near the second pole. The margin is now above 70 deg at tt, ss and ff for Vctrl 0.40 to 0.82 V. The network was tuned against the amplifier netlist of the time, so you should rerun `bench/pump_servo.sp` at ss and ff after any change to the amplifier's gm or output capacitor.
