# Charge pump: wide single-finger PMOS

## What failed

The first up mirror was drawn as one 24 um finger (`w=24u l=2u ng=1`) beside a 12 um reference. The pump delivered 13.6 uA instead of 20 uA, and the up/down servo still reported a perfect match because the replica used the same device.

## Cause

The SG13G2 PMOS model loses current per micron when a single finger is wider than about 12 um. At the same bias a 24 um single finger gives 0.57 uA/um, while 24 um in two fingers gives 0.81 uA/um, the same as a 12 um finger. NMOS current per micron also depends on finger width in weak inversion (1.5 uA/um at 2 um against 2.4 uA/um at 16 um, l=2u, Vgs 0.35 V).

## Fix

Every ratioed pair in the pump is drawn from the same finger. The up mirror is eight 8 um fingers and its reference is two 8 um fingers, and the down mirror and its replica use 4 um fingers. Ratios that cross finger widths (the servo amplifier bias) are used only where their current is not critical.
