# Canlume

Canlume is an integer-N charge-pump PLL delivered as IP on SG13G2. It multiplies a 50 MHz reference to 600, 700, 800 or 900 MHz (N = 12, 14, 16 or 18, formed as a divide by 2 and a divide by 6 to 9) for an 8-bit time-interleaved ADC, from 1.2 V ±5 % over -40 to 125 °C. The loop is a third-order type-II loop with a bandwidth near 2 MHz. A 5-bit capacitor bank in the ring oscillator covers process, supply and temperature, so the loop locks with Vctrl between the window comparators' trips, near 0.45 and 0.75 V at 1.2 V, where the charge pump is matched. The charge pump steers cascoded mirror currents at their drains between vctrl and a dump node, and an op-amp servos a replica drain to Vctrl, so the up and down currents stay matched across the window.

```
            +-------+ up  +------------------+ vctrl +--------+      +-------------+ osc
 ref ------>|  PFD  |---->| pump + op-amp    |------>| filter |----->| V-to-I, ring|---+--> clock gate --> buffer --> clk_out
       +--->|       |---->| replica servo    |   |   +--------+      | 5-bit bank  |   |        ^
       |    +-------+ dn  | vmid follower    |   +--> window comparators (3/8, 5/8 vdd) -+    |
       |   late/early     +------------------+                                          | |    | gate_enable, rst_n
       |  fb   +---------------+   +------+                                             | |    |
       +-------| /6 to /9      |<--| /2   |<--------------------------------------------+ |    |
       |       +---------------+   +------+                                               |    |
       |                                          hi, lo, late, early                     v    |
       +-----------------------------------------------------------------------> logic (ref clock, fb watchdog)
                                                  pd, settle, preset, enable, ratio, band <---+  APB: CTRL, STATUS, BAND
 bias: constant-gm core, V/R pump reference, filtered fixed oscillator current
```

A sampled z-domain model of the loop (`model/`) takes every figure from block simulations at the corner and gives the loop's bandwidth, phase margin and jitter estimate. The SystemVerilog logic in `rtl/`, clocked by the reference, calibrates the bank by counting fb against the reference, waits for lock before it opens the clock gate and raises clock good, and steps the bank in track mode when a window comparator trips.

## Results

The main table below gives each row from the clean-clone CI run of commit 261ddf2 (`.ci/run`, 2026-12-26), in which the drawn pump is simulated from its extracted layout (Magic's capacitance, parallel fingers joined) and every other block from its schematic with estimated wire loads. Beside it stands the worst figure of the same row in the clean-clone CI run of commit 6cb1ed2, the release before, and the change. The rows of the loop model come from the model with parameters from block simulations at the same corner, the extracted pump included, and the jitter is an estimate. The paragraphs and tables after the main table describe the runs that they name, or the previous release's schematic run where they name none.

The loop on transistors is judged by three runs. At tt the whole deck has every block on transistors and the logic in `rtl/` driving every control pin through d_cosim on Icarus, with the rate and the band override written over APB. It runs from the logic's reset release through its preset and the acquisition to clock good, on until C1 is at rest (moving less than 0.1 mV over ten reference cycles, read clear of the pump's pulses), and ten reference cycles more, where the run itself ends the deck (`doc/notes/loop-deck-cost.md`). Lock error and power are read over those ten cycles, the static phase over the same cycles with C1's and vctrl's remaining drift taken out (the net charge over Icp), and the spur over every ten-cycle window across the rest test's ten cycles and the lock window, and the bench fails when clock good never rises, when C1 never comes to rest or when the wave stops short of the lock window. The logic releases preset on a rising reference edge and raises the PFD's enable on the falling edge after it, so the first comparison pumps. The bench places the reference so that the loop closes with fb 0.2 ns late at that comparison, the side that a PFD enabled on the rising reference edge pulls the wrong way, and starts C1 where it rests under preset, the level at which the vmid follower holds vctrl with C1 on it (`doc/notes/loop-whole-deck-placement.md`, `doc/notes/loop-whole-deck-release-order.md`). In this deck the logic runs with a bias wait of 8 cycles and a lock count of 16 cycles, where the product has 64 and 64, to keep the deck inside its CPU budget. The bias cell starts in 69 ns at tt, inside the 160 ns wait, and the rest test, not the lock count, opens the lock window. The shorter lock count makes the deck's clock good come early in the acquisition. In the loop model at tt and 600 MHz the phase error at clock good is 0.25 ns with the deck's counts and 31 ps with the product's, while C1 comes to rest about 2.5 us after the loop closes with either (`python3 bench/preset_level.py`, model, note "Loop: C1 and the phase at clock good"). The deck's phase at clock good and its time from clock good to rest therefore describe the deck, not the product.

