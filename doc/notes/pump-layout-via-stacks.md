# Pump layout: open via stacks to Metal4

## What failed

The first LVS run of the whole pump (signoff run --only drc,lvs on signoff/canlume_pump.toml) extracted 77 nets against 55 in the schematic. Port vdd lacked the bodies of 26 PMOS devices and vss lacked 40 NMOS bodies, because neither op-amp reached the supply rails. The function that runs a Metal3 wire between two points drew the via stack at each end only from the lower metal up to Metal3, so every Metal3 column that ended on a Metal4 track or rail had no Via3. The channel under the core and both rails were open.

## Fix

The function now stacks from the wire's own metal to the metal named at each end, whether it lies above or below. The next LVS run matched 87 devices and 11 ports, and DRC stayed clean.
