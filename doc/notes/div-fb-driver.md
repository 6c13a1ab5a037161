# Dividers: fb output driver

`canlume_divn` drives fb from the q3 flip-flop through three inverters. The flop's slave output q3b feeds a small first stage, and each stage is about three times the one before, up to a final stage sized for the load that fb drives in `canlume_core`. Three inversions of q3b give q3, so fb keeps its polarity and its port. The stages are skewed for the rising edge of fb, the only edge on which the PFD acts, and the falling edge is left slower.

| Stage | Input | PMOS (um) | NMOS (um) | Reason |
|---|---|---|---|---|
| XMPF1, XMNF1 | q3b | 1.2 | 0.3 | light load on the flop's slave output, pulls up hard |
| XMPF2, XMNF2 | fb1 | 2 | 2 | taper near three, pulls down hard |
| XMPF3, XMNF3 | fb2 | 12 (6 fingers) | 4 (6 fingers) | fb's load, rises like the reference |

fb carries 5 fF of wire in the cell and 15 fF in the core, the clock pin of the PFD's fb flip-flop (`sg13g2_dfrbp_2`) and the input of its sampler buffer (`sg13g2_buf_1`), about 25 fF in all.

## Cause

fb used to come from q3b through one inverter of 3.2 by 1.6 um. The slave output of the flop, 0.6 by 0.4 um, drove that inverter's gates, so q3b moved slowly and fb rose in 58 ps from 20 to 80 %. The reference at the PFD rises in 21 ps, from the loop bench's inv_1 and inv_2. The PFD's two flip-flops then see the two edges differently, and the charge at zero phase error moves. With vctrl held, the zero-charge phase was -20 ps against -4.6 ps with matched edges, and a three-inverter driver gave -6.1 ps.

## Sizing

Each candidate was run on a copy of the dividers testbench at tt and ratio 11, with 20 fF on fb, reading the 20 to 80 % rise of fb (schematic). A taper of three with PMOS twice the NMOS gave 47 ps with the old final stage and 27 ps with a final stage three times larger, since each stage then rose or fell in 35 to 55 ps. Skewing the first two stages for the edges that lead to the rising edge of fb brought it to 26 ps, and the final stage of 12 by 4 um to 24.5 ps. The falling edge of fb takes about 43 ps.

## Divider figures

`python3 bench/dividers_sweep.py --corner tt` (900 MHz, ratios 00 to 11, 20 fF on fb, schematic). The figures before the change come from `doc/notes/div-design.md`, from the dividers testbench as it stands. The sweep now also prints fb_rise_ps.

| Figure | Before | After |
|---|---|---|
| osc to fb delay | 460 ps | 486 ps |
| divn delay (half to fb) | 298 ps | 324 ps |
| fb rise, 10 to 90 % | 88 ps | 36 ps |
| power, both cells | 82 to 87 uW | 85.0 to 91.7 uW |
| divn power | 35 to 40 uW | 37.6 to 44.4 uW |

The driver adds 26 ps of delay and 2 to 5 uW, the most at ratio 00, where fb runs fastest. Every ratio counted right from the first period.

`python3 bench/dividers_sweep.py --corner ss` and `--corner ff` (schematic) gave the rows below, against the figures of `doc/notes/div-design.md` before the change.

| Corner | osc to fb delay, before and after | Power, before and after | fb rise, 10 to 90 %, after | Powered down, after |
|---|---|---|---|---|
| ss, 1.8 GHz | 662 and 694 ps | 147 to 156 and 152 to 164 uW | 47 ps | 25 nW |
| ff, 400 MHz | 345 and 371 ps | 41 to 43 and 42 to 46 uW | 61 ps | -4 nW |
| ss, 1.14 V, -40 C | 638 and 672 ps | 146 and 151 uW | 40 ps | 16 nW |
| ff, 1.26 V, 125 C | 377 and 403 ps | 43 and 45 uW | 75 ps | 474 nW |

At ff, 1.26 V and 125 C the powered-down draw is 474 nW against less than 300 nW before. The final stage adds 16 um of device width, whose leakage is the likely cause, and that was not checked. The fb edge at ff is slower than at tt in the bench's reading, and the cause was not traced. The powered-down figure at ff is the bench's average of a current near zero and carries its sign.

The counter's speed is unchanged. With `python3 bench/rundeck.py bench/dividers.sp --corner ss --param fin=3.0e9 --param ratio=3` the chain counted 18 in every period at 3.0 GHz (half duty cycle 60 %) and 10 at 3.3 GHz, as before the change.

## Zero-charge phase

`bench/pfd_divider.sp` is the PFD-into-pump testbench with fb from the dividers. A pulse at 900 MHz through two inverters drives osc, `canlume_div2` and `canlume_divn` run at ratio 11, and fb carries the core's 15 fF of wire into the PFD. The reference comes through 1 kohm, an inv_1 and an inv_2, as in the loop bench. Its period is 10 ps short of fb's, so fb moves 10 ps later against it in every cycle. The bias cell, PFD, pump and window comparators are the kit's netlists, and vctrl is either on the loop filter with the core's 40 fF of wire or held at 0.6 V through 10 ohm. The oscillator's V-to-I is not on vctrl. Preset holds vctrl until 12 ns, and the PFD is enabled 5 ns before the first compared edges. The charge of each cycle is read through a meter between the pump and vctrl, and a straight line is fitted to it over the cycles within 80 ps of zero phase. On the filter the charge rises less steeply in the first four cycles after enable, so those cycles are left out. You run it with `python3 bench/pfd_divider.py --corner tt --load filter` (or `--load held`), and `--divider` takes another divider netlist.

Runs at tt (schematic), old divider from commit 02cac20, one run each, about 6 minutes of CPU a run.

| vctrl | Divider | fb rise, 20 to 80 % | Reference rise, 20 to 80 % | Slope | Zero-charge phase |
|---|---|---|---|---|---|
| held at 0.6 V | before | 58.2 ps | 21.3 ps | 21.60 uA | -22.20 ps |
| held at 0.6 V | after | 22.8 ps | 21.5 ps | 21.45 uA | -4.73 ps |
| on the filter | before | 58.2 ps | 21.3 ps | 16.71 uA | -60.80 ps |
| on the filter | after | 22.8 ps | 21.5 ps | 16.66 uA | -43.59 ps |

With vctrl held, the new driver moves the zero-charge phase from -22.2 to -4.7 ps. The first is close to the pending item's -20 ps, and the second to the -4.6 ps that matched edges gave there. The slope is 1.06 of the 20.3 uA Icp that `make pfdpump` gives at tt (`doc/notes/pfd-pump-bench-step.md`). The testbench of `bench/pfd_pump.py` drives both ref and fb through an inv_1 into 15 fF, and in a first run of this testbench that drive made the reference rise in about 95 ps, so the matched edges there are both slow. The whole deck's reference is the fast one used here.

On the filter the driver moves the zero-charge phase by 17 ps, as with vctrl held, but the phase stays at -44 ps, against the stretch row's 20 ps. The rest is the pump's charge on vctrl during the reset pulse (the pending item pump_vctrl_pulse), which this testbench shows larger than the copy of the PFD-into-pump testbench with the window comparators and 298 fF (-25 ps at tt). This testbench has no V-to-I capacitance on vctrl, which may account for the difference, and that was not checked. The fitted slope on the filter is 0.78 of the held one, and the cause was not traced. The driver alone therefore does not bring static_phase inside 20 ps. `bench/pfd_pump.py` takes fb from a source and not from the divider, so its figures do not depend on this change and it was not rerun. The loop bench was not run with the new divider.
