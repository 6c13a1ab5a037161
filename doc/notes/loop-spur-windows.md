# Loop: the reference spur over every window at rest

## Fault

ref_spur was the 50 MHz bin of the output's edge deviations over one ten-cycle window. The loop's slow phase wander over those ten cycles leaks into that bin, so the figure followed where the window fell more than the circuit. In the whole deck at tt of one run on the extracted pump, the lock window gave -87.4 dBc, and the same run's windows after rest, slid by one cycle at a time, gave -84.5 to -67.4 dBc. The schematic pump gave -68.4 dBc in its lock window.

## Fix

`measure.spur_dbc` now fits each window's edge deviations with one value for each output edge of a reference period plus a polynomial drift of degree 4 in time, and takes the spur from the periodic part alone. On synthetic edges with a -80 dBc spur under a 2 ps wander at the loop's 2 MHz bandwidth, the fit returns the spur within 1.5 dB and adjacent windows within 3 dB (`tests/test_measure.py`).

The loop bench reports the worst spur over the ten-cycle windows that slide by one cycle across the twenty cycles at rest: the rest test's ten and the lock window (eleven windows). In the settling run the same twenty cycles end at the run's last reference edge. Beside it the bench prints:

- spur_window_step_db, the largest change between adjacent windows;
- spur_floor_dbc, the worst spur that the same windows read from synthetic edges on the run's own reference grid with white noise at the rms edge deviation that the run's fits leave (edge_noise_fs), seed 1;
- the 50 MHz component of vctrl and, in the whole deck, of the V-to-I's output (the sense node), with the same drift fit over the same windows, and the spur that each would give through the oscillator's Kvco with no filtering (`{node}_ripple_uv`, `{node}_ripple_spur_dbc`).

## Which charge sets the spur

Runs of `python3 bench/loop.py --corner CORNER` on the schematic pump (whole deck at tt; settling runs at ss and ff, whose oscillator is behavioural behind the V-to-I's pole):

| Corner | Worst spur | Largest step between windows | Floor | vctrl at 50 MHz | sense at 50 MHz | Spur from sense |
|---|---|---|---|---|---|---|
| tt (whole deck) | -67.2 dBc | 0.6 dB | -86.4 dBc | 128.4 uV | 68.9 uV | -67.6 dBc |
| ss (settling run) | -63.0 dBc | 0.7 dB | -86.2 dBc | 362.4 uV | | |
| ff (settling run) | -61.1 dBc | 0.5 dB | -90.6 dBc | 214.2 uV | | |

At tt the sense node's 50 MHz component gives -67.6 dBc through Kvco, within 0.4 dB of the spur that the output's edges show, so the ripple at the ring's input sets the spur. vctrl's own component would give -62.2 dBc, and the V-to-I's pole (26 MHz at tt) takes about 5.5 dB of it off before the ring. At ss and ff the settling run's behavioural oscillator sees vctrl through the same pole (16.0 and 37.7 MHz), which takes 10.3 and 4.4 dB off vctrl's -54.3 and -57.2 dBc, close to the -63.0 and -61.1 dBc read.

Folded over the lock window's cycles, vctrl at tt dips by 6.6 mV within 0.4 ns of the reference edge and is back 0.5 mV above its mean by 1 ns, and moves less than 0.2 mV over the rest of the cycle. The dip is the charge that the pump's switches draw as the reset's overlap starts, about 4.2 fC on the 0.66 pF that a pulse reaches (the pulse fit of the edge deck at tt), and most of it comes back as the reset ends. The ripple's 50 MHz component, and the spur, therefore come from that edge charge's brief excursion, not from a net charge per cycle, which is zero at rest.

## On the extracted pump

The clean-clone CI run of 20e67d2 (extracted pump, every other block on its schematic) gave these figures:

| Corner | Worst spur | Largest step between windows | Floor | vctrl at 50 MHz | sense at 50 MHz | Spur from sense |
|---|---|---|---|---|---|---|
| tt (whole deck) | -73.1 dBc | 1.6 dB | -86.7 dBc | 86.98 uV | 35.96 uV | -73.3 dBc |
| ss (settling run) | -63.3 dBc | 2.0 dB | -78.4 dBc | 213.98 uV | | |
| ff (settling run) | -65.8 dBc | 0.8 dB | -90.5 dBc | 123.62 uV | | |

Every window moves the spur by 2 dB or less from its neighbour. The extracted pump's switches draw 2.52 fC from vctrl at tt where the schematic's draw 4.19 fC (the edge deck's fit, note "Loop: the model's pump pulse fitted off the core"). The sense node's ripple roughly halves with it, and the spur at tt falls by 5.9 dB, from -67.2 to -73.1 dBc. At ff vctrl's ripple falls by 4.8 dB and the spur by 4.7 dB. At ss vctrl's ripple falls by 4.6 dB but the spur moves by only 0.3 dB, and the edge noise that the fits leave rises from 112.5 to 276.5 fs. That case was not traced, and the floor stays 15 dB below the spur there.
