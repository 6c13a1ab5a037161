# Canlume

Canlume is an integer-N charge-pump PLL delivered as IP on SG13G2. It multiplies a 50 MHz reference to 600, 700, 800 or 900 MHz (N = 12, 14, 16 or 18, formed as a divide by 2 and a divide by 6 to 9) for an 8-bit time-interleaved ADC, from 1.2 V ±5 % over -40 to 125 °C. The loop is a third-order type-II loop with a bandwidth near 2 MHz. A 5-bit capacitor bank in the ring oscillator covers process, supply and temperature, so Vctrl stays inside 0.45 to 0.75 V, where the charge pump is matched. The charge pump steers cascoded mirror currents at their drains between vctrl and a dump node, and an op-amp servos a replica drain to Vctrl, so the up and down currents stay matched across the window.

```
            +-------+ up  +------------------+ vctrl +--------+      +-------------+ osc
 ref ------>|  PFD  |---->| pump + op-amp    |------>| filter |----->| V-to-I, ring|---+--> clock gate --> buffer --> clk_out
       +--->|       |---->| replica servo    |   |   +--------+      | 5-bit bank  |   |
       |    +-------+ dn  | vmid follower    |   +--> window comparators (0.45, 0.75 V) --> hi, lo
       |   late/early     +------------------+                                          |
       |  fb   +---------------+   +------+                                             |
       +-------| /6 to /9      |<--| /2   |<--------------------------------------------+
               +---------------+   +------+
 bias: constant-gm core, V/R pump reference, filtered fixed oscillator current
```

## Results

Every figure below comes from the schematic netlists (no layout is drawn yet), simulated by `signoff run signoff/canlume.toml` on 2026-12-21. The whole loop at the typical corner is one transistor deck. At the slow and fast corners the loop bench uses the two-run method, because the whole deck took 1350 s to 2160 s of CPU at the typical corner in four runs, depending on the machine's load, which reaches the 30 minutes a corner at which two runs may serve in its place (see `doc/notes/loop-cpu-time.md`). There, lock error, spur and static phase come from the settling run, whose oscillator and dividers are behavioural and fitted to the transistor benches of that corner, and the count and correction come from ten reference cycles with every block on transistors.

| Row | Limit | Result | Worst case | Bench and run |
|---|---|---|---|---|
| range_low | at most 600 MHz | 524 MHz | ff, 1.26 V, 125 °C | osc, 18 conditions |
| range_high | at least 900 MHz | 1010 MHz | ss, 1.14 V, -40 °C | osc, 18 conditions |
| band_overlap | at least 30 % | 53.6 % | ss, 1.26 V, 125 °C | osc, 18 conditions |
| pump_mismatch | at most 5 % | 0.029 % | ss, 1.26 V, 125 °C | pump, 18 conditions |
| pump_mismatch_samples | at most 5 % | 2.35 % | tt, worst of 20 mismatch samples | pump |
| wake_settled (project row) | 99 to 101 % | 100.12 % at tt in `signoff sim` | tt | wake, oscillator from power-down with settle high through the bias wait |
| lock_typical | at most 25 ps | 0.41 ps | tt | loop, whole transistor deck |
| lock | at most 25 ps | 0.41 ps (tt), 7.75 ps (ss), 1.96 ps (ff) | ss | loop: whole deck at tt, settling run at ss and ff |
| ref_spur | at most -35 dBc | -68.6 dBc (tt), -48.7 dBc (ss), -53.2 dBc (ff) | ss | loop: whole deck at tt, settling run at ss and ff |
| power | at most 20 mW | 3.56 mW | tt, 900 MHz, 200 fF load | loop, whole transistor deck |
| static_phase (stretch) | at most 20 ps | 64 ps (tt), 64 ps (ss), 141 ps (ff), unmet | ff | loop: whole deck at tt, settling run at ss and ff |
| agree_peak, agree_settle | at most 20 % | not measured | | the loop model is not built yet |
| jitter, bandwidth_low, bandwidth_high, phase_margin, lock_time, drift_track, drift_hold | | not measured | | the loop model and the logic are not built yet |
| logic_bench, logic_cases, logic_setup_slack, logic_hold_slack, logic_route | | not measured | | the logic is not built yet |

Other figures of the same runs:

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Band for 900 MHz | 26 | 28 | 23 | loop, oscillator runs |
| Vctrl at the start, V | 0.606 | 0.584 | 0.590 | loop, oscillator runs |
| Kvco at 900 MHz, MHz/V | 603 | 530 | 646 | loop, oscillator runs |
| Pump current at 0.6 V, uA | 19.0 to 20.3 | 13.8 to 17.8 | 20.9 to 24.7 | pump, both supplies and three temperatures |
| Settling after the 1 ns step to 20 ps, ns | 794 | 1037 | 775 | loop |
| CPU of the loop runs, s | 1368 (whole deck) | 142 + 182 | 172 + 205 | loop (ten-cycle + settling), first clean-clone CI run; a second gave 1350, 149 + 191 and 179 + 204 |

