# VCO: ring oscillator

canlume_vco is a three-stage ring of full inverters on a common starved rail. Two PMOS current copies feed the rail: a fixed part from ib_osc and a part equal to Vctrl/Rv from the V-to-I. The rail voltage settles where the ring draws exactly this current, near 0.76 V at the typical corner. Each ring node carries a fixed capacitor and a 5-bit binary bank of cap_cmim, switched to ground by NMOS switches. A first squarer runs from the rail, so its threshold follows the ring's swing, and two inverters on vdd restore the output to full swing.

## Ports

| port | direction | behaviour |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V |
| pd | in | high stops the ring, the V-to-I and the fixed copy (22 nA left at tt) |
| settle | in | high bypasses the 470 kohm filter resistor of the fixed reference |
| vctrl | in | 0.45 to 0.75 V tuning range, about 260 fF (op-amp input) |
| ib_osc | in | gate of the 20 uA reference diode in canlume_bias |
| ib_amp | in | bias gate of the V-to-I op-amp |
| band4..band0 | in | band code, a high bit switches its capacitors out, so a higher code runs faster |
| osc | out | rail-to-rail, duty 46 to 53 % at tt and 41 to 54 % over the corners, drives 15 fF |

## Current

The ring current is 0.8 mA from ib_osc (filtered, then copied 40 times) plus 4 Vctrl/Rv with Rv = 3 kohm. At 0.6 V the two parts are equal. The rail ring runs at about f proportional to I^0.7, so this split gives a band span near 20 % across Vctrl 0.45 to 0.75 V and Kvco/f near 0.65 per volt at the typical corner. The block draws 2.13 mA at 900 MHz at the typical corner (2.6 mW, op-amp included, bias cell not included).

## V-to-I

canlume_opamp drives the gate of XMV, so that its drain resistor Rv carries vctrl. The gate carries a 13.5 pF PMOS capacitor (XMCG) in series with a 160 ohm rppd resistor (XRZ). They set the loop crossover between 15 and 45 MHz over the corners and Vctrl 0.40 to 0.82 V, with at least 62.9 degrees of phase margin and 8.8 dB of gain margin (bench/vtoi_loop.sp, schematic). The closed V-to-I has a bandwidth of 28 to 123 MHz from vctrl to ring current over the tuning range. The note "VCO: V-to-I bandwidth for the loop's phase margin" gives the sizing and the figures at each corner.

## Fixed current and settle

The gate of the fixed copy (XMF) is filtered by 470 kohm and about 10 pF of NMOS gate, with a corner of 25 kHz at tt and 27 kHz at ff. You must hold settle high after power-up until the node has charged. With settle held high from the release of pd, the frequency at tt is within 0.16 % of its final value 0.5 us after the release, and within 0.12 % at the end of a 1.28 us wait (`make wake CORNER=tt`, schematic).

## Bands

At the typical corner the bands run from 326 MHz (code 0, 0.45 V) to 1372 MHz (code 31, 0.75 V), the largest step is 7.8 %, and the least overlap is 64 %. 900 MHz falls on code 26 at 0.604 V, where Kvco is 595 MHz/V. The bands sit low at the typical corner because the constant-gm fixed current rises strongly with temperature, and ff at 125 C runs about 1.6 times faster than tt.
