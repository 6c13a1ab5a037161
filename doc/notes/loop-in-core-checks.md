# Ten-cycle run: the model's parameters in the core

The settling run's oscillator and dividers are fitted from the same block benches as the model, so a wrong Kvco, V-to-I pole or vctrl capacitance in the model would pass the agreement rows there. The ten-cycle transistor run therefore measures two of them in the whole core at every corner, and the rows in_core_kvco and in_core_dip hold the model to 5 % of each.

| Check | In the core | In the model |
|---|---|---|
| Kvco | a third pre-run with the PFD disabled 30 mV above the tuned Vctrl, against the tuned pre-run's frequency | the secant of the model's f(V) over the same two Vctrl values |
| vctrl dip of one pump pulse | vctrl 1 ns before the first fb edge, which leads the reference by about 0.3 ns, less its lowest value up to 2 ns after the reference edge | the model's pulse dip from rest at the same Vctrl for the same lead, on the capacitance that a pulse reaches and with the switches' edge charge ("Ten-cycle run: what one pump pulse meets on vctrl", Third attempt) |

## First figures

From `python3 bench/loop.py --corner CORNER` with the step at 0.8 us (schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| Kvco, core | 600.7 MHz/V | 532.7 MHz/V | 641.7 MHz/V |
| Kvco, model | 602.2 MHz/V | 534.8 MHz/V | 644.2 MHz/V |
| in_core_kvco | 0.24 % | 0.38 % | 0.38 % |
| lead of fb at the first pulse | 375 ps | 394 ps | 360 ps |
| dip, core | 17.58 mV | 15.28 mV | 19.01 mV |
| dip, model | 7.47 mV | 6.06 mV | 8.93 mV |
| in_core_dip | 57.5 % | 60.3 % | 53.0 % |

The model's Kvco holds. The dip does not. In the core, vctrl falls by 17.6 mV at tt within 0.8 ns of the fb edge, is back to 7.5 mV below its start 1.5 ns after it (the model's figure), and then recovers with a time constant of a few nanoseconds before the slower R x C2 relaxation that the model has. The model puts the 0.99 pF that an AC run at 1 MHz measures on vctrl with every block attached behind no resistance, while the pump's pulse reaches only part of it at first. The in_core_dip row is unmet and listed in `signoff/pending`. The remedy is a vctrl capacitance measured at the speed of the pump's pulses, given to the model where the pulse's shape matters, which is the model repair that follows this change.
