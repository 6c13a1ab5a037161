# Clock gate: short pulse after a reset near the osc rising edge

In the first version, rst_n cleared both synchronizer flops directly, and the latch was cleared through its input in the low phase of osc. In the phase sweep at tt, rst_n falling about 185 ps into the osc period (just before the rising edge of osc) gave a high pulse on `gated` of 469 ps against 577 ps for a full one, with the low pulse ahead of it stretched to 642 ps.

The cause is that the cleared second flop changed the latch input while the latch was closing. The latch stored a partial level, and the gating NAND started its pulse late. The window is narrow but has no lower bound on the pulse, so a finer sweep would find true runts.

The reset for the second flop now goes through its own latch, transparent while osc is high. The second flop, and with it the latch input, can then only change while the latch is opaque. A reset edge close to the falling edge of osc has half an osc period to settle before the latch closes. The first flop is still cleared directly by rst_n. The same sweep point now gives 577 ps and 534 ps.

That latch gave a reset close to the falling edge of osc only half a period to resolve, which a bisected phase showed as a cut pulse, and it was later removed (`clkgate-reset-metastable.md`).
