# Design-deck runner: overrides lost to the deck's defaults

The first sweeps of the op-amp, divider and clock-gate testbenches gave the same result for every `--param` value.

The runner wrote its `.param` overrides above the deck body. ngspice keeps the last definition of a parameter, so the deck's own default always won.

The runner now inserts the overrides after the deck's circuit, just before its first `.control` or `.end` line. The divider and clock-gate sweep scripts, written before the fix, still edit a copy of the deck and give the same result.
