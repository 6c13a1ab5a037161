# Bias cell: supply current in power-down

## What failed

The first cut drew 70 uA from vdd with pd high (bench bias.sp, tt). The V/R amplifier pair had its bodies tied to the tail. In power-down the drive node is pulled to vdd while the tail floats low, so the drain of the reference-side PMOS forward-biased into its well, and the sense-side PMOS passed that current into the NMOS mirror, which fought the pull-up.

## Fix

The pair bodies are tied to vdd, and the ladder is switched at its foot instead of its top, so vref rises to vdd in power-down and the reference-side PMOS is cut off. Supply power in power-down is now 8 nW at tt and 0.73 uW at ff and 125 C.
