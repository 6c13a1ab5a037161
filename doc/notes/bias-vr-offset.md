# Bias cell: offset of the V/R amplifier

## What failed

The first V/R amplifier (PMOS pair l=1u, NMOS mirror l=1u, output PMOS w=8u l=1u) held the resistor 12 mV above vref at tt, so ib_pump came out 3 % high. The output node sat at 0.60 V while the mirror diode sat at 0.31 V, and the difference in drain voltage across the short mirror set a systematic offset.

## Fix

The pair and the mirror were lengthened to l=2u, and the output PMOS was made narrow and long (w=4u l=2u), so its gate, the amplifier output, sits within about 0.1 V of the mirror diode. The remaining error is below 1 mV at tt and 5 mV at ss (1.5 % of ib_pump).