A whole deck that settles, steps and settles again would pass 30 minutes of CPU at every corner, so the step response comes from the specification's two runs at every corner, tt included, as do lock error, spur and, from the ten-cycle run, static phase at ss and ff (`doc/notes/loop-cpu-time.md`). The settling run has the PFD, pump, filter, bias, window and the oscillator's V-to-I on transistors, and a behavioural ring and dividers fitted at the corner from the same block benches as the model, the ring driven from the V-to-I's sense node (`doc/notes/loop-settling-vtoi.md`). The agreement rows therefore test the PFD, pump, filter, vctrl's load and the V-to-I's response against the model, not the ring. Its reference steps by 1 ns at 1.2 us, only at rest: C1's end value is fitted from its relaxation before the step with R x C1, and the bench fails when C1 is 0.1 mV or more from it at the step. The model starts on its own lock plus that distance, with the run's phase before the step, and is told nothing from after the step or from the pre-runs (`doc/notes/loop-rest-at-step.md`). The ten-cycle run has every block on transistors, its reference 0.3 ns late and then early, placed inside the run on an fb edge after a pause with the PFD disabled (`doc/notes/loop-ten-cycle-placement.md`), and checks the divider's count and the sign of the correction. From each cycle's charge on C1 and vctrl on both sides it also gives the whole core's zero-charge phase, the static phase that the row reads at ss and ff (`doc/notes/loop-static-phase-at-rest.md`). It also checks two parts of the model against the core, each to 5 %. in_core_kvco compares the Kvco over 30 mV. in_core_dip compares the first pump pulse on vctrl (its dip, its step back at the reset's end and its level 0.5 ns after that), with the model's pulse terms fitted on an edge deck that is not the core (`doc/notes/loop-in-core-checks.md`, `doc/notes/loop-pulse-fit-off-core.md`). Every loop deck starts the ring and the dividers in a defined state, so no start depends on the operating point that the solver happens to find (`doc/notes/loop-deck-start.md`).

| Row | Limit | tt | ss | ff | Worst | Worst, run of 6cb1ed2 | Change |
|---|---|---|---|---|---|---|---|
| range_low | at most 600 MHz | 390.75 | 298.67 | 512.12 | 512.12 | 512 | +0.12 |
| range_high | at least 900 MHz | 1239.75 | 1013.46 | 1529.63 | 1013.46 | 1012.7 | +0.76 |
| band_overlap | at least 30 % | 55.31 | 54.27 | 57.43 | 54.27 | 53.84 | +0.43 |
| pump_mismatch | at most 5 % | 0.0269 | 0.0267 | 0.0283 | 0.0283 | 0.0283 | +0 |
| pump_mismatch_samples | at most 5 % | 1.8222 |  |  | 1.8222 | 1.8222 | +0 |
| lock_typical | at most 25 ps | 2.86 |  |  | 2.86 | 2.75 | +0.11 |
| lock | at most 25 ps | 2.86 | 2.89 | 1.36 | 2.89 | 2.86 | +0.03 |
| ref_spur | at most -35 dBc | -64.3 | -72.9 | -62.6 | -62.6 | -68.3 | +5.7 |
| power | at most 20 mW | 3.581 |  |  | 3.581 | 3.582 | -0.001 |
| agree_peak | at most 20 % | 4.2 | 9.3 | 5.3 | 9.3 | 14 | -4.7 |
| agree_settle | at most 20 % | 0.5 | 1.2 | 2.7 | 2.7 | 2.7 | +0 |
| static_phase (stretch) | at most 20 ps | 12.87 | 31.38 | 14.62 | 31.38 | 33.12 | -1.74 |
| jitter | at most 10 ps | 9.107 |  |  | 9.107 | 9.523 | -0.416 |
| bandwidth_low | at least 1 MHz | 1.765 | 1.458 | 2.032 | 1.458 | 1.501 | -0.043 |
| bandwidth_high | at most 4 MHz | 2.138 | 1.738 | 2.455 | 2.455 | 2.441 | +0.014 |
| phase_margin | at least 50 deg | 55.82 | 56.98 | 54.97 | 54.97 | 51.36 | +3.61 |
| phase_margin_crossing | at least 50 deg |  | 52.58 |  | 52.58 |  | not run |
| bandwidth_low_crossing | at least 1 MHz |  | 2.06 |  | 2.06 |  | not run |
| bandwidth_high_crossing | at most 4 MHz |  | 2.531 |  | 2.531 |  | not run |
| lock_time | at most 20 us | 12.04 | 12.18 | 12.04 | 12.18 | 12.22 | -0.04 |
| drift_track | at most 0 | 0 | 0 | 0 | 0 | 0 | +0 |
| drift_hold (stretch) | at most 0 | 0 | 0 | 0 | 0 | 0 | +0 |
| logic_bench | at most 0 | 0 |  |  | 0 | 0 | +0 |
| logic_cases | at least 8 | 27 |  |  | 27 | 27 | +0 |
| logic_setup_slack | at least 0 ns | 3.423 |  |  | 3.423 | 3.423 | +0 |
| logic_hold_slack | at least 0 ns | 0.08574 |  |  | 0.08574 | 0.08574 | +0 |
| logic_route | at most 0 | 0 |  |  | 0 | 0 | +0 |
| in_core_kvco | at most 5 % | 0.84 | 0.46 | 0.77 | 0.84 | 0.66 | +0.18 |
| in_core_dip | at most 5 % | 18.13 | 22.97 | 16.93 | 22.97 | 23.48 | -0.51 |
| wake_settled | 99 to 101 % | 100.12 | 100.08 | 100.17 | 100.17 | 100.17 | +0 |
| clkgate_shortest_pulse | at least 90 % | 96.4 | 95.1 | 97.6 | 95.1 | 95.1 | +0 |
| clkgate_power_on | 0 to 0 pulses | 0 | 0 | 0 | 0 | 0 | +0 |
| release_sweep_model | at most 0 checks | 0 | 0 | 0 | 0 | 0 | +0 |

The sources of each row are those of the method above: osc, pump and wake at six conditions a corner, the whole deck at tt and the settling runs at ss and ff for lock and spur, the whole deck at tt and the ten-cycle runs at ss and ff for static phase, the settling run against the model at every corner for agree_peak and agree_settle, the ten-cycle run for in_core_kvco and in_core_dip, the model bench with its logic rows for bandwidth, phase margin, lock time, drift and its release sweep, the margin bench at ss with 1.26 V and -40 C for the three crossing rows, and the jitter bench at tt for jitter. The bandwidth is the open loop's unity-gain frequency, where the phase margin is read, over every band that serves a rate, and not the closed loop's -3 dB frequency, which lies higher. The bandwidth rows and the phase margin bind at every supply and temperature, so the margin bench runs the model bench's open-loop blocks at the crossing where the loop is fastest, and `make margin-crossings` runs all eighteen crossings of tt, ss and ff (`doc/margin_crossings.md`). Against the run of 6cb1ed2, the V-to-I's gate capacitor is 13.5 pF in series with 160 ohm and the oscillator's op-amp copy has a faster output mirror, which halves the V-to-I's lag near the loop's crossover (the model's pole is 22.5 MHz at ss and 0.6 V, where it was 11.2 MHz) and lifts the least phase margin from 51.36 to 54.97 deg. On the design before, the margin bench gave 47.89 deg at ss, 1.26 V and -40 C (`signoff sim signoff/canlume.toml margin --corner ss --at vdd=1.26 --at temp=-40` on commit e874374, model, extracted pump), and three more crossings missed 50 deg (`doc/notes/loop-phase-margin-crossings.md`). The faster V-to-I passes more of vctrl's 50 MHz ripple to the ring, so the spur rose by 8.1 dB at tt and 5.7 dB at ff, and the jitter estimate fell by 0.42 ps as the loop's noise transfer peaks less. The model counts each fb edge in one reference cycle, where an edge a few fs from the reference edge had been counted twice, and the plant files and the list of releases that leave the vctrl window were written again. Every other row moved with these changes, as the table gives.

