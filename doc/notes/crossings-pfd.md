# PFD at the crossings

## Flags at fast transistors with wcs passives

At ff, 1.26 V and -40 C with rppd and cap_cmim at wcs (crossing fast_wcs of `make crossings`, `bench/pfd.sp`, schematic), neither `late` at +1 ns nor `early` at -1 ns is set. The plan asks for both at 1 ns.

A copy of `bench/pfd.sp` with phase errors of 1.0, 1.1 and 1.2 ns either way shows the cause. It was run on the same netlist with `python3 bench/rundeck.py COPY --corner ff --res wcs --cap wcs` and with `--corner ff` alone (schematic). The delay from `ref` to the sampler's clock is 1540 ps at fast_wcs and 1122 ps at the ff sign-off corner (bcs passives). Both flags are set at 1 ns at ff, and at fast_wcs they are first set at 1.1 ns. The reset pulse is 304 to 306 ps at fast_wcs and 301 to 303 ps at ff, so the sampled pulses are the same and only the delay has moved.

Each sampler clock is delayed by an rppd and cap_cmim RC between two buffers, whose time constant follows R times C (0.81 of typical at bcs, 1.21 at wcs). The pulse that it samples is set by transistors alone, since `up` rises a clock-to-output delay after `ref` and stays high for the phase error and the reset pulse. The sign-off corners pair the short RC with fast flops and the long RC with slow flops, so the threshold stays below 1 ns there. At fast_wcs the long RC meets fast flops, and the threshold rises to between 1.0 and 1.1 ns.

The block was not changed here. The fix belongs in the PFD, for example a sampler delay that tracks the flops, or a shorter RC with the threshold checked at fast_wcs and slow_bcs. This case should then be kept as a row of the PFD bench.

## Reset pulse at slow transistors

The reset pulse at zero phase error is 587 ps at ss, 1.14 V and -40 C (cold_slow) and 600 ps at ss, 1.14 V and 125 C with bcs passives (slow_bcs), against about 550 ps at ss in the plan (`make crossings`, `bench/pfd.sp`, schematic). This is the known spread of the reset chain described in `doc/notes/pfd-reset-pulse.md`. The chain is sized to keep 300 ps at ff, and the gates and the flop's RESET_B to Q scale alike, so ss lands near 600 ps whatever it is paired with. The ss sign-off corner gives 606 ps in that note. The passives do not enter the reset path.
