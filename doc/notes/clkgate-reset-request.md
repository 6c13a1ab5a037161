# Clock gate: pulses under reset from an unset gate

The first repair of the metastable reset close (`clkgate-reset-metastable.md`) took `rst_n` out of every clear. An AND of `enable` and `rst_n` fed the first flop, so a reset closed the gate through both retiming flops exactly as a fall of `enable` does, and only the start-up clear acted at once. That left nothing to clear the gate quickly while `rst_n` is low. A gate that holds a set state under reset, with the ring running and the start-up clear released, passes two or three more pulses until the low request has been clocked through both flops.

## Run that showed it

`python3 bench/clkgate_sequence.py --corner ss` on that netlist (schematic) failed the opening at clock good in both gates at all 12 phases. Each deck starts from its operating point with `core_rst_n` and `gate_enable` low, and at ss the operating point left the keepers set. The gate then passed one or two whole pulses after `core_rst_n` rose and before `gate_enable` rose, so the opening crossed half the supply before `gate_enable` rose and could not be bisected. At tt the operating point happened to be clear and the same netlist passed at 96.5 %, with every step bisected clean. The start-up clear covers the real power-on, but a reset must close the gate from whatever state it finds, as the gate before this repair did within one period.

## Fix

`rst_n` clears the first flop at once and nothing else. The second flop samples the cleared first flop on the next rising edge of `osc`, as it samples any change of `enable`, so a reset at any phase still meets a stage with a whole period to resolve, and a set gate under reset is closed within two periods. The figures after the fix are in `clkgate-reset-metastable.md`.