The lock and drift rows come from the RTL on Icarus around the loop model, with that corner's parameters. Every ramp ended with no loss of lock from the logic and no slip of the model. In track mode the band stepped once on the way to 125 °C at tt and ss and twice at ff, and never on the way to -40 °C. In hold mode the ramp to 125 °C ends with Vctrl at 0.35 to 0.39 V, inside the tuning table, which the model reads at nine points from 0.15 to 1.05 V, and the pump table, swept to 50 mV from each rail. The model counts every cycle in which the PFD runs the loop outside those tables, and a lock or drift row with such a cycle prints NaN (`doc/notes/logic-drift-rows.md`, `doc/notes/model-table-ends.md`). Every lock wait ends in calibration failed after 8 us unless the loop locks with hi and lo clear (`doc/notes/logic-lock-wait-timeout.md`).

The window comparators' trips follow the supply, so at each supply end one trip lies outside the 0.45 to 0.75 V window (lo sets at 0.416 V at 1.14 V and hi at 0.799 V at 1.26 V), and Vctrl can stand that far outside the window in track mode before the tracker steps. These figures come from the model bench's window deck and the tuning deck at tt and 27 °C at each supply (schematic), run once on this release.

| Supply | lo sets, clears | hi sets, clears | Reach over 0.45 to 0.75 V | Reach between the trips |
|---|---|---|---|---|
| 1.14 V | 0.416, 0.438 V | 0.723, 0.702 V | 316.9 to 1352.5 MHz | 308.5 to 1328.9 MHz |
| 1.26 V | 0.461, 0.483 V | 0.799, 0.777 V | 331.9 to 1399.1 MHz | 334.4 to 1440.2 MHz |

In the whole deck at tt of the CI run of 261ddf2 C1 stood 0.048 mV above the vctrl that preset held and moved -0.072 mV over the ten cycles before preset fell, inside the 0.1 mV of the rest test. The loop closed with fb 0.224 ns late at the PFD's first comparison, the logic raised clock good at 0.677 us, and C1 came to rest at 1.497 us and moved -0.053 mV over the lock window after it. The deck stopped itself at 1.7115 us, 15.0 ns after the lock window's last edge, after 1778 s of CPU (`doc/notes/loop-whole-deck-release-order.md`). With the PFD enabled on the rising reference edge and fb 1.36 ns late, an earlier release of the same deck had taken vctrl to 0.212 V and raised clock good at 1.715 us (`doc/notes/logic-release-enable.md`). In the settling runs C1 was -0.036 mV (tt), -0.083 mV (ss) and -0.031 mV (ff) from its fitted end at the step, against the 0.1 mV allowed, which leaves little margin at ss, with a misfit of 0.006 mV rms or less. The in-core Kvco agrees with the model's to 0.84 %.

The spur at each corner, from the same CI run (extracted pump), read over the eleven windows at rest (`doc/notes/loop-spur-windows.md`), beside the 50 MHz component of the V-to-I's sense node, whose voltage the ring's current follows, and the spur that it gives through Kvco:

| Corner | Spur | Largest step between windows | Floor from the run's edge noise | Sense node at 50 MHz | Its spur through Kvco |
|---|---|---|---|---|---|
| tt | -64.3 dBc | 0.7 dB | -85.8 dBc | 80.93 uV | -66.2 dBc |
| ss | -72.9 dBc | 1.7 dB | -84.7 dBc | 40.39 uV | -73.3 dBc |
| ff | -62.6 dBc | 0.4 dB | -94.2 dBc | 75.54 uV | -66.2 dBc |

The sense node's component comes within 4 dB of the spur at the output. The ripple is the charge that the pump's switches draw from vctrl as the reset's overlap starts and give back at its end (2.52 fC drawn at tt, the model's edge-deck fit), and the V-to-I passes more of it since its lag was halved: at tt the sense node carried 36.70 uV in the CI run of 6cb1ed2 and the spur was -72.4 dBc.

The in-core pulse, from the same CI run, against the model with its pulse terms fitted on the edge deck:

| Corner | Lead of fb | Dip, core and model | Step back, core and model | Level, core and model | in_core_dip |
|---|---|---|---|---|---|
| tt | 381 ps | 15.945, 15.341 mV | 2.400, 2.382 mV | 8.504, 6.962 mV | 18.13 % |
| ss | 400 ps | 14.060, 13.011 mV | 2.148, 2.238 mV | 7.385, 5.688 mV | 22.97 % |
| ff | 362 ps | 17.236, 16.931 mV | 2.133, 2.050 mV | 9.899, 8.223 mV | 16.93 % |

The dip holds to 7.5 % and the step back to 4.2 %, and the level misses. The model holds the pump's charge on the 1 MHz c_vctrl, while 0.5 ns after the reset's end the core's charge sits on less than that, and the switches' edges leave a net charge that the model gives back whole (`doc/notes/loop-pulse-fit-off-core.md`).

