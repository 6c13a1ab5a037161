# Charge pump (canlume_pump)

## Design

The pump sources and sinks about 20 uA. The up current comes from a cascoded PMOS mirror (XMP1, XMP2) fed by a wide-swing reference at 5 uA, and the down current from a cascoded NMOS mirror (XMN1, XMN2). Transmission-gate switches at the mirror drains steer each current either to vctrl or to a dump node. The dump node is driven by a unity-gain buffer (canlume_opamp) that follows vctrl, so each mirror drain stays at the vctrl level whichever way its current goes, and no charge is shared when a switch turns on.

The up and down currents are matched by the op-amp feedback scheme of Frequency Synthesizer Fundamentals, section 2.2.2. A replica branch holds copies of both stacks and of one switch each, always on, joined at a replica drain node. The servo amplifier compares that node with vctrl and drives the gate of the down mirror and its replica. Each main stack then sees the same terminal voltages as its replica, so the down current follows the up current at the actual Vctrl, even where a cascode leaves saturation. The servo loop is compensated by a Miller capacitor with a nulling resistor between the mirror gate and the replica drain.

Both amplifier inputs sense vctrl through a 26 kohm resistor, which keeps their gate capacitance off the pump pulses.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V |
| up, upb | input | up current to vctrl while up is high, to the dump node while upb is high |
| dn, dnb | input | down current from vctrl while dn is high, from the dump node while dnb is high |
| ib_pump | bias | gate voltage of the 20 uA ib_pump reference (eight 1 um by 8 um fingers), drives three such fingers |
| ib_amp | bias | gate voltage of the 10 uA ib_amp reference, drives the dump buffer's bias |
| preset | input | high joins vctrl to the buffered vmid |
| vmid | input | ladder tap at vdd/2, sees only an amplifier gate |
| vctrl | output | loop filter node |

Drive up/upb and dn/dnb as true complements. Each drive sees one 6 um and one 3 um switch gate (l=0.13u).

## Results

All figures come from schematic simulation.

| Figure | Value | Deck and conditions |
|---|---|---|
| Up/down mismatch, Vctrl 0.45 to 0.75 V | 0.0014 to 0.029 % | `bench/pump.sp`, tt, ss, ff at 1.14 and 1.26 V, -40, 27 and 125 C |
| Up/down mismatch, Vctrl 0.43 to 0.79 V | 0.030 % worst | same runs |
| Up/down mismatch, 20 mismatch samples | 2.25 % worst | `signoff sim signoff/canlume.toml pump --corner tt --samples 20` |
| Pump current at Vctrl 0.6 V | 20.3 uA | `bench/pump.sp`, tt |
| Pump current over the V/R current | 0.999 to 1.030 | `bench/pump.sp`, the 18 conditions above |
| Pump current range | 16.8 to 24.5 uA | the 18 conditions above |
| Servo crossover | 1.9 to 10.3 MHz | `bench/pump_servo.sp`, tt, ss, ff, Vctrl 0.40 to 0.82 V |
| Servo phase margin | 71.4 deg worst (ss, 0.82 V) | same runs |
| Charge of 0.5 ns and 1 ns pulses | 0.969 to 0.997 times Icp x width | `bench/pump_pulse.sp`, tt |
| Charge of 0.5 ns and 1 ns pulses | 0.937 to 1.013 times Icp x width | `bench/pump_pulse.sp`, ss and ff |
| Net charge of 400 ps up and down pulses together | +0.55 fC a cycle (30 ps of Icp) | `bench/pump_pulse.sp`, tt |
| Net charge of 400 ps up and down pulses together | +0.28 fC (ss) and +0.61 fC (ff) a cycle, 19 and 28 ps of Icp | `bench/pump_pulse.sp`, ss and ff |
| Supply current, both switches off | 167 uA (201 uW at 1.2 V) | `bench/pump_pulse.sp`, tt |
| Supply current, both switches off | 162 uA (ss, 1.14 V) and 184 uA (ff, 1.26 V) | `bench/pump_pulse.sp`, ss and ff |
| Capacitance on vctrl | 0.56 pF below 3 MHz, 48 fF at 100 MHz | small-signal, tt |

In `bench/pump_pulse.sp` Icp is the charge of a 10 ns up pulse over 10 ns (18.1 uA at tt), counted at the pump's vctrl port over a 90 ns window. It reads about 10 % below the current of `bench/pump.sp`, where a source holds Vctrl, and the cause of the difference with the filter load was not isolated. The pulse figures were run with `make pulse` after the unit-finger repair. The same deck with the netlists from before that repair gives +0.47 fC and 28 ps at tt, so the rise from the 0.21 fC first recorded here does not come from the repair, and its cause was not looked for.

The pump current follows ib_pump, so its spread over the conditions is that of the bias cell's V/R reference. Every device that copies it is built from one finger, as `doc/notes/pump-reference-fingers.md` explains, and you should keep it so. The servo crossover is fixed by the servo amplifier netlist as well as by the Miller network, so you should rerun `bench/pump_servo.sp` at ss and ff after any change to canlume_opamp.

## Preset

While preset is high the dump buffer takes its input from vmid, and a transmission gate (about 500 ohm) joins vctrl to the dump node. Vctrl is then held at vmid by the buffer, and any pump current that up or dn steers to vctrl flows through the gate into the dump node. This leaves vctrl 9.4 mV above vmid with up held high and 9.5 mV below with dn held high (tt). From a filter discharged to 0.2 V, vctrl reaches vmid within 3 mV and the 17 pF node within 29 mV after 1 us of preset (`bench/pump_pulse.sp`, tt). At ss the 17 pF node is still 44 mV short after 1 us, and at ff 15 mV. The 19 kohm filter resistor sets most of that time.

## Connecting the pump

The pump hangs about 0.56 pF on vctrl at loop frequencies, mostly the two amplifier input pairs behind the sense resistor. You must count it against the 0.3 pF that the loop filter allows for all blocks together.

The supply current is about 51 uA in the stacks and bias branches, 16 uA in the servo amplifier (run at an eighth of ib_amp) and 99 uA in the dump buffer (tt).

The dump buffer can source or sink the full pump current only for short times. When one current is steered to the dump node for hundreds of ns, as in frequency acquisition, the dump node moves by tens of mV (up to 43 mV during a 10 ns up pulse at tt), which does not upset the match once the loop is locked.
