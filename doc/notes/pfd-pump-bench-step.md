# PFD-into-pump testbench: time step and a stop at 0.75 V

The first runs of `bench/pfd_pump.sp` read the zero-phase charge with a 50 ps time step. At tt and Vctrl 0.45 V (with the PFD of that time) the charge a cycle was 1.95 fC at a 50 ps step, 2.27 fC with trtol=1, 2.55 fC with reltol=1e-4 and 2.65 fC at a 10 ps step, where reltol=1e-4 no longer changed it. A copy with a 200 pF capacitor in place of the source, read from its voltage, gave the same figures within 0.03 fC, so the error was in the solution and not in the integration of the meter current. The reset pulse moved by 15 ps with the step as well.

The testbench now runs at a 20 ps step, which gave 2.63 fC at 0.45 V, within 0.03 fC of the 10 ps figure. The 25-cycle transient at 0.6 V takes about 4 minutes of CPU at tt.

At 0.75 V, three of four runs stopped with "Timestep too small" at the falling edge of fb in the cycle after the 4 ns up pulse, reported on the held source's branch in the first and on the PFD's supply branch in the others. A 10 ohm resistor in series with the held source and a feedback pulse shortened from 10 ns to 9.5 ns did not cure it, and the cause was not found. Icp is now taken from the long pulses of the 0.6 V run only, and the runs at 0.45 V and 0.75 V hold zero phase error for four cycles. In the earlier runs at tt that finished, the long-pulse currents at 0.45 V and 0.75 V were within 0.11 % of those at 0.6 V.
