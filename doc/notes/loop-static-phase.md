# Whole loop: 64 ps of static phase error

The whole loop on transistors at the typical corner locks with fb 64 ps ahead of ref in the sign-off run, against the stretch limit of 20 ps. The settling runs give 64 ps at ss and 141 ps at ff. With fb early, each dn pulse is wider than its up pulse, which removes about 1.2 fC from vctrl every cycle at tt. Some other path must therefore put the same charge onto vctrl each cycle at zero phase error.

The pump alone gives only 0.21 fC a cycle for simultaneous 400 ps pulses (`make pulse`), worth 12 ps. The rest has not been traced yet. The likely path is the meeting of the PFD and the pump: up and dn leave their flip-flops with different loads, and the crossings of up with upb and of dn with dnb sit at different levels, so the two steering pairs may switch at different times.

The row static_phase is a stretch row and gates nothing. The next step is a bench of the real PFD driving the pump that measures the charge a cycle at zero phase error.