The loop bench was also run once at each of the rates at tt on the release of a1c6735, with the PFD enabled on the rising reference edge and fb placed early, outside CI, with `python3 bench/loop.py --corner tt --rate RATE` (the same decks as `make loop CORNER=tt RATE=RATE`, schematic). At 900 MHz the figures are those of the CI run of a1c6735. At 600 and 800 MHz the loop locks 14 mV and 10 mV from the level at which preset holds vctrl, so C1 relaxes for longer, and the whole deck ran again alone with 2.4 us after preset release (`--method whole --tail 2.4e-6`, 2778 s and 2912 s of CPU, past the 45 minutes that one run may take in CI). At 600 MHz C1 moved less than 0.1 mV in ten cycles only from about 2.45 us, and the deck ended at 2.65 us, before the ten cycles after it, so the bench gave no whole-deck lock figure there. The lock error and spur at 600 MHz below come from the settling run.

| Rate | Band | Vctrl in the lock window | fb at the first comparison | Clock good | C1 at rest | Lock error | Spur | Power | Overshoot, run and model | Settling to 20 ps, run and model | agree_peak, agree_settle |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 600 MHz | 17 | 0.6136 V (settling run) | -0.627 ns | 0.616 us | not within 2.65 us | 3.31 ps (settling run) | -62.4 dBc (settling run) | 3.37 mW (ten-cycle run) | 112.5, 113.6 ps | 961, 971 ns | 1.1 %, 1.0 % |
| 700 MHz | 21 | 0.5963 V | -0.755 ns | 0.743 us | 1.163 us | 4.63 ps | -59.6 dBc | 3.41 mW | 111.9, 113.4 ps | 958, 967 ns | 1.4 %, 1.0 % |
| 800 MHz | 24 | 0.5848 V | -0.593 ns | 0.890 us | 2.150 us | 4.62 ps | -59.4 dBc | 3.46 mW | 109.2, 113.5 ps | 915, 966 ns | 3.9 %, 5.5 % |
| 900 MHz | 26 | 0.5990 V | -0.467 ns | 0.678 us | 0.898 us | 2.10 ps | -68.4 dBc | 3.57 mW | 114.3, 113.8 ps | 1004, 972 ns | 0.5 %, 3.2 % |

The lock error, spur and power come from the whole deck where it came to rest. The step response comes from the settling run and the model at every rate. The in-core Kvco agrees with the model's to 0.34 %, 1.00 % and 0.01 % at 600, 700 and 800 MHz, and the in-core dip is 57 to 59 % off the model's at each of them.

The jitter estimate at tt splits into these shares (the jitter bench in the CI run of 261ddf2, the pump extracted and the other blocks from their schematics, `doc/notes/jitter-estimate.md`). The ring's flicker is upconverted device by device and the devices are added in power. The fixed-current mirror and the V-to-I's sense devices were not in the plan's budget, and their flicker noise passes the 30 kHz bias filter.

| Source | Share (ps rms) |
|---|---|
| Fixed oscillator current mirror | 6.42 |
| Ring | 4.35 |
| V-to-I sense devices | 3.58 |
| Filter resistor | 1.82 |
| Charge pump | 1.82 |
| Bias cell | 1.44 |
| V-to-I amplifier | 0.99 |
| Other noise at the oscillator input | 0.53 |
| Total (rss) | 9.11 |

Other figures of the CI run of 261ddf2 (extracted pump):

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Band for 900 MHz | 26 | 28 | 23 | loop |
| Vctrl at the settling run's start, V | 0.6019 | 0.5753 | 0.5877 | loop |
| Vctrl over the lock window, V (whole deck at tt, settling run at ss and ff) | 0.5985 | 0.5753 | 0.5878 | loop |
| fb at the whole deck's first comparison, ns | +0.224 |  |  | loop |
| C1 less the held vctrl as preset falls, and its move over the ten cycles before, mV (whole deck) | +0.048, -0.072 |  |  | loop |
| Clock good from the logic, us (whole deck) | 0.677 |  |  | loop |
| C1 at rest, us (whole deck) | 1.497 |  |  | loop |
| Static phase at rest, fb late, ps (whole deck at tt with the drift out; ten-cycle zero-charge phase at every corner) | +12.87; +17.60 | +31.38 | +14.62 | loop |
| End of the whole deck, us | 1.7115 |  |  | loop |
| C1 from its fitted end at the step, mV (settling run) | -0.036 | -0.083 | -0.031 | loop |
| Kvco over 30 mV in the core and in the model, MHz/V | 601.3, 606.3 | 533.5, 536.0 | 642.4, 647.3 | loop |
| Pulse terms from the edge deck: c_pulse, pF, and the edges' charge drawn and given back, fC | 0.662, 2.52, 1.58 | 0.639, 1.70, 1.43 | 0.681, 2.78, 1.40 | loop |
| Kvco at 900 MHz, MHz/V | 599 | 537 | 648 | model |
| Pump current at 0.6 V, uA | 20.3 | 16.8 | 24.5 | model |
| Filter R, kohm | 19.0 | 21.4 | 17.0 | model |
| C1, pF | 29.0 | 32.0 | 26.1 | model |
| Capacitance on vctrl at 1 MHz, pF | 1.03 | 1.09 | 1.01 | model |
| V-to-I pole at 0.6 V, single pole with the lag at 2 MHz (-3 dB frequency), MHz | 34.3 (60.8) | 22.5 (33.8) | 49.8 (115.3) | model |
| Reset pulse, ps | 430 | 604 | 313 | model |
| Divider delay, ps | 486 | 695 | 354 | model |
| Overshoot after the 1 ns step, run and model, ps | 113.0, 108.2 | 111.4, 101.1 | 126.9, 120.1 | loop |
| Settling to 20 ps after the step, run and model, ns | 954, 959 | 1054, 1041 | 897, 873 | loop |
| C1 in three cycles, reference late, mV | -0.499 | -0.390 | -0.634 | loop |
| C1 in three cycles, reference early, mV | 0.549 | 0.289 | 0.877 | loop |
| Osc-to-fb delay in the core, ps | 531 | 757 | 385 | loop |
| Power at 900 MHz, mW (whole deck at tt, ten-cycle run at ss and ff) | 3.58 | 3.24 | 4.03 | loop |
| CPU of the whole deck, s | 1778 |  |  | loop |
| CPU of the ten-cycle run, s | 245 | 255 | 255 | loop |
| CPU of the settling run with the V-to-I on transistors, s | 306 | 301 | 293 | loop |
| CPU of the loop bench's tuning table and block simulations, s | 136 | 131 | 145 | loop |
| CPU of the model bench with its logic rows and release sweep, s | 726 | 698 | 911 | model |

