# Glitch-free clock gate

The clock gate `canlume_clkgate` passes whole pulses of the oscillator to `gated` while `enable` is high. `enable` comes from logic on the 50 MHz reference and is asynchronous to `osc`, so it is first retimed by two static flops clocked by the rising edge of `osc`. The second flop feeds a latch that is transparent while `osc` is low, and `gated` is the AND of `osc` and the latch. The latch can only change while `osc` is low, so `gated` never starts or ends inside an `osc` pulse.

The block is built from its own transistors only. Each flop is a transmission-gate master-slave flop with an asynchronous clear (a NAND in the master and a NOR in the slave) and clocked keepers, so it holds its state when `osc` stops. A local inverter pair makes `clk` and `clkb` from `osc`. The gating NAND takes `osc` directly, and the latch closes on the later `clk`, so the latch input is settled before the gate opens.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V core supply |
| pd | input | power-down clear, active high, from the logic |
| settle | input | not connected inside, kept for the core's wiring |
| osc | input | oscillator clock, up to 1.1 GHz |
| enable | input | asynchronous request for clock, active high |
| rst_n | input | asynchronous reset, active low |
| gated | output | whole `osc` pulses while enabled, low otherwise |

## Timing

After `enable` rises, the first pulse on `gated` starts on the third rising edge of `osc`. After `enable` falls, `gated` stops after two or three more pulses. These latencies follow from the two retiming flops and are not trimmed.

When `rst_n` falls, the first flop is cleared at once. The second flop is cleared through a latch that is transparent while `osc` is high. A pulse in flight always completes, and at most one more whole pulse follows, so `gated` is low within 1.5 `osc` periods. `rst_n` does not clear the latch itself, because clearing it while `osc` is high would cut a pulse short.

While `pd` is high, or while the supply-ramp detector sees the rail below its trip, the gate is cleared at once in either phase of `osc`: the first flop through its clear, the retiming latch and the second flop through a NAND in the retiming latch's loop, and the output latch through a NAND in its own loop. A stopped or starting ring never clocks the retimed clear, so this is what holds `gated` low at power-on and at the wake from power-down (see `clkgate-power-on.md`). The clear is not retimed and would cut a pulse in flight, so `pd` may only rise while the gate is closed. The logic closes the gate 4 cycles before it raises `pd`. A foot switched by `pd` turns the detector off in power-down, where its output rests at the clear, and the detector releases its clear within 1.5 ns after `pd` falls. The detector trips at 0.72 V at tt, 0.82 V at ss and 0.65 V at ff, far below the supply's lower limit.

A reset or a lost reference drops `gate_enable` and `rst_n` together and raises `settle`, all at once. `settle` does not act on the gate, so the gate closes through the retimed clear of `rst_n` and the pulse in flight completes (see `clkgate-reset-cut.md`).

## Results

The figures below come from `bench/clkgate_sweep.py` on the netlist with the start-up clear, run by `make clkgate CORNER=tt` and by `python3 bench/clkgate_sweep.py --corner ss --phases 8` (and ff). It runs `bench/clkgate.sp` on the schematic once per phase. `osc` is 900 MHz through 1 kohm and an inverter pair, `gated` drives `canlume_outbuf` with 200 fF, and `enable` and `rst_n` have 80 ps edges through 1 kohm. In every run `enable` rises, falls and rises again, and then `rst_n` falls, each event shifted by the same phase against `osc`. The phase steps through one osc period (12 steps at tt, 8 at ss and ff). The shortest pulses count every whole high and low pulse of `gated` from one period before each event to the end of its window. A runt is a turning point of `gated` between 15 % and 85 % of the supply.

