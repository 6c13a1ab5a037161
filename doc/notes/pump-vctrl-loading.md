# Charge pump: amplifier inputs on vctrl

## What failed

In the first pulse runs a 10 ns up pulse into the loop filter delivered about 12 uA to the filter while the pump sourced about 19 uA. Roughly a third of each pulse charged capacitance inside the pump, and the pump added about 0.75 pF to the 1 pF shunt that the filter expects on vctrl.

## Cause

The servo amplifier's inverting input and the dump buffer's input (through the preset multiplexer) were tied straight to vctrl. The amplifier input pairs are large (tens of um of gate area each), so together they load vctrl with most of a picofarad.

## What was tried

Comparing the replica against the dump node instead of vctrl leaves only one amplifier input on vctrl. It failed the current match bench. With up held on, the dump buffer has to source the whole down current, its output then sits tens of mV away from vctrl, and the replica follows it. The static mismatch reached 6.2 % at ss, 1.14 V, -40 C.

## Fix

Both amplifier inputs sense vctrl through a 100-square rppd (XRS, about 26 kohm). No DC current flows in it, so the match is unchanged (below 0.03 % at all 18 supply and temperature conditions). The amplifier inputs are hidden from the pulses above about 10 MHz, and the pump's own capacitance on vctrl falls to about 50 fF there. Below a few MHz they are still seen, and the pump then presents about 0.56 pF on vctrl. You must count this against the 0.3 pF that the loop filter assumes for all blocks together.