The lock transient below is the whole transistor deck at tt of the clean-clone CI run of commit 261ddf2 (extracted pump), drawn by `bench/plot_loop.py` from that run's wave, from the logic's preset on band 16 through the band step, the release with fb 0.224 ns late and the acquisition to rest and the lock window. The phase before the release only counts the free-running ring against the reference. The tuning curves come from `make tuning CORNER=tt` (the model's oscillator deck, drawn from the five-point deck of an earlier release, schematic, whose V-to-I had the same DC transfer), and the phase noise by source from the same CI run's jitter bench at tt (estimate, extracted pump), drawn by `bench/plot_noise.py`.

![Lock transient at tt](doc/plots/lock_transient_tt.png)

![Tuning curves at tt](doc/plots/tuning_tt.png)

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

## Blocks

Each block is one hand-written subcircuit in `netlist/`. The figures come from the block's design bench at the typical corner on the schematic, run with the make target named beside it.

| Cell | Contents | Figures at tt | Run |
|---|---|---|---|
| canlume_bias | constant-gm core with start-up, V/R pump reference on an rppd matched to the filter resistor | ib_amp 10.8 uA, ib_pump 20.1 uA, start 69 ns (106 ns at ss), 124 uW | `make bias` |
| canlume_opamp | folded cascode with NMOS and PMOS input pairs, in an oscillator copy with 4 um by 1 um output-mirror sinks and the pump's drawn copy with 8 um by 2 um | 64.4 dB, 24.3 MHz, 71.7 deg, 8.4 nV/rtHz at 1 MHz, 117 uW (the pump's drawn copy, extracted: 65 dB, 23.6 MHz, 64.4 deg, 48.0 by 56.5 um, 339 fF of wiring) | `make opamp` |
| canlume_pump | cascoded mirrors built from one unit finger, drain switches steering to a buffered dump node, replica servo with Miller compensation, preset join to the vmid follower | Icp 20.3 uA at 1.00 to 1.03 of its V/R reference, servo margin 73.8 deg (68.6 deg at ss) at Vctrl 0.82 V on the schematic and 69.4 deg (64.8 deg at ss) extracted, 196 uW, drawn in 192.1 by 135.9 um (26097 um2) with 1288 fF of extracted wiring | `make pump`, `make servo`, `make pulse`, `make gds` |
| canlume_filter | 19 kohm rppd in series with 29 pF, 0.1 pF shunt cap_cmim | zero at 289 kHz | |
| canlume_vco | V-to-I (op-amp, PMOS, 3 kohm rppd, 13.5 pF gate capacitor behind 160 ohm), filtered fixed current with the settle bypass, three-stage starved ring, 5-bit cap_cmim bank | 900 MHz at band 26, Kvco 601 MHz/V, V-to-I lag at 2 MHz that of a 34 MHz pole (-3 dB at 61 MHz), 2.6 mW | `make osc`, `make tuning`, `make vtoi`, `make wake`, `make jitter` |
| canlume_div2 | TSPC divider by 2 | counts to 3.0 GHz at ss | `make dividers` |
| canlume_divn | self-starting synchronous divider by 6 to 9, fb driven through three tapered inverters | osc to fb delay 486 ps, fb rising in 36 ps (10 to 90 %), 85 to 92 uW with div2 | `make dividers` |
| canlume_window | rppd ladder at 0.375, 0.5 and 0.625 of vdd, two comparators with hysteresis | trips at 0.439/0.459 V and 0.741/0.759 V at 1.2 V, moving with vdd, 30 uW | `make window` |
| canlume_pfd | two sg13g2_dfrbp_2 with a NAND reset through a two-stage delay chain, switch drives from Q, samplers clocked through RC delays | reset pulse 430 ps (311 ps at ff, 606 ps at ss), charge slope 1.08 of Icp through zero, 43 uW | `make pfd`, `make pfdpump` |
| canlume_clkgate | two retiming flip-flops on osc whose latches hold through clocked inverters, latch and AND; rst_n clears only the first flop and the close goes through the second, the whole gate is cleared at once while pd is high and at power-on by its own supply-level detector | no runt for any opening or close of the logic at 12 phases or at the phases where its first or last pulse steps (bisected to 0.01 ps), none at power-on, shortest pulse 0.48 of a period, resolving stage's time constant 43.5 ps (55.2 ps at ss), 0.5 nA in power-down (3.4 uA before its detector got a foot switched by pd) | `make clkgate` |
| canlume_outbuf | four tapered inverters into 200 fF | edges 73 and 67 ps (103 and 96 ps at ss), duty 50 %, 452 uW | `make outbuf` |

The blocks were also run at the crossings of the specification's ranges that the sign-off corners leave out (slow and cold, fast and hot at 1.14 V, and the passives against the transistors). `doc/crossings.md` lists the results of its latest run, made on the schematics (the pump's without wire loads): 39 of 44 pass, and the five misses are listed in `signoff/pending`. On the extracted pump the servo also falls below its 60 deg at the two hot crossings at 1.14 V (56.8 deg at worst, `bench/pump_servo_extracted.py --crossing`), which is listed there too.

