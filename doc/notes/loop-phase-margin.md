# Loop: phase margin with the V-to-I pole

The loop's open gain at the PFD carries three losses besides the third-order filter: the sampling delay of half a reference period (10 ns), the divider delay (0.33 to 0.66 ns) and the closed-loop pole of the oscillator's V-to-I. At a 2 MHz crossover the sampling delay alone costs about 7 deg. The V-to-I of the time, with its pole at 14 to 42 MHz, cost a further 3 to 8 deg, while the filter as first drawn (R 19 kohm, C1 17 pF, about 1 pF on vctrl) gave at most 64 deg. The phase margin row needs 50 deg in every band that serves a rate, at Vctrl 0.45, 0.6 and 0.75 V, and a few degrees more are kept for the drawn pump's parasitics.

## Margin as first drawn

The model bench's block simulations (`python3 bench/model.py --corner CORNER`, run by hand before the oscillator bench's cheaper deck landed) measured every parameter on the schematic after the pump's unit-finger repair. The model's open loop then gave these figures.

| Corner | Icp at 0.6 V | V-to-I pole at 0.45, 0.6, 0.75 V | Bandwidth | Least margin | Where |
|---|---|---|---|---|---|
| tt | 20.3 uA | 20.8, 25.8, 26.6 MHz | 1.80 to 2.12 MHz | 49.9 deg | 700 MHz, band 23, 0.45 V |
| ss | 16.8 uA | 14.0, 16.4, 15.0 MHz | 1.51 to 1.75 MHz | 50.7 deg | 700 MHz, band 25, 0.47 V |
| ff | 24.5 uA | 30.5, 38.3, 42.1 MHz | 2.02 to 2.45 MHz | 49.0 deg | 900 MHz, band 25, 0.45 V |

The margin is least where the bandwidth is highest, because the delay's cost grows with frequency. It fails the row at tt and ff.

## Fix

C1 was enlarged from 106.5 um to 139 um square (29 pF), and the resistor stays at 147 um (19 kohm). The larger C1 puts the zero near 290 kHz and widens the spread between the zero and the third pole, while the crossover stays where Icp x R sets it. The V-to-I was left as it was, because its own loop then kept only 61.5 deg at ff and 0.82 V (`make vtoi CORNER=ff`), and a faster V-to-I on the same compensation would have broken its 60 deg limit there. Its compensation was redesigned later for a faster V-to-I with more margin, as the note "VCO: V-to-I bandwidth for the loop's phase margin" describes.

A shorter resistor was tried first. With R at 125 um (16.2 kohm) and C1 at 126 um (24 pF), the sign-off runs gave 55.4, 55.8 and 54.1 deg at tt, ss and ff, because the lower crossover also cuts what the delay and the V-to-I pole cost. The lower bandwidth lets more of the noise at the oscillator input through, however, and the jitter estimate at tt rose from 9.00 ps to 9.57 ps against the 10 ps limit. Both figures come from the jitter bench's free-running noise at tt (`python3 bench/jitter.py --corner tt --params ...`, schematic), closed once with each filter. The trade between R and C1 is shown below (model, tt jitter and least margin of each corner, tuning tables from the runs of the first table).

| R | C1 | Jitter at tt | Least margin tt, ss, ff |
|---|---|---|---|
| 19.0 kohm | 17.1 pF | 9.00 ps | 49.9, 50.7, 49.0 deg |
| 16.2 kohm | 23.9 pF | 9.57 ps | 55.3, 56.0, 54.4 deg |
| 18.1 kohm | 25.6 pF | 9.19 ps | 54.7, 55.5, 54.1 deg |
| 19.0 kohm | 29.0 pF | 9.07 ps | 54.7, 55.5, 54.2 deg |

The resistor was kept, because it holds the jitter within about 0.1 ps of its old value (9.10 ps in the sign-off run at tt below) and stays drawn exactly as the pump's V/R reference resistor, so Icp x R follows only the supply.

| Corner | Bandwidth | Least margin | Where | Run |
|---|---|---|---|---|
| tt | 1.81 to 2.15 MHz | 54.9 deg | 700 MHz, band 23, 0.45 V | `signoff sim signoff/canlume.toml model --corner tt` (model, schematic parameters) |
| ss | 1.52 to 1.79 MHz | 55.2 deg | 600 MHz, band 22, 0.75 V | the same at ss |
| ff | 1.99 to 2.56 MHz | 53.5 deg | 700 MHz, band 19, 0.45 V | the same at ff |

## Effect on lock

The lower zero lengthens the loop's settling tail, while the higher margin lowers the overshoot. The model's step response at 900 MHz (`model.loop.step_response`, 1 ns reference step, band and Vctrl nearest mid-window, parameters of the runs in the first table with each filter's simulated values) moves as follows.

| Corner | Overshoot, old filter | Overshoot, new filter | Settling to 20 ps, old | Settling to 20 ps, new |
|---|---|---|---|---|
| tt | 187 ps | 120 ps | 820 ns | 1160 ns |
| ss | 190 ps | 122 ps | 1000 ns | 1400 ns |
| ff | 195 ps | 126 ps | 680 ns | 960 ns |

The whole-loop deck leaves 1.6 us after its step, which still covers the slow corner, with 0.2 us to spare in the model. Its comparison with the model must be run again, and the closure time in the lock-time budget (4 us) must be checked again with the model once the logic runs around it.

## Cost

C1 grows from about 11 300 um2 to 19 300 um2 of cap_cmim.
