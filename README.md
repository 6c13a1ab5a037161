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

RESULTS_TABLE

## Running it

The main job is the whole loop on transistors at the typical corner, with its lock-transient plot in `build/loop/tt/lock_transient.png`:

    make loop

The tests:

    make test

Each block has a design bench (`make opamp`, `make servo`, `make vtoi`, `make pfd`, `make clkgate`, `make outbuf`, `make dividers`, `make bias`, `make window`), and the row benches run by hand with `make osc` and `make pump`. Every bench takes `CORNER=tt|ss|ff`.

## Sign-off

The project needs the `signoff` command, the sign-off tool installed on the design machines. `make signoff` runs `signoff run signoff/canlume.toml`, which simulates the osc, pump and loop benches at the typical, slow and fast corners, runs the pump's fixed-seed mismatch samples and holds every figure to the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, the list of rows not yet met and parts not yet built, each with its reason. CI prints that list.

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
