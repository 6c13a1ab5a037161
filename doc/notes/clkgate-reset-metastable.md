# Clock gate: metastable close after a reset

A reset or a lost reference drops `rst_n` at any phase of `osc`. In the gate before this fix, the second flop was cleared through a retiming latch (`rst_hold`, transparent while `osc` is high, held by a minimum-size keeper), and that latch closes on the falling edge of `osc`. When `rst_n` fell just before that edge, the latch closed on a moving input and hung near mid-rail. It had only the low half of the period to resolve, and that is the same half in which the output latch is transparent, so the output latch closed on a half level at the next rising edge of `osc` and the gating NAND passed a cut pulse or a runt. The window is a fraction of a picosecond wide, and the 12 phases of the sequence bench, 92.6 ps apart, never land in it.

## Run that showed it

The sequence bench now finds, for each opening and close, the pair of neighbouring phases across which the gate's last pulse (or first pulse) moves by a whole period, and bisects that interval to 0.01 ps. Each bisection round is one deck with a gate for each sequence, started on the levels that its pins hold just before the change that decides. Sequences that are the same from that change on share a gate, so 5 gates cover the 9 named cases. After the bisection, four gates at 0.15, 0.4, 1.1 and 3 ps before the step of the sequence with the shortest pulse run in one more deck. The stage whose dwell near mid-rail grows towards the step is the one that resolves there, and its time constant is fitted to the growing difference between the two nearest gates on that stage, which share the deck's time steps. Every probe is judged like a phase, so the row takes the shortest pulse over the 12 phases and every bisected phase. The step can move by up to 0.3 ps from one deck to the next with the time steps, so the bisection ends on two probes that resolve opposite ways in their own decks, not on a single phase that holds for every deck.

The table gives the netlist before the fix, from `python3 bench/clkgate_sequence.py --corner C --gate OLD`, with `OLD` the gate netlist of the commit before this fix, on the schematic.

| Corner | 12 phases alone (%) | Row with bisection (%) | Shortest pulse (ps) | Runts | Step of the reset close (ps) | Stage | tau (ps) | Longest dwell (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 96.5 | 50.2 | 277.7 | 0 | 630.70 | reset hold | 52.0 | 441 | 309 |
| ss | 95.3 | 0.0 | runt | 3 | 616.28 | reset hold | 75.3 | 611 | 324 |

At tt the last pulse of the reset close shrank from 576 ps to 462, 419, 372 and 278 ps over the last four rounds. At ss it shrank to 134, 84 and 19 ps, and three probes left a runt. Every other close and opening bisected clean at both corners, with whole pulses at every probe.

## Fix

`rst_n` now clears the first flop only, and the retiming latch is gone. The second flop samples the cleared first flop on the next rising edge of `osc`, as it samples any change of `enable`. Its master then has the high half of the period and its slave the low half before the output latch closes, so the stage that meets a reset at a random phase has a whole period to resolve. The second flop and the output latch are cleared at once only by the start-up clear.

Each latch of both flops was rebuilt so that it resolves fast. The master is an inverter (0.6 um and 0.9 um) held by a clocked inverter of the same sizes, in place of a NAND, a minimum keeper inverter and a keeper pass gate, so its loop has two nodes instead of three and no stacked input pair. The slave is built the same way. A 0.6 um nmos on each latch clears it, sized to override the pull-up that holds the other state. The clock inverters grew to 0.6 um and 1 um to drive the larger clocked devices with the same edges.

The first repair let `rst_n` clear nothing and fed the first flop the AND of `enable` and `rst_n`. It failed at ss and is described in `clkgate-reset-request.md`.

A close on reset now takes 0.8 to 2.0 periods of `osc` from the change to the last falling edge of `gated`, against 0.3 to 1.2 periods before, because the second flop waits for its next rising edge. That is still under the closes through `enable` (1.7 to 2.7 periods), and every later change of the logic's sequences comes after it, the bench's shortened waits of four periods included.

## Results after the fix

From `python3 bench/clkgate_sequence.py --corner C` on the schematic, one single-threaded process a corner beside two other bench processes. The resolution time constant is that of the stage at the step of the sequence with the shortest pulse.

| Corner | Row (%) | Shortest pulse (ps) | Where | Runts | Bisected cases | Interval (ps) | Stage | tau (ps) | Longest dwell (ps) | Reset close (periods) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 96.4 | 533.5 | clock good at 185.19 ps, phase run | 0 | 5 | 0.0057 | first flop | 43.5 | 500 | 0.94 to 1.86 | 261 |
| ss | 95.1 | 525.3 | reset at 882.52 ps, bisected | 0 | 5 | 0.0057 | second flop | 55.2 | 655 | 1.07 to 1.99 | 236 |
| ff | 97.6 | 541.0 | reset at 1041.67 ps, bisected | 0 | 5 | 0.0057 | second flop | 24.6 | 415 | 0.82 to 1.74 | 207 |

The shortest pulses are the gate's ordinary low pulses at every corner, and no probe left a cut pulse. The stage's time constant is 2 to 5 % of the 1111 ps period that it has. The power-on case of the bench gave no pulse at any corner.

The whole bench process (Icarus, Python and ngspice) took 118 to 127 s of CPU a corner without the bisection (the bench before this fix, 6.1 minutes over the three corners) and 207 to 261 s with it (11.7 minutes). Each of the 15 added decks costs about 9 s, of which about 2 s is loading and the operating point.
