# PFD complement outputs

## Pass gate on Q_N, crossing low

The complements upb and dnb were first taken from Q_N of each flop. Q_N switches one inverter ahead of Q, so a pass gate was placed in series to delay it. With 0.5 um devices in the pass gate, up and upb crossed at 0.38 V on the rising edge of up and at 0.68 V on its falling edge (tt, `pfd.sp`). The pass gate NMOS was then cut to 0.15 um and the PMOS to 0.3 um, and the crossings moved to 0.52 V and 0.59 V at tt with 10 fF on each output.

## Pass gate on Q_N, too weak for the pump

The pump's switch gates and their wire load each complement with about 20 fF, twice the testbench's 10 fF. In `bench/pfd_pump.sp` (real pump, tt, Vctrl 0.6 V) upb and dnb then took 173 to 241 ps from 20 to 80 % against 50 to 60 ps for up and dn, and their low pulse was 29 ps (upb) and 42 ps (dnb) wider than the up and dn pulses. This put about 0.9 fC a cycle on vctrl at zero phase error, as `doc/notes/loop-static-phase.md` explains.

## Drivers from Q

Each output now ends in a `sg13g2_inv_2`, and both outputs of a pair are taken from Q. The true output goes through a `sg13g2_inv_1` and the complement through the pass gate, whose PMOS is 0.8 um, the width at which the pair put no net charge on vctrl at tt. Q_N is left open. In the same bench the complement edges take 46 to 56 ps, upb falls 7 ps after up rises and rises 18 ps after up falls, and the zero-phase charge is within 0.13 fC over 0.45 to 0.75 V at tt. The figures of every corner are in `doc/notes/pfd-design.md`.