The lock transient below is the whole transistor deck of that sign-off run at tt (schematic), and the tuning curves from `make osc CORNER=tt` (schematic).

![Lock transient at tt](doc/plots/lock_transient_tt.png)

![Tuning curves at tt](doc/plots/tuning_tt.png)

## Blocks

Each block is one hand-written subcircuit in `netlist/`. The figures come from the block's design bench at the typical corner on the schematic, run with the make target named beside it.

| Cell | Contents | Figures at tt | Run |
|---|---|---|---|
| canlume_bias | constant-gm core with start-up, V/R pump reference on an rppd matched to the filter resistor | ib_amp 10.2 uA, ib_pump 20.0 uA, start 33 ns (65 ns worst corner), 124 uW | `make bias` |
| canlume_opamp | folded cascode with NMOS and PMOS input pairs | 65 dB, 24 MHz, 67 deg, 8.2 nV/rtHz at 1 MHz, 117 uW | `make opamp` |
| canlume_pump | cascoded mirrors with drain switches steering to a buffered dump node, replica servo with Miller compensation, preset join to the vmid follower | Icp 19.0 uA, servo margin 70 deg or more at tt, ss and ff, 196 uW | `make pump`, `make servo`, `make pulse` |
| canlume_filter | 18.9 kohm rppd in series with 17 pF, 0.1 pF shunt cap_cmim | zero at 495 kHz | |
| canlume_vco | V-to-I (op-amp, PMOS, 3 kohm rppd), filtered fixed current with the settle bypass, three-stage starved ring, 5-bit cap_cmim bank | 900 MHz at band 26, Kvco 603 MHz/V, V-to-I margin 67 deg, 2.6 mW | `make osc`, `make vtoi`, `make wake` |
| canlume_div2 | TSPC divider by 2 | counts to 3.0 GHz at ss | `make dividers` |
| canlume_divn | self-starting synchronous divider by 6 to 9 | osc to fb delay 460 ps, 82 to 87 uW with div2 | `make dividers` |
| canlume_window | rppd ladder at 0.375, 0.5 and 0.625 of vdd, two comparators with hysteresis | trips at 0.439/0.459 V and 0.741/0.759 V, 30 uW | `make window` |
| canlume_pfd | two sg13g2_dfrbp_2 with an a21oi reset, samplers clocked through RC delays | reset pulse 386 ps (281 ps at ff, 546 ps at ss), 38 uW | `make pfd` |
| canlume_clkgate | two retiming flip-flops on osc, latch and AND, cleared by rst_n | no runt for enable or reset at 12 phases, shortest pulse 0.48 of a period | `make clkgate` |
| canlume_outbuf | four tapered inverters into 200 fF | edges 73 and 67 ps (103 and 96 ps at ss), duty 50 %, 452 uW | `make outbuf` |

## Running it

The main job is the whole loop on transistors at the typical corner, with its lock-transient plot in `build/loop/tt/lock_transient.png`:

    make loop

The tests:

    make test

Each block has a design bench (`make opamp`, `make servo`, `make pulse`, `make vtoi`, `make wake`, `make pfd`, `make clkgate`, `make outbuf`, `make dividers`, `make bias`, `make window`), and the row benches run by hand with `make osc` and `make pump`. Every bench takes `CORNER=tt|ss|ff`.

## Sign-off

The project needs the `signoff` command, the sign-off tool installed on the design machines. `make signoff` runs `signoff run signoff/canlume.toml`, which simulates the osc, pump, wake and loop benches at the typical, slow and fast corners, runs the pump's fixed-seed mismatch samples and holds every figure to the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, the list of rows not yet met and parts not yet built, each with its reason. CI prints that list.

## Requirements

The machine needs ngspice 45 with the SG13G2 kit under `PDK_ROOT`, the `signoff` command, GNU make, and Python 3.11 with numpy, pytest and matplotlib. `.ci/run` installs the Python packages and runs the tests and the sign-off.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | one hand-written SPICE subcircuit a block, and the analog top `canlume_core` |
| `bench/` | ngspice benches, the whole-loop bench and the design-deck runner |
| `bench/behavioural/` | behavioural stand-ins of the blocks, used only for loop studies |
| `measure/` | measurement code used by the benches |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
| `tests/` | unit tests of the measurement code |
