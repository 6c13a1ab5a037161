# Logic: the stock OpenROAD flow

The logic goes from `rtl/` to a routed block through the kit's stock OpenROAD flow for ihp-sg13g2, run by `flow/run_flow.py` (`make flow`, and the bench flow in the sign-off). The flow reads the SystemVerilog through slang, repairs and reports the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) cell corners in one session, and times every delay with a derate of 1.05 late and 0.95 early, which `flow/constraint.sdc` sets and the flow's final SDC carries. The run uses two threads and one router seed, so it gives the same result on any machine.

## Constraints

| Port | Constraint | Reason |
|---|---|---|
| ref_clk | 20 ns | the 50 MHz reference |
| fb | 5.5 ns | the fastest band at ff (about 1.8 GHz) divided by 12 is 150 MHz during the search, with the dividers' 1.2 times margin |
| late, early | 1.25 to 2.0 ns after the reference edge | the PFD's samplers are clocked 1.25 ns after their edge |
| hi, lo | up to 10 ns after the reference edge | the comparators follow vctrl, which moves in the pump pulse |
| APB inputs and prdata, clock_good | 6 ns outside the block | 30 % of the period to the chip's bus |
| controls to the analog core | 2 ns before the next reference edge | the PFD's enable and the dividers' ratio |
| rst_n | false path | released through a synchroniser in each clock domain |

Only Gray-coded counts and the watchdog's flag cross between ref_clk and fb, each into a synchroniser. Those paths have a 5 ns maximum delay without clock latency, and no hold check.

## Synthesis period

The flow takes ABC's target period from the SDC's first -period, which names the Tcl variable ref_period there, so the first runs mapped with a period of 0 ps. The configuration now sets ABC_CLOCK_PERIOD_IN_PS to the fb clock's 5500 ps. On this logic both periods gave the same netlist (22358 um2 after synthesis) and the same slack.

## Floorplan

The floorplan was chosen from four runs of the same configuration, which differ only in the core utilisation and the placement density. Each ended with no router violation, 3.43 to 3.50 ns of setup slack and 0.089 to 0.094 ns of hold slack.

| Utilisation, density | Die, um2 | Detailed routing, s | Router iterations |
|---|---|---|---|
| 35 %, 0.60 | 82800 | 106 | 5 |
| 40 %, 0.65 | 73670 | not recorded | not recorded |
| 50 %, 0.70 | 60740 | 239 | 20 |
| 55 %, 0.65 | 55990 | 124 | 5 |

At a placement density of 0.70 the router held one violation through 15 iterations (4 to 18, counted from 0) before it cleared it, so the routing took twice as long. A density of 0.65 in a core of 55 % routes in five iterations, and the flow uses it.

## Result

`python3 flow/run_flow.py --folder build/flow_self`, run on the logic of this release (the PFD's enable gated by the registered preset), gave 3.423 ns of setup slack and 0.0857 ns of hold slack (the worst of both corners, after the derate), no router violation, 25800 um2 of cells and a die of 56742 um2 (238.2 um square). The flow took 5.2 min of CPU (the bench's cpu_s, 313 s) on its two threads. The worst setup path is the fb counter's increment into its Gray register (binary[1] to gray[7]) at the slow corner. The worst hold path is the fb counter's own feedback (binary[3]) at the fast corner, where the flow's hold repair, aimed at a 0.1 ns margin, stops. The README gives the figures of the clean-clone CI run. The figures come from the flow's own reports (6_report.json, 5_2_route.json, 5_route_drc.rpt), and the bench fails when a report, a timed corner or the derate is missing. The corners are read from the report's path checks only, since the power section of 6_finish.rpt names both corners whatever was timed.
