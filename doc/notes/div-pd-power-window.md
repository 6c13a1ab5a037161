# Dividers: power-down reading too high

## What failed

The first power-down reading of the dividers was about 1.3 uA from the divide-by-two supply at tt, far above its leakage.

## Cause

The average started 2 ns after time zero, while the start-up state set by `.ic` was still settling, and it ended at an arbitrary point of the osc period. The osc input keeps switching while powered down, and its coupling into the gated clock node gives a current that only averages out over whole periods.

## Fix

The testbench holds power-down for 10 ns and averages from 5 ns over a whole number of osc periods. The reading is then a few hundred nW or less at every corner.
