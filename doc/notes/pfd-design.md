# Phase-frequency detector

The detector `canlume_pfd` is the usual tri-state design built from kit standard cells. Two `sg13g2_dfrbp_2` flops with D tied high are clocked by `ref` and `fb`. When both Q outputs are high, a `sg13g2_nand2_2` starts the reset, and a two-stage delay chain (a `sg13g2_nand2_1` and a `sg13g2_inv_2`) carries it to the shared RESET_B of both flops. Both outputs are therefore high together for a reset pulse in every cycle, which keeps the gain linear through zero phase error with no dead zone. The chain's NAND also takes `enable`, so a low `enable` holds both flops reset and keeps `up` and `dn` low while the logic presets the loop.

The outputs that drive the pump switches are taken from Q. The true output passes a `sg13g2_inv_1` and a `sg13g2_inv_2`, and the complement passes an always-on pass gate and a `sg13g2_inv_2`. Each pair therefore has sharp edges into the switch gates, and its two pulses have the same width. Q_N is not used. `doc/notes/pfd-complement-skew.md` and `doc/notes/loop-static-phase.md` explain why.

Two `sg13g2_dfrbpq_1` samplers report a large phase error. `late` samples the up flop's Q on a delayed copy of `ref`, and `early` samples the down flop's Q on a delayed copy of `fb`. Each delay is a `sg13g2_buf_1`, an rppd-cmim RC with a time constant near 1.3 ns and a second `sg13g2_buf_1`. The RC part moves less over corners than a chain of delay cells, which keeps the detection threshold inside the 0.5 ns to 1 ns band at every corner. The samplers are cleared while `enable` is low.

You must include the kit standard cell library in any deck that uses this block. The cell file does not include it.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V core supply |
| ref | input | 50 MHz reference clock, rising edge active |
| fb | input | divided feedback clock, rising edge active |
| enable | input | high releases the detector, low holds `up` = `dn` = 0 |
| up, upb | output | pump up request and complement, one 3 um and one 6 um switch gate and wire each |
| dn, dnb | output | pump down request and complement, same load |
| late | output | high when `fb` lagged `ref` by more than the threshold in the last cycle |
| early | output | high when `fb` led `ref` by more than the threshold in the last cycle |

## Results

Every figure below comes from the schematic.

`make pfd` runs `bench/pfd.sp`. `ref` and `fb` are 50 MHz pulses through 1 kohm into a pair of `sg13g2_inv_1`, each of `up`, `upb`, `dn` and `dnb` carries 10 fF, and widths are taken at mid-swing. The reset pulse is the width of both outputs at zero phase error, and the lagging output is the narrower output at the other phase errors of the bench (100 ps, 500 ps and 1 ns either way).

| Corner | Reset pulse (ps) | Lagging output (ps) | Power (uW) |
|---|---|---|---|
| tt | 430 | 416 to 419 | 42 to 43 |
| ss | 606 | 587 to 592 | 39 to 40 |
| ff | 311 | 301 to 303 | 47 to 48 |

The budget is 400 ps at tt, at least 300 ps at ff and about 550 ps at ss. tt and ss lie above it because the pulse keeps 300 ps at ff, as `doc/notes/pfd-reset-pulse.md` explains.

`make pfdpump` runs `bench/pfd_pump.py`, which drives the real pump (with its bias cell) from this block and holds vctrl with a source through which it reads the charge of each reference cycle. `ref` and `fb` come from 50 ps edges through 1 kohm into two `sg13g2_inv_1`, each with 15 fF of wire, and the phase error is read at the detector's pins. Vctrl is held at 0.45, 0.6 and 0.75 V in three runs, and each run has the same sweep of 17 points, 10 ps apart within 40 ps of zero and 40 ps apart beyond, one reference cycle each. Icp is the mean of the up and down currents in the middle of a 4 ns pulse at the end of the same run. The slope is the least-squares fit of charge against phase error over -40 to +40 ps. The bench fails when the curve is not monotonic, when a local slope falls below half of Icp (a dead zone), or when the slope is more than 20 % away from Icp.

| Corner | Icp (uA) | Slope / Icp | Local slopes / Icp | Charge at -200 ps and +200 ps (fC) |
|---|---|---|---|---|
| tt | 20.26 | 1.083 | 0.94 to 1.17 | -4.00 and +4.24 |
| ss | 16.76 | 1.085 | 0.96 to 1.14 | -3.32 and +3.50 |
| ff | 24.32 | 1.055 | 0.58 to 1.33 | -4.67 and +5.09 |

These figures are at Vctrl 0.6 V from runs at the bench's earlier 20 ps time step. At ff the slopes of single 10 ps steps alternated between 0.58 and 1.33 of Icp there, which was scatter from the time step. The bench now runs at a 10 ps step and sweeps at all three levels, and its figures are in the note "PFD-into-pump testbench: time step and a stop at 0.75 V".

The charge at zero phase error and the lock offset it implies (minus the charge over Icp) are in `doc/notes/loop-static-phase.md`.

The samplers now take Q rather than the buffered outputs. `late` is set at +1 ns and not at +0.5 ns, and `early` is set at -1 ns and not at -0.5 ns, at every corner in `make pfd`. With the earlier netlist, a copy of the bench with +0.8 ns of error put the threshold between 0.5 ns and 0.8 ns at tt and ff and between 0.8 ns and 1 ns at ss, so the +1 ns point at ss has less than 200 ps of margin.

## Connection

| Input | Load (tt, from a 200 ps ramp) |
|---|---|
| ref | 6.5 fF |
| fb | not measured, same cells as `ref` |
| enable | not measured since the chain replaced the a21oi |

`up` and `dn` rise about 340 ps after `ref` and `fb` at tt (470 ps at ss, 245 ps at ff). `late` and `early` change about 1.5 ns after the rising edges of `ref` and `fb` at tt and hold their value for the rest of the cycle. They are cleared while `enable` is low. The block draws no bias current.
