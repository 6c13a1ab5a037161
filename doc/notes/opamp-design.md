# Op-amp

The op-amp is a single-stage folded cascode with an NMOS and a PMOS input pair in parallel, so its input common mode reaches from 0.4 V to 0.8 V at every corner. The NMOS pair (60 uA tail, 100 um by 1 um devices) carries most of the transconductance, because in SG13G2 an NMOS gives more gm per unit of noise than a PMOS. The PMOS pair (10 uA tail) keeps the gain when the common mode falls to 0.4 V and the NMOS pair turns off. Both pairs fold into weak-inversion cascodes, and the output branch is a cascoded NMOS mirror against a cascoded PMOS source.

The amplifier has no second stage. A 3.2 pF MIM capacitor on the output sets the dominant pole, so a larger load only improves the phase margin. The cascode gate voltages come from replica stacks (a cascode replica over a triode replica of the source or sink), which hold about 0.2 V across the folding sources and sinks over temperature.

The block has two copies, which share every device but the output mirror's sinks (XMN5, XMN6). The oscillator's copy, canlume_opamp, has 4 um by 1 um sinks for a faster mirror pole, for the reason given in the note "VCO: V-to-I bandwidth for the loop's phase margin", and the figures below are its own. The pump's copy, canlume_opamp_drawn, keeps 8 um by 2 um sinks, so its figures are those of the earlier design, which that note gives beside the present ones. The earlier design has up to 1.6 dB more gain, 2 to 3.5 % less noise and 4 to 6 deg less phase margin into 1 pF.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.14 V to 1.26 V |
| inp | input | non-inverting input |
| inn | input | inverting input |
| out | output | single-ended, high impedance |
| ib | bias | ib_amp gate voltage (10 uA reference diode, w=2u l=1u) |

The block draws no DC current from ib. Its three mirrors on ib (w=2u, 0.5u and 12u, all l=1u) carry 72.5 uA in total, and they load ib with about 96 fF of gate capacitance. With ib pulled to vss the supply current falls below 1 uA at every corner.

## Using the amplifier

You can connect the amplifier as a follower into any load from 1 pF to 20 pF without added compensation. The open-loop output resistance is several megohms, so a resistive load below about 1 Mohm costs gain directly. The input pairs are large for noise, so the input puts about 0.26 pF on the node that drives it when the amplifier is a follower, and about 0.45 pF when the inverting input is held (open loop).

The top of the output range is set by the PMOS source and cascode, which need about 0.3 V at 27 C and about 0.4 V at 125 C to keep the full gain. At 1.14 V and 125 C, a follower output at 0.8 V is only 0.34 V below the supply, and the open-loop gain falls to about 44 dB there.

Large steps are slow upwards. A follower into 20 pF slews at about 0.5 V/us up and 1 V/us down. During an upward step the PMOS output cascode passes only about 15 uA (tt), because its gate is set for the 5 uA it carries at rest.

## Results

The figures below come from the schematic testbench `bench/opamp.sp`, run through the deck runner with a 10 uA bench current into the ib diode (`python3 bench/rundeck.py bench/opamp.sp --corner tt`, the same with `--corner ss` and `--corner ff`, and `--corner tt --vdd 1.14 --temp -40`). The nominal common mode is 0.6 V and the nominal load is 1 pF.

