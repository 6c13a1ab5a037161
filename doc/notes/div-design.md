# Feedback dividers

The feedback path divides the oscillator by 12, 14, 16 or 18 in two cells. `canlume_div2` halves osc with a true single-phase clock (TSPC) flip-flop, so only one small stage runs at the full oscillator rate. `canlume_divn` is a static synchronous counter clocked by half that divides by 6 to 9 and produces fb, the 50 MHz clock of the phase detector. Both cells use their own transistors only.

## Ports

| cell | port | direction | behaviour |
|---|---|---|---|
| canlume_div2 | osc | in | oscillator, rail to rail, 3.3 fF at tt |
| canlume_div2 | half | out | osc / 2, rail to rail, changes on the rising edge of osc |
| canlume_div2 | pd | in | high stops the clock and holds half high |
| canlume_divn | half | in | clock, counts on its rising edge, 3.9 fF at tt |
| canlume_divn | ratio1, ratio0 | in | static, 00 to 11 selects /6 to /9 |
| canlume_divn | fb | out | high for one half period per cycle, rising edge retimed to half |
| canlume_divn | pd | in | high stops the clock, the count is kept |

Input capacitance is the charge drawn on a full swing divided by vdd, with the cell running. It is 3.1 to 3.5 fF for osc and 3.7 to 4.1 fF for half over ss, tt and ff.

## Divide-by-two

A NAND of osc and not pd gates the clock, and an inverter restores its polarity, so clk is low while powered down. The TSPC stage feeds its inverted output qb back to its input. An inverter buffers qb to half. While pd is high, one NMOS holds qb low, so every node of the cell is driven and no current flows apart from leakage. When pd falls, the first rising edge of osc toggles half.

## Counter

Bits q2 to q0 count up. The carry out of state 7 sets q3 for one clock, and while q3 is high the next clock loads the start value 3 - ratio into q2 to q0 (that is, the inverse of ratio1 and ratio0 into q1 and q0). The cycle runs from the start value to 8, so its length is 6 + ratio.

| ratio1 ratio0 | start value | cycle | overall N |
|---|---|---|---|
| 00 | 3 | 3 to 8 | 12 |
| 01 | 2 | 2 to 8 | 14 |
| 10 | 1 | 1 to 8 | 16 |
| 11 | 0 | 0 to 8 | 18 |

No reset is needed. A state from 9 to 15 leaves for a state below 8 within two clocks, and every state below 8 lies on the way to the cycle. fb is taken from the q3 flip-flop through three tapered inverters, so its rising edge follows the rising edge of half by one clock-to-output delay and the driver's delay, whatever the ratio. The driver is skewed for the rising edge of fb, the only edge that the PFD uses (`doc/notes/div-fb-driver.md`). The flip-flops are static transmission-gate master-slave cells (`canlume_divn_flop`), and each next-state function is one complex gate. A NOR of half and pd makes the local clock, which stops high while powered down.

## Device count

`canlume_div2` has 20 transistors. `canlume_divn` has 114 (four flip-flops of 16 and 50 in the clock, logic and fb driver).

## Results

All figures come from schematic simulation of the dividers testbench, with a pulse through two inverters driving osc, div2 driving divn, and 20 fF on fb for the phase detector inputs and the top-level wire. Delay is taken from the osc rising edge that starts the chain to the fb rising edge. Power is the sum of both cells over whole fb periods.

| corner | osc | ratio | count per fb | delay | div2 / divn delay | power |
|---|---|---|---|---|---|---|
| tt | 900 MHz | 00 to 11 | 12, 14, 16, 18 | 486 ps | 162 / 324 ps | 85 to 92 uW |
| ss | 1.8 GHz | 00 to 11 | 12, 14, 16, 18 | 694 ps | 229 / 465 ps | 152 to 164 uW |
| ff | 400 MHz | 00 to 11 | 12, 14, 16, 18 | 371 ps | 126 / 245 ps | 42 to 46 uW |
| ss, 1.14 V, -40 C | 1.8 GHz | 11 | 18 | 672 ps | 221 / 452 ps | 151 uW |
| ff, 1.26 V, 125 C | 400 MHz | 11 | 18 | 403 ps | 137 / 265 ps | 45 uW |

At tt and 900 MHz the divide-by-two draws 47 uW and the counter 38 to 44 uW. The fb rising edge takes 36 ps (10 to 90 %) at tt, 47 ps at ss and 61 ps at ff. Half has a duty cycle of 51 to 56 %. While powered down with osc still running, both cells together draw 474 nW at ff, 1.26 V and 125 C, the highest of the corners run, where they drew less than 300 nW before the fb driver (`doc/notes/div-fb-driver.md`).

The chain still counted correctly at ss with osc at 3.0 GHz (ratios 00 and 11, half duty cycle 60 %) and miscounted at 3.3 GHz (ratio 11). At ff, 1.26 V and 125 C, where the TSPC dynamic nodes leak most, it counted correctly down to 25 MHz, the lowest rate run.

Started from each of the 16 counter states at ratio 11 and at ratio 00, with the divide-by-two dynamic nodes set to mid-supply and no power-down, the first fb period was already correct every time.

## Running the testbench

You run one corner with the deck runner, for example `python3 bench/rundeck.py bench/dividers.sp --corner ss`, at the default 900 MHz and ratio 11. The deck prints `ratio_ok`, `first_ok`, `half_ok`, `delay_ps`, `power_uw` and the figures behind them. You change the input frequency, the ratio or the start state with `--param` (for example `--param fin=1.8e9 --param ratio=0`), or run a whole plan with the dividers sweep script.

| command | runs |
|---|---|
| `python3 bench/dividers_sweep.py` | every ratio at tt 900 MHz, ss 1.8 GHz and ff 400 MHz, ratio 11 at the two crossed corners |
| `python3 bench/dividers_sweep.py --corner ss` | the ss rows only |
| `python3 bench/dividers_sweep.py --states 3` | ratio 11 at tt from each of the 16 counter states |
| `python3 bench/dividers_sweep.py --set fin=2.4e9` | the whole sweep with every run at 2.4 GHz |
