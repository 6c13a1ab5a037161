# Phase-frequency detector

The detector `canlume_pfd` is the usual tri-state design built from kit standard cells. Two `sg13g2_dfrbp_2` flops with D tied high are clocked by `ref` and `fb`, and their Q outputs are `up` and `dn`. When both are high, one `sg13g2_a21oi_2` pulls the shared RESET_B low and clears both flops. Both outputs are therefore high together for a short reset pulse in every cycle, which keeps the gain linear through zero phase error with no dead zone. The same gate holds RESET_B low while `enable` is low, so `up` and `dn` stay low while the logic presets the loop.

The complements `upb` and `dnb` come from Q_N of each flop through an always-on pass gate. Q_N switches one inverter ahead of Q, and the pass gate delays it by about the same amount, so each pair crosses near mid-swing for the charge pump's steering switches.

Two `sg13g2_dfrbpq_1` samplers report a large phase error. `late` samples `up` on a delayed copy of `ref`, and `early` samples `dn` on a delayed copy of `fb`. Each delay is a `sg13g2_buf_1`, an rppd-cmim RC with a time constant near 1.3 ns and a second `sg13g2_buf_1`. The RC part moves less over corners than a chain of delay cells, which keeps the detection threshold inside the 0.5 ns to 1 ns band at every corner. The samplers are cleared while `enable` is low.

You must include the kit standard cell library in any deck that uses this block. The cell file does not include it.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V core supply |
| ref | input | 50 MHz reference clock, rising edge active |
| fb | input | divided feedback clock, rising edge active |
| enable | input | high releases the detector, low holds `up` = `dn` = 0 |
| up, upb | output | pump up request and complement, about 10 fF each |
| dn, dnb | output | pump down request and complement, about 10 fF each |
| late | output | high when `fb` lagged `ref` by more than the threshold in the last cycle |
| early | output | high when `fb` led `ref` by more than the threshold in the last cycle |

## Results

The figures below come from `bench/pfd.sp` on the schematic. `ref` and `fb` are 50 MHz pulses through 1 kohm into a pair of `sg13g2_inv_1`, each of `up`, `upb`, `dn` and `dnb` carries 10 fF, and widths are taken at mid-swing. The reset pulse is the width of both outputs at zero phase error. The net width is `up` minus `dn`.

| Corner | Reset (ps) | Net at +100 ps | Net at -100 ps | Net at +1 ns | Net at -1 ns | Power (uW) |
|---|---|---|---|---|---|---|
| tt | 386 | 101.6 | -101.9 | 1002.6 | -1002.5 | 37 to 38 |
| ss | 546 | 100.9 | -101.7 | 1003.2 | -1003.2 | 34 to 35 |
| ff | 281 | 101.4 | -101.3 | 1002.0 | -1001.8 | 41 to 42 |

The lagging output is 374 ps to 378 ps wide at tt, close to the 386 ps reset pulse, and the net width follows the phase error within 3 ps through zero. While `enable` is low, both outputs stay below 0.1 V at every corner even with clock edges present.

| Corner | `late` at +0.5 ns | `late` at +1 ns | `early` at -0.5 ns | `early` at -1 ns | Sampling delay (ns) |
|---|---|---|---|---|---|
| tt | 0 | 1 | 0 | 1 | 1.46 |
| ss | 0 | 1 | 0 | 1 | 1.87 |
| ff | 0 | 1 | 0 | 1 | 1.12 |

A copy of the testbench run with +0.8 ns of error gave `late` = 1 at tt and ff and 0 at ss, so the threshold lies between 0.5 ns and 0.8 ns at tt and ff and between 0.8 ns and 1 ns at ss. The +1 ns point at ss therefore has less than 200 ps of margin.

The complement pairs cross at 0.51 V and 0.59 V at tt (mid-swing 0.60 V), 0.52 V and 0.54 V at ss (0.57 V) and 0.53 V and 0.66 V at ff (0.63 V).

The reset pulse at ff is 281 ps, 19 ps short of the 300 ps expected there, while ss is at 546 ps against 550 ps. Both ends move with the flop's own RESET_B to Q delay, so the spread cannot be narrowed by adding delay to the reset path.

## Connection

| Input | Load (tt, from a 200 ps ramp) |
|---|---|
| ref | 6.5 fF |
| fb | not measured, same cells as `ref` |
| enable | 11.5 fF |

`up` and `dn` come straight from Q of `sg13g2_dfrbp_2` and rise about 260 ps after `ref` and `fb` at tt (360 ps at ss). `upb` and `dnb` are driven through the pass gates and are meant for loads near 10 fF, because a heavier load moves their crossing point. `late` and `early` change about 1.5 ns after the rising edges of `ref` and `fb` at tt and hold their value for the rest of the cycle. They are cleared while `enable` is low. The block draws no bias current.
