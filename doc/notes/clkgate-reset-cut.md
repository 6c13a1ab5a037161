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

## Detector current in power-down

Nothing switched the detector off, so it drew its current in every state. With `pd` high and the ring stopped the gate took 3.37 uA at tt, nearly all of it in the divider and the sense load.

A foot NMOS of 1 um by 0.13 um now takes the divider and the sense device to ground, and `pd` drives it through a minimum inverter. While `pd` is high the foot is off, no current flows, and `sense` and `powerup` rise to the rail, so the detector's clear joins that of `pd`. When `pd` falls the foot turns on, and the sense device, its gate still at the rail, pulls `powerup` low within 1.5 ns. The logic holds `pd` low under its reset, so the foot is on while the rail ramps. Below the inverter's threshold the foot is off and `powerup` follows the rail, which keeps the clear set. The foot raises the trip by 6 to 7 mV.

At the exit from power-down the detector's clear outlasts `pd` by 0.57 to 1.45 ns over the corners, against 0.08 to 0.19 ns before. `rst_n` and `gate_enable` are low then and stay low through the bias wait that follows, so every clear of the gate is still held by `rst_n` when `startb` rises, and the gate opens only through the retimed path.

### Run

`python3 bench/rundeck.py bench/clkgate_power_down.sp --corner C` runs two gates on a 900 MHz ring through 1 kohm and an inverter pair, on the schematic. The pins follow the logic's order through 1 kohm with 80 ps edges: `enable` rises at 4 ns and falls at 14 ns, `rst_n` falls at 26 ns, `pd` rises at 30 ns and the ring stops at 32 ns. At 130 ns `pd` falls as the ring restarts, `rst_n` rises at 160 ns and `enable` at 170 ns. The stopped ring parks `osc` low for one gate and high for the other, and the two give the same figures within 0.7 nA. Each gate has its own supply source and drives `canlume_outbuf` and 200 fF. A third gate held in power-down gives the settled current from the operating point, and a DC sweep of the rail under reset gives the trip, where `startb` crosses half the rail. The bench is run by hand and not in CI, at 100 to 180 s of CPU a corner. The old netlist was run on a copy of the deck with its include changed.

| Corner | Netlist | Enabled (uW) | Disabled (uW) | Under reset, settled (uA) | Power-down, 70 to 98 ns after `pd` (nA) | Power-down, settled (nA) | Clear after `pd` falls (ns) | Trip (V) |
|---|---|---|---|---|---|---|---|---|
| tt | before | 50.63 | 31.96 | 3.364 | 3366 | 3364 | 0.11 | 0.712 |
| ss | before | 45.63 | 28.79 | 2.997 | 2995 | 2992 | 0.19 | 0.795 |
| ff | before | 56.70 | 35.93 | 4.144 | 4146 | 4144 | 0.08 | 0.643 |
| tt | after | 50.62 | 31.95 | 3.356 | 8.5 | 0.52 | 0.86 | 0.717 |
| ss | after | 45.62 | 28.77 | 2.986 | 11.1 | 3.11 | 1.45 | 0.801 |
| ff | after | 56.69 | 35.92 | 4.136 | 5.7 | 0.76 | 0.57 | 0.649 |

Enabled and disabled are the gate's own supply at 900 MHz over eight and six periods, with the detector's share included, and the foot leaves them within 0.02 uW. The current 70 to 98 ns after `pd` rises is still settling as the detector's nodes charge to the rail, and the settled figure is the operating point of the gate held in power-down. The clear after `pd` falls is the time from `pd` to `startb` at half the rail, with the ring parked low. In every run `gated` stayed below 0.003 of the supply from the close to the opening in both gates, and the first pulse after `enable` was whole (0.51 to 0.52 of a period, 2.86 to 2.94 ns after `enable`), the same as on the old netlist.

The sign-off bench gives the figures of the table above unchanged on the new netlist, from `signoff sim signoff/canlume.toml clkgate --corner C`: 96.4 % at tt, 94.8 % at ss and 97.6 % at ff, no runts and no power-on pulse. `make clkgate CORNER=tt` gives 576.7 ps shortest high and 534.1 ps shortest low (0.481 of the period), no runts, 51.6 uW enabled, and no pulse before `enable` in the power-on case from either keeper state.