## Layout

The charge pump is the one drawn block. `layout/canlume_pump.py` places the kit's SG13_dev PCells by coordinates and draws their wires, and `layout/canlume_opamp.py` draws the op-amp cell that the pump places twice, as its servo amplifier and its dump buffer. `make gds` runs both in KLayout and writes `build/gds/canlume_pump.gds`, which is never committed, and `make layout-plot` draws the picture below.

The up mirror and its replica are 16 two-finger units each in one common-centroid row, with dummies at both ends and their cascodes beneath them in the same order. The reference and bias devices that share the mirror's gate use the same finger and sit beside the row. The down mirror and its replica are 12 one-finger units in a second common-centroid row with their cascodes. Grounded Metal3 lines keep the switch drives away from the mirror gates and the replica drain. Both op-amp input pairs are common-centroid in two rows, and each op-amp's 3.2 pF MIM capacitor lies over its transistors. N-well and substrate ties ring the PMOS and NMOS groups, the pump core and the whole block, and every port is labelled on metal in the top cell.

`signoff run signoff/canlume_pump.toml` signs the layout off as a block of kind analog. The figures below come from its run on commit 1726ab6 (extracted layout, capacitance only).

| Figure | Value |
|---|---|
| Size | 192.1 by 135.9 um (canlume_pump.area_um2 26097 um2) |
| Extracted wiring (canlume_pump.wiring_fF) | 1288 fF, the op-amps' included |
| DRC (kit KLayout deck) | 0 errors |
| LVS (Magic and netgen) | match, 87 devices and 11 ports |
| pump_mismatch, worst of tt, ss and ff at 1.14 and 1.26 V and -40, 27 and 125 °C | 0.0283 % (ff, 1.26 V, 125 °C), 0.0269 % at tt |

With its layout key in `signoff/canlume.toml`, every bench of the IP's sign-off simulates the extracted pump, and the other blocks keep their schematics with estimated wire loads. The servo keeps 64.8 deg or more of phase margin on the extracted pump (`make servo-extracted`, ss at Vctrl 0.82 V), 2.8 to 4.5 deg less than on the schematic.

![Charge pump layout](doc/plots/canlume_pump_layout.png)

## Logic

The logic in `rtl/` (top `canlume_logic`, one module a file) runs on the reference clock and drives every control pin of `canlume_core`. Its registers sit on an APB port clocked by the same reference, with no wait states. After reset release it presets the loop for a bias wait of 64 cycles with settle high, searches the band from bit 4 down (8 settling and 64 counting cycles a bit, fb counted against 64), counts the final code's neighbour and keeps the nearer code. It then releases preset on a rising reference edge and raises the PFD's enable on the falling edge after it, from the registered preset, so that no pump pulse starts while the vmid follower holds vctrl and the PFD compares fb with its nearest reference edge (`doc/notes/logic-release-enable.md`). It waits for 64 cycles with neither late nor early and one fb edge a cycle, opens the clock gate and raises clock good. The fb count is a Gray counter read on the falling reference edge, 10 ns from the lock point, so a band step that moves fb across the reference edge does not change it. A watchdog on fb samples a Gray count of the falling reference edges, clears clock good and closes the gate within 8 fb cycles of the last reference edge, and holds the sequencer in reset until the reference returns.

| Pin | Direction | Function |
|---|---|---|
| ref_clk, rst_n | in | reference clock, asynchronous reset (active low) |
| fb, late, early, hi, lo | in | feedback clock, PFD samplers and window comparators, synchronised inside |
| psel, penable, pwrite, paddr[3:0], pwdata[31:0] | in | APB |
| prdata[31:0], pready, pslverr | out | APB (pready always high, pslverr always low) |
| pd, settle, preset, enable, gate_enable, core_rst_n | out | to the pins pd, settle, preset, enable, gate_enable and rst_n of `canlume_core` |
| ratio[1:0], band[4:0] | out | divider ratio (0 to 3 for 600 to 900 MHz) and oscillator band |
| clock_good | out | high only while the loop is locked and the gate is open |

| Register | Address | Bits | Field | Access | Reset |
|---|---|---|---|---|---|
| CTRL | 0x0 | 1:0 | mode: 0 normal, 1 hold, 2 track, 3 power-down | rw | 0 |
| | | 3:2 | rate: 0 600 MHz, 1 700, 2 800, 3 900 | rw | 3 |
| | | 4 | start: 1 calibrates and runs, 0 stops and presets the loop | rw | 1 |
| | | 5 | output enable | rw | 1 |
| STATUS | 0x4 | 0 | clock good | ro | 0 |
| | | 1 | locked | ro | 0 |
| | | 2 | calibration failed | ro | 0 |
| | | 7:3 | band in use | ro | 16 |
| | | 15:8 | loss-of-lock count, saturating | ro | 0 |
| | | 16 | tracker at limit | ro | 0 |
| | | 17 | reference lost, held until reset | ro | 0 |
| BAND | 0x8 | 4:0 | band in use | ro | 16 |
| | | 12:8 | override value | rw | 0 |
| | | 16 | override enable: skip the search and use the override value | rw | 0 |

The reset values start the PLL at 900 MHz in normal mode at reset release, with no register write. In track mode the tracker steps the band one code when hi or lo has been set for 16 cycles, towards the code that brings Vctrl back to mid-window, and the late and early test of the loss-of-lock detector is held off for 256 cycles after its own step. Loss of lock (a cycle slip in a 32-cycle window, or late or early in 32 consecutive cycles) closes the gate and drops clock good in every mode. Normal and track mode then calibrate again, and hold keeps the band. Power-down closes the gate, waits 4 cycles and raises pd. A rate change closes the gate and calibrates again. Reset never raises pd, so the ring keeps running while the gate's flip-flops are cleared.

