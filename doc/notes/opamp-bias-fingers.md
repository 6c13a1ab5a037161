# Op-amp: narrow fingers in the cascode bias

The op-amp takes its cascode bias from three devices that are narrower than the fingers they copy or replicate. XMB3 (one 0.5 um by 1 um NMOS finger) copies the 2 um ib finger into the vcp feed. XMB7 (a 1 um by 1 um PMOS) is the triode replica of the 6 um PMOS folding-source fingers, and XMB8 (a 0.5 um by 2 um NMOS) is the triode replica of the 4 um NMOS folding-sink fingers. The pump's reference chain lost up to a third of its current in such fingers (note "Pump current against its V/R reference"), so the same shift was checked here. The netlist was not changed.

## Operating point

`bench/opamp_bias.sp` holds followers at CM 0.4, 0.6 and 0.8 V with 10 uA into the ib diode, one follower at CM 0.6 V with 1.25 uA into its diode (the servo amplifier's eighth of ib_amp, as XMNQ gives it in the pump), and copies of the two CM 0.6 V followers whose vcp feed is an exact quarter of the XMB1 current. It was run with `python3 bench/rundeck.py bench/opamp_bias.sp --corner C` at tt, ss and ff, and with `--corner ss --temp -40`, `--corner ff --temp 125` and `--corner tt --vdd 1.14 --temp -40` (schematic). The feed share is the XMB3 current over a quarter of the XMB1 current, which is what the 0.5 um to 2 um width ratio intends. The source and sink figures are the voltage across XMP4 and XMN6, and a margin is the device's vds minus the kit model's vdss. The replicas are meant to leave about 0.19 V across the sources and 0.2 V across the sinks.

| Condition | Feed share, 10 uA | Feed share, 1.25 uA | Across the sources, CM 0.6 V (V) | Same with an exact feed (V) | Across the sinks, CM 0.6 V (V) |
|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.931 | 0.891 | 0.184 | 0.191 | 0.248 |
| ss, 1.14 V, 125 C | 0.898 | 0.813 | 0.221 | 0.233 | 0.329 |
| ff, 1.26 V, -40 C | 1.003 | 1.063 | 0.163 | 0.163 | 0.198 |
| ss, 1.14 V, -40 C | 0.788 | 0.662 | 0.146 | 0.165 | 0.212 |
| ff, 1.26 V, 125 C | 1.046 | 1.079 | 0.229 | 0.224 | 0.313 |
| tt, 1.14 V, -40 C | 0.892 | 0.848 | 0.156 | 0.165 | 0.206 |

The vcp feed moves from 0.79 to 1.05 of its share with 10 uA and from 0.66 to 1.08 at the servo's bias, close to the 0.67 to 0.97 of the pump's 0.5 um finger. Its effect on the folding sources is small, because the replica stack sets vcp from the logarithm of the feed current and the triode drop of XMB7. The sources keep 7 mV less than with an exact feed at tt, 18 mV less at ss and -40 C, 12 mV less at ss and 125 C, and 5 mV more at ff and 125 C. XMB5, the vcn feed, is a 4 um finger like those of XMB2 and keeps its share within 1.2 %.

The sinks sit at 0.20 to 0.21 V at the cold corners, as the replica intends, but at 0.31 to 0.33 V at 125 C. With the output at 0.4 V the NMOS output cascode XMN4 is then 66 mV short of its vdss at ss and 62 mV at ff and 125 C. A copy of the netlist with XMB8 drawn as one 2 um by 8 um finger (the same W/L) left 0.300 V across the sinks at ss and CM 0.6 V instead of 0.329 V, so about 29 mV of the rise at 125 C comes from the narrow finger and the rest from the replica's own temperature drift.

At the servo's bias the sources keep only 0.07 to 0.13 V and run 23 to 46 mV below vdss at every condition (21 to 42 mV with an exact feed), so this comes from the eighth current through the triode replica and not from the finger width.

## Gain

`make opamp CORNER=C` (schematic) gave the figures that the op-amp's design note carried at tt, ss and ff before the oscillator's copy got shorter output-mirror sinks. Those are still the pump's copy's figures. The same bench on two copies of the netlist, one with the exact quarter feed and one with XMB8 as a 2 um by 8 um finger and XMB7 as a 4 um by 4 um finger, gave the following open-loop gains.

| Condition | Netlist, CM 0.4 / 0.6 / 0.8 V (dB) | Exact feed (dB) | Wide triode replicas (dB) |
|---|---|---|---|
| tt | 63.4 / 65.4 / 63.6 | 63.7 / 65.6 / 63.6 | 63.2 / 65.4 / 63.7 |
| ss | 52.6 / 62.5 / 44.1 | 52.9 / 62.7 / 41.8 | 56.0 / 62.5 / 43.7 |
| ff | 65.1 / 67.2 / 67.1 | 65.1 / 67.2 / 67.1 | 64.7 / 67.2 / 67.1 |
| ss, 1.14 V, -40 C | 61.7 / 65.8 / 64.0 | 62.7 / 66.8 / 64.1 | 60.2 / 65.7 / 64.0 |

The feed's shift costs at most 1.0 dB, and at ss and CM 0.8 V it gives 2.3 dB back, because the low feed raises vcp and with it the room under the PMOS output cascode. The narrow replicas cost 3.4 dB at ss and CM 0.4 V (52.6 dB against 56.0 dB), where the NMOS output cascode under XMB8's sinks runs short of vdss, and they give 1.5 dB back at ss and -40 C. Every gain stays at 50 dB or more except the known miss at CM 0.8 V and 125 C, which the narrow feed makes smaller. Phase margin, noise and output range moved by 0.9 deg, 0.1 nV/rtHz and 10 mV at most in the copies.

## What a change would need

XMB8 drawn as a wider finger of the same W/L (2 um by 8 um) would take back about 29 mV of sink headroom and 3.4 dB at ss and CM 0.4 V. It would then need its W/L trimmed again for 0.2 V at tt, and the op-amp layout redrawn in the pump, where the bias row would grow by the longer device. A vcp feed set by finger count would need the ib diode and XMB1 in four 2 um fingers each and XMB3 as one of them, which also changes the bias cell's ib_amp diode. Neither change is needed to meet the op-amp's gain target, and neither was made.
