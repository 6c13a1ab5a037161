# VCO: starved ring without headroom

The first oscillator starved each ring stage with its own PMOS source and NMOS sink, both at 25 times a diode carrying the reference current. At the typical corner it ran at about a third of the frequency predicted from I/(3 C Vdd).

The sources were sized at the density of their diode, so they needed about 0.45 V of overdrive and sat in triode with only 0.1 V across them. The ramps on the ring nodes were then set by the partly-on inverter devices, not by the mirrored current.

The ring was changed to three full inverters on a common starved rail, fed by two PMOS copies (the fixed part and the Vctrl/Rv part) that sum their currents on the rail. The rail copies run at 3 uA/um with l=0.5u, which keeps them saturated with the rail at 0.84 V and vdd at 1.14 V. The ring devices stay at minimum length, because at twice the length the rail rose to 1.0 V at the slow cold corner.
