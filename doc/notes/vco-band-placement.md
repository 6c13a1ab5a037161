# VCO: band placement against temperature

The first band plan put 900 MHz at a middle band code with Vctrl near 0.6 V at the typical corner. The range rows could not be met that way.

The fixed part of the ring current comes from ib_osc, which is a constant-gm current. It rises by about 70 % from -40 C to 125 C, and the rail voltage falls with temperature as well. The fastest condition is therefore ff at 125 C (not at -40 C), and the same band and Vctrl run about 1.6 times faster there than at the typical corner. The slowest condition is ss at -40 C and 1.14 V, about 0.75 times the typical frequency.

To keep code 0 at Vctrl 0.45 V under 600 MHz in the hot fast corner and code 31 at 0.75 V over 900 MHz in the cold slow corner, the bands were scaled so that the typical corner spans 325 MHz to 1376 MHz. At the typical corner, 900 MHz then falls on code 26 at Vctrl 0.6 V. The loop's band search must cope with this, because codes 27 to 31 are only used at slow corners.

The rail ring also gives f proportional to about I^0.7, because the rail voltage rises with the current. The fixed part was set equal to the Vctrl/Rv part at 0.6 V (not 1.5 times it), which gives Kvco/f between 0.61 and 0.71 per volt at the typical corner.
