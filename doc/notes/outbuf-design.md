# Output clock buffer

The output buffer `canlume_outbuf` drives the gated clock off the PLL. It is a chain of four static CMOS inverters tapered by about three per stage, so `out` is in phase with `in`. Each PMOS is twice the width of its NMOS, which puts the switching point near mid-swing and keeps the duty cycle at 50 %.

| Stage | NMOS | PMOS |
|---|---|---|
| 1 (input) | 0.6 um | 1.2 um |
| 2 | 1.5 um | 3 um |
| 3 | 4 um | 8 um |
| 4 (output) | 12 um (6 fingers) | 24 um (12 fingers) |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V core supply |
| in | input | gated clock from `canlume_clkgate` |
| out | output | buffered clock, sized for 200 fF |

## Results

The figures below come from `bench/outbuf.sp` on the schematic, with a 900 MHz input from an inverter pair behind 1 kohm and 200 fF on `out`. Edges are 10 % to 90 %, and power is the buffer's own supply over one period.

| Corner | Rise (ps) | Fall (ps) | Duty (%) | Power (uW) | Delay in to out (ps) |
|---|---|---|---|---|---|
| tt | 73.4 | 66.8 | 50.2 | 452 | 184 |
| ss | 102.6 | 96.2 | 50.1 | 405 | 258 |
| ff | 52.2 | 49.9 | 50.0 | 504 | 134 |

The input loads `gated` with 3.6 fF at tt, measured from a 200 ps ramp. About 260 uW of the power at tt is the 200 fF load itself (C V^2 f). The edge limit of 120 ps at ss leaves about 17 ps of margin, so you should not shrink the output stage further without rerunning the ss corner.

The first sizing used a 16 um and 32 um output stage. It gave 60 ps edges and 506 uW at tt, well past the edge need, so every stage after the first was scaled down by a quarter.
