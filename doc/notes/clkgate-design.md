# Glitch-free clock gate

The clock gate `canlume_clkgate` passes whole pulses of the oscillator to `gated` while `enable` is high. `enable` comes from logic on the 50 MHz reference and is asynchronous to `osc`, so it is first retimed by two static flops clocked by the rising edge of `osc`. The second flop feeds a latch that is transparent while `osc` is low, and `gated` is the AND of `osc` and the latch. The latch can only change while `osc` is low, so `gated` never starts or ends inside an `osc` pulse.

The block is built from its own transistors only. Each flop is a master-slave flop with transmission-gate inputs. Each of its latches is an inverter that holds through a clocked inverter, so it keeps its state when `osc` stops, and its loop has only two nodes, so it leaves mid-rail fast when it samples a changing input. An nmos on each latch clears the flop asynchronously. A local inverter pair makes `clk` and `clkb` from `osc`. The gating NAND takes `osc` directly, and the latch closes on the later `clk`, so the latch input is settled before the gate opens.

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

When `rst_n` falls, the first flop is cleared at once, and nothing else. The second flop samples the cleared first flop on the next rising edge of `osc`, as it samples any change of `enable`, and the latch follows in the low phase after that. A pulse in flight always completes, and at most one more whole pulse follows, so `gated` is low within 2 `osc` periods. A reset lands at any phase of `osc`, so the second flop is the only stage that samples it, and that stage has a whole period to resolve before the latch closes (`clkgate-reset-metastable.md`). `rst_n` does not clear the second flop or the latch, because either would cut a pulse short or close the latch on a half level.

While `pd` is high, or while the supply-ramp detector sees the rail below its trip, the gate is cleared at once in either phase of `osc`: both flops through their clears, and the output latch through a NAND in its own loop. A stopped or starting ring never clocks the retimed clear, so this is what holds `gated` low at power-on and at the wake from power-down (see `clkgate-power-on.md`). The clear is not retimed and would cut a pulse in flight, so `pd` may only rise while the gate is closed. The logic closes the gate 4 cycles before it raises `pd`. A foot switched by `pd` turns the detector off in power-down, where its output rests at the clear, and the detector releases its clear within 1.5 ns after `pd` falls. The detector trips at 0.72 V at tt, 0.82 V at ss and 0.65 V at ff, far below the supply's lower limit.

A reset or a lost reference drops `gate_enable` and `rst_n` together and raises `settle`, all at once. `settle` does not act on the gate, so the gate closes through the retimed clear of `rst_n` and the pulse in flight completes (see `clkgate-reset-cut.md`).

## Results

The figures below come from `bench/clkgate_sweep.py` on the present netlist, run as `python3 bench/clkgate_sweep.py --corner tt` (the sweep half of `make clkgate CORNER=tt`) and as `python3 bench/clkgate_sweep.py --corner ss --phases 8` (and ff). It runs `bench/clkgate.sp` on the schematic once per phase. `osc` is 900 MHz through 1 kohm and an inverter pair, `gated` drives `canlume_outbuf` with 200 fF, and `enable` and `rst_n` have 80 ps edges through 1 kohm. In every run `enable` rises, falls and rises again, and then `rst_n` falls, each event shifted by the same phase against `osc`. The phase steps through one osc period (12 steps at tt, 8 at ss and ff). The shortest pulses count every whole high and low pulse of `gated` from one period before each event to the end of its window. A runt is a turning point of `gated` between 15 % and 85 % of the supply.

