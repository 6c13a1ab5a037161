# Phase-frequency detector

The detector `canlume_pfd` is the usual tri-state design built from kit standard cells. Two `sg13g2_dfrbp_2` flops with D tied high are clocked by `ref` and `fb`, and their Q outputs are `up` and `dn`. When both are high, one `sg13g2_a21oi_2` pulls the shared RESET_B low and clears both flops. Both outputs are therefore high together for a short reset pulse in every cycle, which keeps the gain linear through zero phase error with no dead zone. The same gate holds RESET_B low while `enable` is low, so `up` and `dn` stay low while the logic presets the loop.

The complements `upb` and `dnb` come from Q_N of each flop through an always-on pass gate. Q_N switches one inverter ahead of Q, and the pass gate delays it by about the same amount, so each pair crosses near mid-swing for the charge pump's steering switches.

Two `sg13g2_dfrbpq_1` samplers report a large phase error. `late` samples `up` on a delayed copy of `ref`, and `early` samples `dn` on a delayed copy of `fb`. Each delay is a `sg13g2_buf_1`, an rppd-cmim RC of about 1.3 ns and a second `sg13g2_buf_1`. The RC part moves less over corners than a chain of delay cells, which keeps the detection threshold inside the 0.5 ns to 1 ns band at every corner. The samplers are cleared while `enable` is low.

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

RESULTS_TABLE