The logic bench (`make logic`, which exits with a failure status when a check fails) runs 27 cases around the loop model, on the plant files in `tests/cases/` that `make plant-cases` writes from the model bench's parameters. Its plant times enable's rise and preset's fall inside the reference cycle and applies the PFD's rule that the first reference and fb edges after enable's rise are compared. The case release_sweep releases the loop at 20 fb phases over the period, at each rate and with each corner's plant, and fails on a first pulse that starts while preset is still high or pairs fb with the far reference edge. The model bench runs the same sweep at its own corner on the parameters that it has just measured, for the row release_sweep_model. Releases with fb near half a period take vctrl outside 0.40 to 0.80 V before clock good. Each of them is listed by corner, rate and phase in `tests/cases/release_outside.json` and printed as a listed miss, `signoff/pending` holds them as release_vctrl_window, and a release that leaves the window and is not on the list fails (`doc/notes/logic-release-enable.md`). Other cases cover a loss of lock in normal, track and hold mode and a rate change from clock good, each followed by a new lock.

`flow/run_flow.py` takes `rtl/` through the kit's stock OpenROAD flow (`make flow`), with the constraints in `flow/constraint.sdc`. The flow repairs and times the slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) cell corners in one session, with every delay derated by 5 % late and early. The reference is a 20 ns clock and fb a 5.5 ns clock, the fastest band divided by 12 with the dividers' margin. Only Gray-coded counts and the watchdog's flag cross between them, each into a synchroniser, under a 5 ns maximum delay. The bench flow of the sign-off runs the same script and reads its figures from the flow's own reports, and it fails when a report, a corner or the derate is missing (`doc/notes/logic-flow.md`). The figures below come from the flow bench in the CI run of 20e67d2.

| Figure | Value |
|---|---|
| Worst setup slack, slow and fast corners, 5 % derate (flow.setup_slack_ns) | 3.423 ns, the fb counter's binary to Gray path at the slow corner |
| Worst hold slack, slow and fast corners, 5 % derate (flow.hold_slack_ns) | 0.0857 ns, at the fast corner |
| Violations left by the router (flow.route_violations) | 0 |
| Cell area (flow.area_um2) | 25800 um2 |
| Block (flow.die_area_um2) | 56740 um2, 238.2 um square, core at 55 % |
| Cost | 4.8 min of CPU on two threads (cpu_s, 285 s) |

`make flow-plot` draws the routed block below from the flow's GDS, here the GDS of the CI run of 20e67d2.

![Routed logic](doc/plots/canlume_logic_layout.png)

## Running it

The main job is the loop on transistors at one corner and rate: the whole deck with the logic (at tt), the ten-cycle run and the settling run with the model beside it. It draws the lock transient in `build/loop/CORNER_RATE/lock_transient.png` and the step response in `build/loop/CORNER_RATE/step_response.png`:

    make loop CORNER=tt RATE=900

`RATE` is 600, 700, 800 or 900 (MHz), and the deck's wrapper writes it over APB with the band override.

The loop model with its block simulations at one corner, and the jitter estimate with its plot:

    python3 bench/model.py --corner tt
    make jitter CORNER=tt

The logic bench around the loop model (the cocotb cases and the reset test in Icarus), and a synthesis check of `rtl/` in Yosys:

    make logic
    make synth

The logic through the kit's stock OpenROAD flow in `build/flow/`, which prints its slack, router violations and area, and the picture of the routed block drawn from its GDS:

    make flow
    make flow-plot

The tests:

    make test

Each block has a design bench (`make opamp`, `make servo`, `make pulse`, `make vtoi`, `make wake`, `make pfd`, `make pfdpump`, `make clkgate`, `make outbuf`, `make dividers`, `make bias`, `make window`), the row benches run by hand with `make osc` and `make pump`, and `make tuning` draws the tuning curves from the model's nine-point oscillator deck. `make plant-cases` writes the logic bench's plant files in `tests/cases/` from the model bench's parameters at each corner. Every bench takes `CORNER=tt|ss|ff`. `make crossings` runs every block's shortest bench at the crossings and rewrites `doc/crossings.md`. It takes about 32 minutes of CPU on two cores and is not part of CI.

`make margin-crossings` draws and extracts the pump, runs the model bench's open-loop blocks on it at every crossing of 1.14 and 1.26 V with -40, 27 and 125 °C at tt, ss and ff, and rewrites `doc/margin_crossings.md` with each crossing's bandwidth and least phase margin, failures included. It runs two process and supply groups at a time (`WORKERS=N` sets more), took 113 and 132 min of CPU in its runs before and after the V-to-I change of this release, and is not part of CI.

`make servo-extracted CORNER=tt` draws and extracts the pump and measures the servo's phase and gain margins on the extracted pump and on its schematic flattened alike, with the loop opened at the servo amplifier's output. It takes about 40 s of CPU a corner and is not part of CI. Its figures are in the note "Charge pump: servo loop margin on the extracted pump".

## Sign-off

The project needs the `signoff` command, the sign-off tool installed on the design machines. `make signoff` runs `signoff run signoff/canlume.toml`, which simulates the osc, pump, wake, clkgate, model and loop benches at the typical, slow and fast corners, the jitter bench at the typical corner and the margin bench at the slow corner with 1.26 V and -40 °C, runs the logic bench and the flow once and the pump's fixed-seed mismatch samples, plants three faults of `tests/faults/` (one in a circuit, two in the logic) in copies of the project and holds every figure to the specification's limits. It then runs `signoff run signoff/canlume_pump.toml`, which checks the drawn pump's DRC, LVS and pump_mismatch on its extracted layout and plants the other two faults. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, the list of rows not yet met and parts not yet built, each with its reason. CI prints that list, the run's wall time and total CPU time, the CPU time of its longest ngspice run, which `.ci/cpu_watch.py` reads from /proc while the run goes on, and the ngspice CPU of each bench (`.ci/cpu_table.py`).

