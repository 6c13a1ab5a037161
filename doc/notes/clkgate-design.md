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

RESULTS_TABLE
