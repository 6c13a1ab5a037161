# Bias cell: start-up device left on

## What failed

With the start-up pull-up at w=0.3u l=2u, the kick node settled at 0.26 V after a power-down pulse (bench bias.sp, tt). The start-up NMOS then kept pulling current from the PMOS gate line, and ib_osc came back 30 % above its value after the supply ramp.

## Fix

The pull-up was lengthened to l=4u and the NMOS that clears the kick node was widened to w=4u l=0.5u, so it sinks about ten times what the pull-up sources. The kick node now sits below 25 mV at every corner that was run, and the currents after a power-down pulse match those after the supply ramp.
