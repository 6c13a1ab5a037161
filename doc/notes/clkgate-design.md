# Glitch-free clock gate

The clock gate `canlume_clkgate` passes whole pulses of the oscillator to `gated` while `enable` is high. `enable` comes from logic on the 50 MHz reference and is asynchronous to `osc`, so it is first retimed by two static flops clocked by the rising edge of `osc`. The second flop feeds a latch that is transparent while `osc` is low, and `gated` is the AND of `osc` and the latch. The latch can only change while `osc` is low, so `gated` never starts or ends inside an `osc` pulse.

The block is built from its own transistors only. Each flop is a transmission-gate master-slave flop with an asynchronous clear (a NAND in the master and a NOR in the slave) and clocked keepers, so it holds its state when `osc` stops. A local inverter pair makes `clk` and `clkb` from `osc`. The gating NAND takes `osc` directly, and the latch closes on the later `clk`, so the latch input is settled before the gate opens.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V core supply |
| osc | input | oscillator clock, up to 1.1 GHz |
| enable | input | asynchronous request for clock, active high |
| rst_n | input | asynchronous reset, active low |
| gated | output | whole `osc` pulses while enabled, low otherwise |

## Timing

After `enable` rises, the first pulse on `gated` starts on the third rising edge of `osc`. After `enable` falls, `gated` stops after two or three more pulses. These latencies follow from the two retiming flops and are not trimmed.

When `rst_n` falls, the first flop is cleared at once. The second flop is cleared through a latch that is transparent while `osc` is high. A pulse in flight always completes, and at most one more whole pulse follows, so `gated` is low within 1.5 `osc` periods. The latch itself has no clear, because clearing it while `osc` is high would cut a pulse short. If `osc` is held high at power-up, `gated` follows the latch's power-up state until `osc` toggles, so the oscillator should hold `osc` low while it is powered down.

## Results

The figures below come from `bench/clkgate_sweep.py`, which runs `bench/clkgate.sp` on the schematic once per phase. `osc` is 900 MHz through 1 kohm and an inverter pair, `gated` drives `canlume_outbuf` with 200 fF, and `enable` and `rst_n` have 80 ps edges through 1 kohm. In every run `enable` rises, falls and rises again, and then `rst_n` falls, each event shifted by the same phase against `osc`. The phase steps through one osc period (12 steps at tt, 8 at ss and ff). The shortest pulses count every whole high and low pulse of `gated` from one period before each event to the end of its window. A runt is a turning point of `gated` between 15 % and 85 % of the supply.

| Corner | Phases | Shortest high (ps) | Shortest low (ps) | Worst share of period | Runts | Power enabled (uW) | Power disabled (uW) |
|---|---|---|---|---|---|---|---|
| tt | 12 | 576.7 | 534.0 | 0.481 | 0 | 47.9 | 28.2 |
| ss | 8 | 583.2 | 525.6 | 0.473 | 0 | 43.3 | 25.6 |
| ff | 8 | 568.6 | 542.5 | 0.488 | 0 | 53.0 | 31.0 |

A run of the same sweep at 1.3 GHz and ss (8 phases, `--frequency 1.3e9`) gave 394 ps shortest high, 355 ps shortest low (0.461 of the period) and no runts. There the first pulse after `enable` rises is 20 ps shorter than the rest. The cause was not traced further. The likely one is the latch output settling close to the rising edge of `osc`.

At 900 MHz the shortest pulses are the ordinary half periods of `osc`. The 52 % high time comes from the source inverter pair and the gating NAND, not from the events.

| Event | tt | ss | ff |
|---|---|---|---|
| `enable` rise to first rising edge of `gated` (ns) | 2.32 to 3.33 | 2.41 to 3.38 | 2.33 to 3.30 |
| `enable` fall to last falling edge of `gated` (ns) | 1.84 to 2.85 | 1.94 to 2.91 | 1.84 to 2.81 |
| `rst_n` fall to last falling edge of `gated` (ns) | 0.10 to 1.11 | 0.11 to 1.08 | 0.15 to 1.12 |

Power is the block's own supply at 900 MHz, over four periods with `enable` high and over three periods with `enable` low. The flops and latches are clocked all the time, so more than half of it remains when `enable` is low.

## Connection

| Input | Load (tt, from a 200 ps ramp) |
|---|---|
| osc | 4.3 fF |
| enable | 3.3 fF |
| rst_n | 2.8 fF |

`gated` is driven by a 0.8 um and 1.6 um inverter and is meant to drive `canlume_outbuf` (3.6 fF) over a short route. The block draws no bias current.