| Figure | tt 1.2 V 27 C | ss 1.14 V 125 C | ff 1.26 V -40 C | tt 1.14 V -40 C | Target |
|---|---|---|---|---|---|
| DC gain (dB) | 64.4 | 61.5 | 66.4 | 65.6 | >= 50 |
| Gain at CM 0.4 V (dB) | 62.2 | 51.0 | 64.0 | 63.1 | >= 50 |
| Gain at CM 0.8 V (dB) | 63.1 | 44.0 | 66.5 | 63.6 | >= 50 |
| GBW, 1 pF (MHz) | 24.3 | 15.6 | 35.3 | 29.5 | 15 to 30 |
| Phase margin, 1 pF (deg) | 71.7 | 73.7 | 68.2 | 69.8 | >= 60 |
| Phase margin, 20 pF (deg) | 86.6 | 86.9 | 86.2 | 86.3 | >= 60 |
| Phase margin at CM 0.4 / 0.8 V, 1 pF (deg) | 73.8 / 70.4 | 76.1 / 73.2 | 70.7 / 66.3 | 72.8 / 68.4 | >= 60 |
| Follower error at CM 0.6 V (mV) | -0.14 | -0.40 | -0.12 | -0.11 | |
| Largest follower error, CM 0.4 to 0.8 V (mV) | 0.26 | 0.96 | 0.19 | 0.19 | <= 5 |
| Input noise at 1 MHz (nV/rtHz) | 8.4 | 11.4 | 6.4 | 6.6 | <= 10 |
| Output range with gain >= 40 dB (V) | 0.21 to 0.94 | 0.28 to 0.82 | 0.17 to 1.04 | 0.16 to 0.93 | 0.3 to 0.9 at 1.2 V |
| Input capacitance, follower / open loop (fF) | 257 / 447 | 270 / 466 | 253 / 463 | 264 / 463 | |
| Slew rate into 20 pF, up / down (V/us) | 0.50 / 0.96 | 0.41 / 0.80 | 0.63 / 1.15 | 0.49 / 0.98 | |
| Settling of a 0.3 V step into 20 pF to 3 mV (ns) | 606 | 783 | 477 | 611 | |
| Power (uW) | 117 | 107 | 129 | 106 | 60 to 120 at 1.2 V |

The output range is measured in an inverting gain-of-one loop with 10 Mohm resistors, and it counts the outputs where the open-loop gain is still 40 dB or more. The follower error includes the finite gain.

The same testbench was also run at the other supply and temperature ends of every process corner, with the corner's passives (`--corner C --vdd V --temp T` for 1.14 V and 1.26 V, -40 C and 125 C). Every point gives at least 61.5 dB at CM 0.6 V, at least 50.5 dB at CM 0.4 V and at least 67.5 deg of phase margin at CM 0.6 V.

## Limits

Two targets are missed at 125 C, and the same misses appear at 125 C in every process corner. The input noise rises to 10.9 to 11.4 nV/rtHz, because kT grows and the weak-inversion gm per current falls with temperature. The gain at CM 0.8 V falls to 42 to 44 dB at 1.14 V for the headroom reason given above, and a follower output still tracks within 1.5 mV there. At 1.26 V and 125 C the gain at CM 0.8 V is 61 dB.

The GBW spread from ss to ff (15.6 to 35.3 MHz) follows the fixed 10 uA bench bias. With the bias cell's own ib_amp output (10.8 uA at tt and 11.8 uA at ss), the ss run gave 17.0 MHz and 10.9 nV/rtHz, and its gain was 41 dB at CM 0.8 V and 48.9 dB at CM 0.4 V, below the 50 dB target (a copy of `bench/opamp.sp` with ib taken from canlume_bias, run with `--corner ss`). The pump's copy gives 50.4 dB there in the same deck.

The least phase margin into 1 pF is 65.9 deg, at CM 0.8 V at ff, 1.14 V and -40 C (`--corner ff --vdd 1.14`), where only the NMOS pair is active and the folding cascodes carry 5 uA.

## Running the testbench

Run the testbench at one corner with the deck runner, for example `python3 bench/rundeck.py bench/opamp.sp --corner ss`, or `--corner tt --vdd 1.14 --temp -40` for the cold low-supply case. The deck holds its own amplifier copies at 0.4 V and 0.8 V and at 20 pF, so one run gives every figure above. The `vcm`, `cload` and `cbig` defaults cannot be changed with `--param`, because the runner writes its values above the deck body and ngspice keeps the last definition.