| Corner | Phases | Shortest high (ps) | Shortest low (ps) | Worst share of period | Runts | Power enabled (uW) | Power disabled (uW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 12 | 577.0 | 533.9 | 0.481 | 0 | 56.8 | 37.2 | 258 |
| ss | 8 | 585.5 | 525.2 | 0.473 | 0 | 50.9 | 33.4 | 191 |
| ff | 8 | 568.8 | 542.2 | 0.488 | 0 | 63.7 | 41.9 | 153 |

Before the flops were rebuilt with clocked keepers (`clkgate-reset-metastable.md`), `make clkgate CORNER=tt` gave 576.7 ps shortest high, 534.1 ps shortest low (0.481 of the period), no runts, 51.6 uW enabled and 32.0 uW disabled. The larger clocked devices and clock inverters add about 5 uW in either state at tt. A reset now closes through the second flop, so its latency grew by about 0.7 ns and stays under 2 periods of `osc`.

On the netlist before the start-up clear, a run of the same sweep at 1.3 GHz and ss (8 phases, `--frequency 1.3e9`) gave 394 ps shortest high, 355 ps shortest low (0.461 of the period) and no runts. There the first pulse after `enable` rises is 20 ps shorter than the rest. The cause was not traced further. The likely one is the latch output settling close to the rising edge of `osc`. This run was not repeated on the present netlist.

At 900 MHz the shortest pulses are the ordinary half periods of `osc`. The 52 % high time comes from the source inverter pair and the gating NAND, not from the events.

| Event | tt | ss | ff |
|---|---|---|---|
| `enable` rise to first rising edge of `gated` (ns) | 2.41 to 3.43 | 2.41 to 3.39 | 2.33 to 3.30 |
| `enable` fall to last falling edge of `gated` (ns) | 1.84 to 2.86 | 1.94 to 2.92 | 1.84 to 2.82 |
| `rst_n` fall to last falling edge of `gated` (ns) | 1.02 to 2.04 | 1.22 to 2.19 | 0.98 to 1.96 |

Power is the block's own supply at 900 MHz, over four periods with `enable` high and over three periods with `enable` low. The flops and latches are clocked all the time, so more than half of it remains when `enable` is low.

`bench/clkgate_sequence.py` runs every way the logic opens and closes the gate, taken from an Icarus run of `rtl/`: the opening at clock good, out_enable written 0 and then 1, a reset or a lost reference (the same pins at the gate), a loss of lock, a rate change or start written 0 (the same pins again), and power-down with its pd. Each distinct stimulus runs at 12 oscillator phases, on two gates that take them in turn, with each wait of whole reference cycles shortened to four or five oscillator periods so that every change lands at the same oscillator phase. For each opening and close the bench then finds the neighbouring phases across which the gate's first or last pulse moves by a period, bisects that interval to 0.01 ps with every sequence on a gate of its own in one deck a round, and judges every bisected phase as well. It also fits the resolution time constant of the stage that samples the change at the step of the sequence with the shortest pulse (`clkgate-reset-metastable.md`).

| Corner | Shortest pulse (ps) | Share of the oscillator's shortest (%) | Runts | Stage at the step | tau (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 533.5 | 96.4 | 0 | first flop | 43.5 | 261 |
| ss | 525.3 | 95.1 | 0 | second flop | 55.2 | 236 |
| ff | 541.0 | 97.6 | 0 | second flop | 24.6 | 207 |

These come from `python3 bench/clkgate_sequence.py --corner C` on the schematic. With the time step bounded at 4 ps in place of 16 ps, the bench without its bisection gave 534.1 ps and 96.6 % at tt at 295 s of CPU on the netlist before the flops were rebuilt, and a run with the logic's own waits (`--full-waits`, 4 ps) matched that within 0.1 ps on all 96 judgements. The reset case's history is in `clkgate-reset-cut.md` and `clkgate-reset-metastable.md`. The power-on case, `bench/clkgate_power_on.py`, is described with its figures in `clkgate-power-on.md`. All three run in `make clkgate`.

## Connection

| Input | Load (tt, from a 200 ps ramp) |
|---|---|
| osc | 4.3 fF, measured before the flops were rebuilt with clocked keepers and larger clock inverters, which raise it (not measured since) |
| enable | 3.3 fF |
| rst_n | 2.8 fF, measured before the start-up clear was added (now one NAND input) |
| pd | not measured (one NOR input and a minimum inverter) |
| settle | none |

`gated` is driven by a 0.8 um and 1.6 um inverter and is meant to drive `canlume_outbuf` (3.6 fF) over a short route. The block draws no bias current. Its supply-ramp detector draws about 3.4 uA at tt while `pd` is low and is switched off in power-down, where the whole gate draws 0.5 nA at tt once settled (see `clkgate-reset-cut.md`).
