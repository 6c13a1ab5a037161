# Clock gate: pulse under reset at power-on

In the first version, every state of the gate was cleared through paths clocked by `osc`. `rst_n` cleared the first flop at once, but the second flop was cleared through the retiming latch, transparent while `osc` is high, and the output latch only followed the cleared second flop in the next low phase of `osc`. At power-on the ring is stopped while the rail rises and the bias starts, so none of these clocked paths acts. If the keepers come up with `hold` high, the first pulse of the starting ring passes to `clk_out` with `rst_n` still low.

## Run that showed it

`bench/clkgate_power_on.py` runs `bench/clkgate_power_on.sp` on the schematic. The rail ramps from 0 to the corner's supply in 200 ns. `canlume_bias` and `canlume_vco` (band 26, `vctrl` following half the rail through 1 kohm) start from a stopped ring, and `osc` carries `canlume_div2` and the core's 15 fF of wire. The logic's outputs follow the rail through 1 kohm with 100 ps edges: `rst_n` is low until 300 ns, `settle` is high from power-on through the 1.28 us bias wait, `pd` is low as under reset, and `enable` rises 60 ns after `settle` falls. Two gates share the ring, each into `canlume_outbuf` and 200 fF. Their keepers are tilted by `.ic` (0.3 V against 0 V on both nodes of every keeper, the flops and latches included), so gate 0 powers up cleared and gate 1 powers up enabled. A pulse is a rise of `clk_out` through 20 % of the supply.

The old netlist was run at tt with `--gate`, on a copy with the two new ports added and left unconnected. It is the first two rows of the table below. In the gate that powers up enabled, `hold` stays high through the ramp. The ring gives its first, slow edge at 167 ns, with the rail at 0.84 V, and `clk_out` rises with it at 169 ns to 1.12 V while `rst_n` is low. The next rising edge of `osc` clears the second flop through the retiming latch, and the gate stays closed until `enable` rises. One run took 13.7 minutes of CPU on the loaded machine.

## Fix

`pd` and `settle` are new inputs of the gate. Their NOR (`startb`) clears the gate at once, in either phase of `osc`:

- the first flop is cleared by the NAND of `rst_n` and `startb`, which replaces the reset inverter,
- the inverter after the retiming latch becomes a NAND with `startb`, so it clears the second flop and, through the latch's keeper, `rst_hold`, and the retiming latch now passes the combined clear,
- the inverter in the output latch's loop becomes a NAND with `startb`, so `hold` is pulled low through the keeper while `osc` is high, and through the cleared second flop while `osc` is low.

The retimed clear by `rst_n` is unchanged, so a reset still never cuts a pulse in flight. The start-up clear is not retimed, so `pd` and `settle` must only rise while the gate is closed, which the logic's power-down and bias-wait sequences ensure. `canlume_core` connects its `pd` and `settle` ports to the gate.

## Results after the fix

`make clkgate CORNER=tt|ss|ff` runs the phase sweep and then the power-on case, and fails if either fails. The power-on case fails when any pulse reaches `clk_out` before `enable` rises, when the first pulse after it is shorter than 0.4 of a period, and when it cannot find the control edges, the running ring or at least four pulses after `enable`. The table gives its figures on the schematic, from `python3 bench/clkgate_power_on.py --corner C` (the power-on half of `make clkgate`). The peak before `enable` comes early in the ramp (at 77 ns at tt, with the rail at 0.46 V and the ring still stopped), while the gate and the buffer have too little supply to hold their levels. It is below the 20 % that counts as a pulse.

| Netlist | Corner | Keepers at power-on | Pulses under reset | Pulses before `enable` | Peak before `enable` (share of supply) | First pulse (share of period) | Shortest pulse (share of period) | `enable` to first pulse (ns) | Ring period (ps) |
|---|---|---|---|---|---|---|---|---|---|
| old | tt | cleared | 0 | 0 | 0.045 | 0.504 | 0.495 | 3.55 | 1109 |
| old | tt | enabled | 1 | 1 | 0.951 | 0.504 | 0.495 | 3.55 | 1109 |
| new | tt | cleared | 0 | 0 | 0.045 | 0.504 | 0.495 | 3.54 | 1109 |
| new | tt | enabled | 0 | 0 | 0.045 | 0.504 | 0.495 | 3.54 | 1109 |
| new | ss | cleared | 0 | 0 | 0.054 | 0.540 | 0.458 | 3.55 | 1262 |
| new | ss | enabled | 0 | 0 | 0.054 | 0.540 | 0.458 | 3.55 | 1262 |
| new | ff | cleared | 0 | 0 | 0.040 | 0.464 | 0.463 | 2.95 | 927 |
| new | ff | enabled | 0 | 0 | 0.040 | 0.464 | 0.463 | 2.95 | 927 |

The ring runs at band 26 with `vctrl` at half the rail, so its period differs by corner. With the start-up clear, both gates give the same waveform, because `settle` clears every keeper while the rail rises, before the ring starts. The phase sweep of enable and reset still passes at the three corners with the new netlist (see `clkgate-design.md`).

The case holds `pd` low, as the logic does under reset. The wake from power-down, with `pd` falling as the ring restarts, is run by `bench/clkgate_power_down.sp` on an ideal ring, with its figures in `clkgate-reset-cut.md`.

## Detector in place of settle

A reset from clock good raises `settle` while the gate is open, so the clear through `settle` cut a pulse in flight (`clkgate-reset-cut.md`). `settle` was therefore taken out of the gate, and the NOR now takes `pd` and the output of a supply-ramp detector in the gate. The detector holds its clear until the rail reaches 0.65 to 0.82 V over the corners. The keepers are cleared while the rail rises, and with `rst_n` low they stay cleared when the ring starts.

On that netlist, `python3 bench/clkgate_power_on.py --corner tt` gave the same figures as the new rows above for both keeper states: no pulse before `enable`, a peak of 0.045 of the supply before it, a first pulse of 0.504 of a period, a shortest pulse of 0.495 and 3.55 ns from `enable` to the first pulse. The run took 6.0 minutes of CPU. It was not repeated at ss and ff. The sequence bench's shorter power-on case, with an ideal ring that starts at 150 ns, passes at all three corners, and it gives one pulse at tt when the detector's load is tied to ground, so it can fail.


After the flops were rebuilt with clocked keepers and `rst_n` was limited to the first flop (`clkgate-reset-metastable.md`), `python3 bench/clkgate_power_on.py --corner tt` gave the same figures for both keeper states: no pulse before `enable`, a peak of 0.045 of the supply before it, a first pulse of 0.504 of a period, a shortest pulse of 0.495 and 3.55 ns from `enable` to the first pulse, at 458 s of CPU. It was not repeated at ss and ff. The sequence bench's power-on case gave no pulse at all three corners on the same netlist.