| Corner | Phases | Shortest high (ps) | Shortest low (ps) | Worst share of period | Runts | Power enabled (uW) | Power disabled (uW) |
|---|---|---|---|---|---|---|---|
| tt | 12 | 576.7 | 534.1 | 0.481 | 0 | 47.6 | 27.9 |
| ss | 8 | 581.9 | 525.7 | 0.473 | 0 | 43.1 | 25.4 |
| ff | 8 | 568.6 | 542.4 | 0.488 | 0 | 52.7 | 30.7 |

On the netlist with the supply-ramp detector in place of `settle`, `make clkgate CORNER=tt` gave 576.7 ps shortest high, 534.1 ps shortest low (0.481 of the period), no runts, the same latencies as above, and 51.6 uW enabled and 32.0 uW disabled. The 4 uW added to each power figure is the detector's. This sweep was not repeated at ss and ff.

The reset latency is about 0.2 ns longer than before the start-up clear was added, because `rst_n` now reaches the retiming latch through a NAND and an inverter. It stays under 1.5 periods of `osc`.

On the netlist before the start-up clear, a run of the same sweep at 1.3 GHz and ss (8 phases, `--frequency 1.3e9`) gave 394 ps shortest high, 355 ps shortest low (0.461 of the period) and no runts. There the first pulse after `enable` rises is 20 ps shorter than the rest. The cause was not traced further. The likely one is the latch output settling close to the rising edge of `osc`. This run was not repeated on the present netlist.

At 900 MHz the shortest pulses are the ordinary half periods of `osc`. The 52 % high time comes from the source inverter pair and the gating NAND, not from the events.

| Event | tt | ss | ff |
|---|---|---|---|
| `enable` rise to first rising edge of `gated` (ns) | 2.32 to 3.33 | 2.41 to 3.39 | 2.33 to 3.30 |
| `enable` fall to last falling edge of `gated` (ns) | 1.84 to 2.85 | 1.94 to 2.91 | 1.84 to 2.81 |
| `rst_n` fall to last falling edge of `gated` (ns) | 0.28 to 1.30 | 0.38 to 1.36 | 0.29 to 1.26 |

Power is the block's own supply at 900 MHz, over four periods with `enable` high and over three periods with `enable` low. The flops and latches are clocked all the time, so more than half of it remains when `enable` is low.

`bench/clkgate_sequence.py` runs every way the logic opens and closes the gate, taken from an Icarus run of `rtl/`: the opening at clock good, out_enable written 0 and then 1, a reset or a lost reference (the same pins at the gate), a loss of lock, a rate change or start written 0 (the same pins again), and power-down with its pd. Each distinct stimulus runs at 12 oscillator phases, on two gates that take them in turn, with each wait of whole reference cycles shortened to four or five oscillator periods so that every change lands at the same oscillator phase. At tt the shortest pulse over all of them is 533.4 ps, 96.4 % of the free-running oscillator's 553.1 ps, with no runt (a run of the bench alone, schematic, 118 s of CPU). With the time step bounded at 4 ps in place of 16 ps the same run gave 534.1 ps and 96.6 % at 295 s of CPU, and a run with the logic's own waits (`--full-waits`, 4 ps) matched that within 0.1 ps on all 96 judgements. The reset case's history is in `clkgate-reset-cut.md`. The power-on case, `bench/clkgate_power_on.py`, is described with its figures in `clkgate-power-on.md`. All three run in `make clkgate`.

## Connection

| Input | Load (tt, from a 200 ps ramp) |
|---|---|
| osc | 4.3 fF |
| enable | 3.3 fF |
| rst_n | 2.8 fF, measured before the start-up clear was added (now one NAND input) |
| pd | not measured (one NOR input and a minimum inverter) |
| settle | none |

`gated` is driven by a 0.8 um and 1.6 um inverter and is meant to drive `canlume_outbuf` (3.6 fF) over a short route. The block draws no bias current. Its supply-ramp detector draws about 3.4 uA at tt while `pd` is low and is switched off in power-down, where the whole gate draws 0.5 nA at tt once settled (see `clkgate-reset-cut.md`).
