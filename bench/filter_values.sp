* Canlume loop filter values
.include $ROOT/netlist/canlume_filter.spice

* filter driven from a held vctrl
vcontrol vctrl 0 dc 0.6 ac 1
xfilter vctrl 0 canlume_filter

.control
echo "filter: admittance at 100 Hz and 10 MHz"
ac lin 1 100 100
let admittance = -i(vcontrol)
let omega = 2*pi*frequency
let c_low = imag(admittance)/omega
set low_plot = $curplot

* At 10 MHz C1 is below 1 ohm against 19 kohm, so the real part is 1/R1 and the imaginary part is C2 with its wires.
ac lin 1 10meg 10meg
let admittance = -i(vcontrol)
let omega = 2*pi*frequency
let r1 = 1/real(admittance)
let c2 = imag(admittance)/omega
let c1 = {$low_plot}.c_low - c2
let r1_kohm = r1/1e3
let c1_pf = c1*1e12
let c2_pf = c2*1e12
let zero_khz = 1/(2*pi*r1*c1)/1e3
echo "r1_kohm = $&r1_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "zero_khz = $&zero_khz"
.endc
.end
