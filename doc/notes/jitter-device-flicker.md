# Jitter: ring flicker by device

The jitter estimate first upconverted each ring node's flicker from the node's total density, the sum over the devices that feed it. On a ring node the pull-up PMOS conducts while h is mostly positive and the pull-down NMOS while it is mostly negative. Taken together, the NMOS part of the mean of h sqrt(S) subtracts from the PMOS part, although the two devices' flicker is independent and should add in power.

| Ring node | PMOS term | NMOS term | Node total, squared | Devices in power |
|---|---|---|---|---|
| ring1 (XMP3, XMN3) | 96.5 | -8.2 | 7794 | 9372 |
| ring2 (XMP1, XMN1) | 95.1 | -8.0 | 7586 | 9104 |
| ring3 (XMP2, XMN2) | 93.2 | -8.2 | 7229 | 8747 |

Each term is the mean over the 16 bias points of h sqrt(S_flicker) at 1 MHz, in rad/s per root hertz, and the last two columns are its square before the division by (2 pi f)^2. Over the three nodes the devices in power give 20 % more flicker phase noise than the node totals. The figures come from the ring noise decks of `python3 bench/jitter.py --corner tt` on the schematic. In those decks each ring device feeds only its drain node.

The fix upconverts each device's flicker on its own and adds the devices in power. At tt, for the same circuit and lock point, the ring's share rose from 4.28 ps to 4.61 ps and the estimate from 9.10 ps to 9.26 ps. The earlier figures are the ones that the model bench printed under the sign-off before the fix. The PMOS pull-ups give 99.3 % of the ring's flicker at 1 MHz.
