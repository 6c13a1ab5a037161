# Clock gate: pulse cut by a reset from clock good

With the start-up clear of `clkgate-power-on.md`, the NOR of `pd` and `settle` cleared every state of the gate at once, the output latch included. The logic raises `settle` in every bias wait, and its asynchronous reset sets `settle` to 1. A reset from clock good, by `rst_n` or by the watchdog's lost reference, therefore raises `settle` while the gate is open, in the same step as `gate_enable` and `core_rst_n` fall. The immediate clear bypasses the retimed clear, and a pulse in flight is cut. No order of the logic's pins avoids it, because under its reset no pin can move, and `settle` was the only clear of a stopped ring at power-on.

## Run that showed it

`bench/clkgate_sequence.py` takes the pin sequence from an Icarus run of `rtl/` (`bench/clkgate_sequence.sv`), which reaches clock good, drops `rst_n`, reaches clock good again and stops the reference. In both cases `settle` rises and `gate_enable` and `core_rst_n` fall in the same instant, at once for `rst_n` and 141 ns after the reference stops for the lost reference (on the `fb` edge that sets the watchdog's flag). The bench opens two gates on one 900 MHz oscillator and applies each case's pins through 1 kohm with 80 ps edges, at 12 instants spread over one oscillator period.

On the netlist before the fix (run with `--gate` and the old netlist), the high pulse in flight was cut at every corner. At tt it was cut to 221, 251, 337 and 428 ps at the first four phases, against 546 ps for the oscillator's shortest pulse, which gives 40.5 % in the bench's figure. Four phases fell below 90 % at tt and ss and five at ff.

## Fix

`settle` no longer clears the gate, and its port is kept only for the core's wiring. A reset or a lost reference now closes the gate through the retimed path of `rst_n`, since `core_rst_n` falls with `gate_enable`. `pd` keeps its immediate clear, because the logic raises it only four cycles after the gate has closed.

The clear at power-on comes from a supply-ramp detector in the gate. A divider of two rhigh resistors puts 0.55 of `vdd` on a weak NMOS with a 0.6 Mohm rhigh load, so `powerup` follows the rail until `vdd` reaches 0.72 V at tt (0.82 V at ss, 0.65 V at ff, from a DC sweep of the rail on the schematic). `powerup` takes the place of `settle` in the NOR. A level detector is used, not an RC one, because an RC detector gives no clear on a slow ramp. The clear may end before the ring starts. The keepers then hold the cleared state, and with `rst_n` low the retimed path keeps the gate closed once the ring runs. The gate draws about 3.4 uA at tt with the ring stopped, nearly all of it in the detector, and this remains in power-down.

## Results after the fix

The figures come from `bench/clkgate_sequence.py --corner C` on the schematic. The shortest pulse counts every high and low pulse of `gated` from one period before the event to the end of the run, with a runt counted as zero, against the shortest pulse of the free-running oscillator in the same runs.

| Corner | Netlist | Shortest pulse (ps) | Oscillator's shortest (ps) | Share (%) | Runts | Latest close (periods) | Power-on pulses |
|---|---|---|---|---|---|---|---|
| tt | before | 221.2 | 545.6 | 40.5 | 0 | 0.42 | 0 |
| ss | before | 258.5 | 541.3 | 47.8 | 0 | 0.61 | 0 |
| ff | before | 147.4 | 551.2 | 26.7 | 0 | 0.32 | 0 |
| tt | after | 531.3 | 551.0 | 96.4 | 0 | 1.16 | 0 |
| ss | after | 520.1 | 548.6 | 94.8 | 0 | 1.22 | 0 |
| ff | after | 539.5 | 552.7 | 97.6 | 0 | 1.11 | 0 |

The latest close is the last falling edge of `gated` after the event. The shortest pulses after the fix are the gate's ordinary low pulses, shorter than the high ones because of the gating NAND (see `clkgate-design.md`).

The bench's power-on case ramps the rail from zero in 200 ns with the keepers tilted enabled, `rst_n` and `enable` low and the ring stopped until 150 ns, when the rail is at 0.9 V at tt. It counts rises of `clk_out` through 20 % of the supply. The case passes on the old netlist too, since it drives `settle` high as the logic's reset does. With the detector's load tied to ground it gives one pulse at tt, so it can fail. The power-on case of `clkgate-power-on.md`, with the real bias and ring, is the make target's.

One run of the bench costs 85 to 97 s of CPU a corner, 4.5 minutes over the three corners, with one ngspice process at a time.
