# Pump layout: mismatch row on an RC extraction

## What failed

With the pump extracted with wire resistance (parasitics = "rc", 3797 resistors), the full sign-off run of signoff/canlume_pump.toml lost one of its 18 pump_mismatch runs: at tt, -40 C and 1.14 V ngspice found no operating point ("timestep too small"). The other runs read at most 0.17 % at tt, against 0.03 % on the capacitance-only extraction, and the row alone took 708 s on two cores, 19 CPU minutes for the whole run.

## Fix

The configuration went back to the default capacitance-only extraction, on which all 18 runs converge in about 10 s each. The bench is a DC sweep, so the capacitances do not move the figure, and the wire resistance moved it by less than 0.15 points at tt against a limit of 5 %. That RC figure came from `signoff sim` on a scratch copy of the configuration with parasitics = "rc", at tt only.
