# Pump layout: pSD between the PMOS units

## What failed

The first DRC run of the drawn core (the kit's KLayout deck, run by signoff on the core alone) found 22 violations of pSD.b (pSD space 0.31 um). The PMOS units of a row stand 0.5 um apart, and each PCell carries its own pSD 0.18 um beyond its Activ, so the gaps between units left only 0.14 um of pSD space.

## Fix

Each PMOS row now gets one pSD box over all its units, from 0.18 um left of the first Activ to 0.18 um right of the last one. The next DRC run of the core had no violation.
