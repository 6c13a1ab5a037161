# Op-amp: cascode bias drifted with temperature

## What failed

In the first op-amp the cascode gates came from single long diodes (an NMOS w=0.5u l=4u and a PMOS w=1u l=2u). At ss and 125 C the NMOS folding nodes sat 0.33 V above vss, against 0.21 V at tt. With the output at 0.4 V the NMOS output cascode was left with 0.07 V and ran in triode, and the gain at a common mode of 0.4 V fell to 45 dB.

## Cause

A long diode in strong inversion gains gate voltage with temperature as its mobility falls, while the weak-inversion cascodes it biases lose gate voltage. The two drifts add, so the voltage left across the cascode shrinks at 125 C.

## Fix

Each cascode gate now comes from a replica stack: a diode-connected replica of the cascode at the same current density, over a triode replica of the folding source or sink whose gate is tied to the same node. The stack tracks the cascode over temperature and holds about 0.2 V across the folding devices at every corner.
