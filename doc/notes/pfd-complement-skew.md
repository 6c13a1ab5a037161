# PFD complement outputs crossing low

The complements upb and dnb are taken from Q_N of each flop. Q_N switches one inverter ahead of Q, so a pass gate is placed in series to delay it. With 0.5 um devices in the pass gate, up and upb crossed at 0.38 V on the rising edge of up and at 0.68 V on its falling edge (tt, `pfd.sp`). Both crossings show upb still leading up.

The pass gate NMOS carries the falling edge of upb, which was the faster one. The NMOS is now 0.15 um and the PMOS 0.3 um. The crossings are 0.52 V and 0.59 V at tt with a 0.6 V mid-swing, and upb leads up by 19 ps on the rising edge and lags by 2 ps on the falling edge.
