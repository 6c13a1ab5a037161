# Bias testbench: trapezoidal ringing in the read currents

## What failed

After the power-down pulse the currents read through the 0.6 V sources alternated by up to 20 % from one time step to the next, while the gate voltages moved by only 11 uV. The settling measurement then never found the currents inside 5 %. The receiving mirror was not at fault, since the same device driven from an ideal diode showed no drift.

## Fix

The testbench sets `option method=trap xmu=0.4`, which damps the trapezoidal rule enough to remove the undamped step-to-step oscillation of the charge currents. Steady values are taken as averages over 250 ns.