| Fault | Slip | Row that must catch it |
|---|---|---|
| `tests/faults/pump_replica_finger.patch` | the pump's replica up mirror drawn with 15 fingers for 16, in the schematic and the layout | pump_mismatch of `signoff/canlume_pump.toml`, on the extracted pump |
| `tests/faults/pump_cascode_bias_line.patch` | the layout's down-cascode gate bar run to the up cascodes' bias column | LVS of canlume_pump |
| `tests/faults/fixed_current_filter_short.patch` | the fixed oscillator current's filter resistor drawn a hundredth of its length | jitter |
| `tests/faults/logic_fb_count_rising_edge.patch` | the fb count read on the rising reference edge, where fb sits in lock | logic_bench |
| `tests/faults/logic_enable_rising_edge.patch` | the PFD's enable registered on the rising reference edge again | logic_bench, through the case release_sweep |

The clean-clone CI run of commit 261ddf2 that made the main table ran on 8 cores and printed 42 min 6 s of wall time, 167.8 min of CPU in all and 28.6 min of CPU for the longest single ngspice run, the whole deck at tt, against 60, 200 and 45 minutes. ngspice took 148.6 min of that CPU, split by bench as below (`.ci/cpu_table.py` on the watcher's record). The flow bench took 4.8 min (its own figure cpu_s, 288 s), on the two threads that it is given so that CI on two cores stays inside its budget, and the logic bench 46 s. The rest went to Python, Icarus for the logic bench, the model's logic rows and its release sweep, KLayout, Magic and Netgen. The extracted pump is simulated with its parallel fingers joined, because Magic's 416 separate fingers had put the whole deck alone past 42 min of CPU (`doc/notes/pump-layout-simulation-cost.md`).

| Bench | ngspice CPU, min | Runs | What it runs |
|---|---|---|---|
| loop | 70.0 | 48 | whole deck 28.6, its placement pre-run 3.0 and its preset, filter and logic decks 0.2 at tt; ten-cycle runs 10.5, their pre-runs 3.1 and Kvco pre-runs 3.2; settling runs 14.2 and their pre-runs 0.8; band scans 1.1 and one-band tables 2.0; block decks 3.4, the edge deck 1.5 of it |
| model | 33.3 | 36 | tuning tables 29.5 (tt 8.9, ss 8.5, ff 12.0); block decks 3.9, the edge deck 1.5 of it |
| osc | 16.5 | 18 | the row deck at six conditions a corner |
| margin | 7.8 | 8 | at ss, 1.26 V and -40 °C: tuning tables 7.1 (every band at -40 °C 3.3, the serving bands at 27 and 125 °C 1.9 each); block decks 0.7 |
| clkgate | 7.7 | 84 | every opening and close of the logic at 12 phases, the bisection rounds, the time-constant probe and power-on, at each corner |
| wake | 5.4 | 3 | |
| jitter | 3.4 | 13 | at tt alone |
| jitter, in the fault fixed_current_filter_short | 3.2 | 13 | the jitter bench alone, at tt |
| pump, in `signoff/canlume.toml` | 0.7 | 38 | six conditions a corner and 20 mismatch samples |
| pump, in `signoff/canlume_pump.toml` and its fault pump_replica_finger | 0.7 | 36 | |
| unit tests | 0.0 | 1 | a toy deck of `tests/` |
| All | 148.6 | 298 | |

Against the clean-clone CI run of 6cb1ed2 (139.2 min of CPU, 122.0 min of it in ngspice), this release adds the margin bench and gives the V-to-I its new compensation, which every deck with the oscillator's V-to-I on transistors simulates. The clock gate's bench, whose decks did not change, took 7.7 min against 6.6 min in the run of 20e67d2, so the machine ran about a sixth slower in this run, and the changes below, from each bench's own CPU figures, are read against that.

| Change | CPU, s |
|---|---|
| Margin bench at ss, 1.26 V and -40 °C, new | 480 |
| Whole deck at tt, which ran to 1.7115 us against 1.5716 us, C1 coming to rest 0.14 us later | 1589 to 1778 |
| Settling runs at tt, ss and ff | 763 to 900 |
| Ten-cycle runs at tt, ss and ff | 765 to 755 |
| Loop bench's tuning tables and block simulations at tt, ss and ff | 404 to 412 |
| Model bench with its logic rows and release sweep at tt, ss and ff | 1768 to 2335 |

## Requirements

The machine needs ngspice 45 with the SG13G2 kit under `PDK_ROOT`, the `signoff` command, GNU make, KLayout 0.30 (for `make gds`, with the kit's PCells), Icarus Verilog 13 (iverilog and vvp, also for ngspice's d_cosim), Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts with the ihp-sg13g2 platform under `FLOW_HOME`, and Python 3.11 with pip. The Python packages (numpy, pytest, matplotlib and cocotb 2) are listed once in `requirements.txt`. `make loop`, `make test`, `make logic` and `make jitter` install them with pip the first time they run, and `.ci/run` installs the same list through `make packages` before it runs the tests and the sign-off.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | one hand-written SPICE subcircuit a block, and the analog top `canlume_core` |
| `layout/` | the pump's and its op-amp's KLayout scripts |
| `rtl/` | the SystemVerilog logic, top `canlume_logic` |
| `flow/` | the logic's configuration, constraints and run script for the stock OpenROAD flow |
| `bench/` | ngspice benches, the loop, model and jitter benches, the crossings run and the design-deck runner |
| `bench/behavioural/` | behavioural stand-ins of the blocks, used for loop studies and by the settling run |
| `model/` | the sampled loop model and the jitter estimate's noise arithmetic |
| `measure/` | measurement code used by the benches |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, crossings results, design notes and plots |
| `tests/` | unit tests of the measurement and model code, the logic bench and reset test (`tests/logic/`), the plant's parameter sets (`tests/cases/`) and the planted faults |
