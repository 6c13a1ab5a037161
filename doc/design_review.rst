Design review
=============

The architecture was reviewed before any circuit was designed, by reading and calculation. Every fault below was shown with a failing case, and the architecture carries its fix. A second review of the plan added the cases R2-1 and R2-2, a review of the first closed loop added L1 to L9, a review of the logic landing added M1 to M8, a review of the plan changed after it added P1 to P5, a review of the drawn-pump landing added the rows whose numbers start with D, a review of the release landing added E1 to E5, and a run at the supply and temperature crossings added F1. The last column names the test or run that covers each fault. Parts that are not built yet stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The feedback count was sampled on the reference edge that the loop aligns with fb. A tracker band step moves the phase a few ns across that edge, the 32-cycle count reads 33 then 31, and every step becomes a loss of lock.
     - serious
     - The count is sampled on the falling reference edge, 10 ns from the lock point.
     - Logic bench case ``tracker_hot`` (fb 100 ps either side of ref, and a tracker band step of each sign with the ff parameters), the rows drift_track and drift_hold (bench model), and the fault ``logic_fb_count_rising_edge``, which reads the count on the rising edge and must fail the logic bench.
   * - 2
     - The pump's op-amp drives the NMOS mirror gate and senses the replica drain, two high-impedance nodes. Uncompensated, the servo crosses unity near -180 deg and oscillates, while a DC sweep still shows good matching.
     - fatal
     - The op-amp and the mirror are compensated as a two-stage amplifier (Miller capacitor with a nulling resistor). The V-to-I loop is checked the same way.
     - ``make servo`` and ``make vtoi`` (loop gain and phase margin at tt, ss and ff, Vctrl 0.40 to 0.82 V).
   * - 3
     - A loop deck started from a Vctrl interpolated between oscillator points starts 0.1 to 0.4 % off frequency, which moves the overshoot by up to 30 %, so the model comparison fails with a correct model.
     - serious
     - The step comes from the settling run at every corner. Two pre-runs with the PFD disabled move Vctrl to where the run's own ring is on frequency and find the feedback edge there, the run starts with the reference on that edge, and a real-edged reference steps by 1 ns at 1.2 us, only at rest. The model starts on its own lock plus C1's fitted residual at the step and the run's phase before it, never from the pre-runs (rows M4 and P3).
     - The rows agree_peak and agree_settle at every corner (bench loop).
   * - 4
     - With the PFD and pump running against a resistive vmid tap during the band search, the loop pulls fb onto ref for any nearby band, and the search ends at the far edge.
     - fatal
     - Under preset the PFD is disabled, both pump currents go to the dump node and a vmid follower drives vctrl.
     - ``make pulse`` shows the pump idle under preset. Logic bench case ``discharged_search`` starts the model's filter at 0 V and checks the landing band, and the row lock_time runs the search at every corner.
   * - 5
     - A binary search can end a whole band step from the target, so lock lands below the lo trip.
     - serious
     - The final code and its neighbour are counted, and the nearer one is kept.
     - Logic bench cases ``end_code`` (the target just inside the bank's reach at each end) and ``lock_rate`` (the landing Vctrl at each rate), and the landing band and Vctrl that the model bench prints at every corner.
   * - 6
     - The oscillator rows need 32 bands, five Vctrl points and three temperatures at each corner, far over the CI time if each point is a run.
     - serious
     - One transient per condition steps the bank and Vctrl.
     - The osc bench prints cpu_s at every condition (``doc/notes/vco-bench-runtime.md``).
   * - 7
     - A stopped reference freezes every reference-clocked detector while clk_out drifts with clock good still high.
     - serious
     - A watchdog clocked by fb clears clock good and the gate enable after 8 fb cycles without a reference toggle.
     - Logic bench case ``reference_lost`` (reference stopped while locked, then restored).
   * - 8
     - At an end code the search declared failure from the count at vmid, although the rate is in reach at the window's edge.
     - serious
     - At an end code preset is released, and calibration fails only if lock does not come within 8 us or hi or lo stays set.
     - Logic bench cases ``end_code`` (just inside the reach at each end) and ``calibration_fails`` (outside it: calibration failed is set and clock good never rises).
   * - 9
     - The ring is slowest at ss with 1.26 V and fastest at ff with 1.14 V, pairings that the three corners do not cover.
     - serious
     - The oscillator and pump rows run at both supply ends and three temperatures of every process corner.
     - Rows range_low, range_high, band_overlap and pump_mismatch.
   * - 10
     - A reset that dropped the gate enable and raised pd together stopped the ring before the gate closed, so a runt reached clk_out.
     - serious
     - Reset never raises pd. It drops the enable and clears the gate's flip-flops through rst_n while the ring runs.
     - ``make clkgate`` (reset and enable at every oscillator phase), and the logic's reset test in Icarus (reset in every sequencer state, pd never raised by reset, no X or Z on any output).
   * - 11
     - The fixed oscillator current carried unfiltered bias noise, worth 18 to 25 ps of jitter.
     - fatal
     - The fixed current is low-passed below 30 kHz, with a bypass while settle is high, and the V-to-I amplifier is held to 10 nV/rtHz.
     - The row jitter at tt (bench model), which prints the share of each source: the fixed-current mirror, the ring, the V-to-I devices and amplifier, the filter resistor, the pump and the bias cell (``doc/notes/jitter-estimate.md``). The fault fixed_current_filter_short, a bias filter resistor drawn a hundredth of its length, must fail it.
   * - 12
     - The whole loop deck has many fast edges a cycle and was estimated at 40 min a corner.
     - serious
     - The typical deck is timed first, and the loop bench runs only the block runs that it needs.
     - The loop bench prints cpu_s at every corner. The whole deck took 2974 s and 3406 s of CPU at ss and ff, so two runs stand in there (``doc/notes/loop-cpu-time.md``).
   * - 13
     - The op-amps and comparators add about 0.3 pF on vctrl beside C2, and the V-to-I adds a pole, which together move the overshoot by up to 27 %.
     - serious
     - C2 is 1 pF less the load on vctrl, and the model takes the total capacitance and the V-to-I's measured response.
     - agree_peak and agree_settle at every corner. The model takes c_vctrl and the V-to-I pole from the block simulations of bench model.
   * - 14
     - A 250 ps reset pulse cannot come from sg13g2_dfrbp_1, whose RESET_B to Q alone is 0.29 ns.
     - minor
     - The reset pulse is budgeted at 400 ps (300 ps at ff, 550 ps at ss).
     - ``make pfd`` prints the reset pulse (430 ps at tt, 311 ps at ff, 606 ps at ss after L3), ``make pfdpump`` the charge at zero phase error, and the loop bench the stretch row static_phase.
   * - R2-1
     - The open loop behind the phase-margin row left out the V-to-I pole. With the measured tt values (Icp 19 uA, R 18.9 kohm, C1 17 pF, 1.0 pF on vctrl, Kvco 603 MHz/V, N 18, 10 ns sampling and 0.5 ns divider delay) the open loop computed from its transfer function gives 56.4 deg without that pole, 52.3 deg with the measured 25.8 MHz pole at Vctrl 0.6 V, 50.8 deg with the 18.6 MHz pole at 0.40 V, and 47.9 deg with the 12.2 MHz pole measured at ss, taking the tt loop gain. The case holds.
     - serious
     - The model's open loop must include the measured V-to-I pole at each corner and Vctrl. If the margin then misses 50 deg, the V-to-I bandwidth is raised or the filter zero is moved down.
     - The row phase_margin at every corner (bench model), with the measured V-to-I pole at Vctrl 0.45, 0.6 and 0.75 V. Repaired in L2.
   * - R2-2
     - Nothing controlled the bypass of the 30 kHz bias filter. After a wake from power-down without bypass, the ring runs slow while bit 4 is decided, and the search cannot recover. The oscillator woken from power-down at band 26 with settle held low runs at 58, 55 and 59 % of its final frequency (tt, ss, ff) at the end of the 1.28 us wait, so the case holds. With settle high during the wait it is within 1 % 0.5 us after power-down ends.
     - serious
     - canlume_vco has a settle input that shorts the filter resistor. The sequencer must raise it during every bias wait, power-down exit included.
     - The project's row wake_settled (bench wake, every corner) for the bypass, and ``make wake``, which also runs ``bench/vco_wake_nobypass.sp``, for the comparison without it. Logic bench case ``power_down`` checks that settle is high through the bias wait after a power-down exit and that the gate closes before pd rises.
   * - L1
     - At ss and 1.14 V the pump gave 13.8 uA at -40 C where its V/R reference set 17.4 uA, and the ratio rose to 0.93 at 125 C, so Icp x R drifted 17 % over temperature. The ib_pump diode was one 4 um finger, copied into 1 um and 0.5 um fingers whose threshold shift depends on corner and temperature.
     - serious
     - Every device of the pump current chain is built from one finger (NMOS 1 um by 8 um, PMOS 4 um by 2 um), with ratios by finger count. The pump now gives 0.999 to 1.030 of the V/R current over the 18 conditions (``doc/notes/pump-reference-fingers.md``).
     - The pump bench prints ivr_ua and icp_ratio beside icp_ua at every condition of pump_mismatch. The rows bandwidth_low and bandwidth_high.
   * - L2
     - With the measured V-to-I pole in the open loop, the margin after L1 was 49.9 deg at tt, 50.7 deg at ss and 49.0 deg at ff.
     - serious
     - C1 was raised from 17 pF to 29 pF, with the filter resistor kept at 19 kohm so that it stays drawn as the pump's V/R resistor. The model gives 53.5 deg or more at every corner (``doc/notes/loop-phase-margin.md``).
     - The row phase_margin at every corner, over every band that serves a rate, at Vctrl 0.45, 0.6 and 0.75 V.
   * - L3
     - The PFD had no delay chain in its reset, and its reset pulse at ff was 281 ps against the 300 ps budgeted.
     - serious
     - A NAND of the two Q outputs drives RESET_B through a two-stage chain. The pulse is 430 ps at tt, 311 ps at ff and 606 ps at ss, above the 550 ps expected there, because the chain keeps the ff floor.
     - ``make pfd`` (reset pulse) and ``make pfdpump``: charge against phase error from -200 to +200 ps at tt, ss and ff, monotonic with a slope of 1.06 to 1.09 of Icp through zero, and the charge at zero phase error at Vctrl 0.45, 0.6 and 0.75 V.
   * - L4
     - At power-on the clock gate's keepers could settle with hold high while the ring was stopped, so the ring's first pulse passed to clk_out under reset.
     - serious
     - pd and settle, through a NOR, clear every state of the gate at once while the ring starts. The retimed clear by rst_n is kept, so a reset never cuts a pulse in flight.
     - ``make clkgate`` at tt, ss and ff: the phase sweep and the power-on case from a stopped ring with a ramping rail, from both initial states of the keepers (``doc/notes/clkgate-power-on.md``).
   * - L5
     - At ss and ff nothing judged the ten-cycle transistor run, so a divider that counted 17 would have left the lock row met. The correction's sign was read inside a dn pulse. The whole deck had never been run at ss or ff.
     - serious
     - The loop bench prints no lock figure and fails when the count or the correction is wrong. The correction is read on C1's node in one ten-cycle run, with the reference 0.3 ns late for five cycles and 0.3 ns early for the rest, which must give opposite signs. The whole deck was timed at 2974 s (ss) and 3406 s (ff) of CPU, so two runs stand in there, and the settling run's oscillator carries the V-to-I pole and vctrl load measured at its corner.
     - The loop bench at ss and ff (rows lock, ref_spur, agree_peak, agree_settle). ``tests/test_loop.py`` covers a count of 17 and equal or swapped signs.
   * - L6
     - mismatch_pct gave 0.0 % for a sweep that stopped at 0.60 V, for a single point, and for up and down currents of opposite sign.
     - serious
     - The sweep must reach both ends of the window with no gap over one step, and both currents must have the sign that the pump bench sets up.
     - Unit tests with those three inputs, and the fault pump_replica_finger, which must fail pump_mismatch.
   * - L7
     - The osc bench read band 0 7 to 23 ns after each Vctrl step, while the V-to-I settles with a time constant of up to 13 ns, so band 0 read up to 2.3 % low.
     - serious
     - Band 0 is held 80 ns after each Vctrl step, and each band gets the wait that it needs. Every reading is within 0.1 % of reference runs with 128 ns waits (``doc/notes/vco-bench-settling.md``).
     - The rows range_low, range_high and band_overlap.
   * - L8
     - The whole loop locked with fb 64 ps ahead of ref at tt, so about 1.2 fC reached vctrl every cycle at zero phase error, from a path not traced.
     - minor
     - The PFD's complement outputs drove the pump switches with 173 to 241 ps edges, so the mirror drains floated at each edge. Both outputs of each pair now come from Q and end in a kit inverter (``doc/notes/loop-static-phase.md``).
     - ``make pfdpump`` (charge at zero phase error) and the stretch row static_phase.
   * - L9
     - The README gave wake_settled at tt only, a CPU time that the clean-clone runs did not reach, loop figures without their run, and two mismatch-sample figures.
     - minor
     - Every figure of the README's results table is taken from one sign-off run and names its bench, corner and run.
     - The README's results table.
   * - M1
     - The lock wait timed out and checked hi and lo only after a search that ended on an end code. After the band override or a loss in hold mode it waited for ever, and it opened the gate on any lock. In the model the override on band 24 at 900 MHz locked at 0.772 V with hi set, and the override on band 26 after a change to 600 MHz at 0.109 V with lo set.
     - serious
     - Every lock wait, after a search, after the override and after a loss in hold mode, opens the gate only on lock with hi and lo clear, and sets calibration failed after 400 cycles (8 us). The end-code register is gone (``doc/notes/logic-lock-wait-timeout.md``).
     - Logic bench cases ``override_out_of_reach``, ``override_rate_change`` and ``hold_loss_out_of_reach``, each ending with calibration failed set and clock good low, and the reset test's case with calibration failed in the middle of the bank (bench logic, row logic_bench).
   * - M2
     - The model had no rails, and its pump and tuning tables went on in straight lines past their measured points, so a loop that cannot lock locked in the logic bench. The hold-mode ramps to 125 C ended below every measured point, and the plant read X or Z on a logic output as 0.
     - serious
     - The model holds vctrl, C1's node and the ring's input between ground and the supply. The pump bench sweeps from 50 mV above ground to 50 mV below the supply, the model's tuning deck reads every band at nine points from 0.15 to 1.05 V, where the first pump pulses after preset release and the drift ramps reach, and f(V) is a cubic spline through the measured points that holds its end values outside them. The model counts each cycle with the PFD enabled in which vctrl or the ring's input leaves the span that both tables measure. An X or Z read fails the check that reads it and names the pin (``doc/notes/logic-plant-outside-tables.md``, ``doc/notes/model-table-ends.md``).
     - Every logic bench case logs its count and fails on any such cycle unless it is one of the three out-of-reach cases. The model bench prints the count for every lock rate and ramp, and lock_us, track_losses and hold_losses print NaN when a row has such a cycle or an X or Z read. The rows drift_track and drift_hold are judged on measured tables. ``tests/test_loop_model.py`` and ``tests/test_plant_read.py`` cover the count, the rails and the X read.
   * - M3
     - A reset from rst_n or from the watchdog's lost reference raised settle at once, and settle cleared the gate's output latch through the NOR with pd, so the pulse in flight was cut. On the old netlist the sequence bench found 221 ps against a 546 ps shortest free-running pulse at tt (40.5 %), 47.8 % at ss and 26.7 % at ff.
     - serious
     - settle no longer reaches the gate. pd keeps its immediate clear, and a reset or a lost reference closes the gate through the retimed path, because gate_enable falls with them (``doc/notes/clkgate-reset-cut.md``).
     - The row clkgate_shortest_pulse (bench clkgate, at least 90 % at tt, ss and ff): every opening and close of the RTL, taken from an Icarus run of ``rtl/``, at 12 oscillator phases, with a full-swing cut pulse counted (row D7).
   * - M4
     - The agreement rows at tt were set by a figure read after the step: the model's C1 started at the run's offset from the mean of its last ten cycles, 1.6 us after the step, and the deck was stepped 62 ps from its static phase with C1 1.21 mV from its end. The deck's logic ran with a bias wait of 8 and a lock count of 16 cycles, and the README did not say so.
     - serious
     - The step comes from the settling run at every corner, stepped only at rest. C1's end value is fitted from its relaxation before the step with R x C1, and the bench fails when C1 is 0.1 mV or more from it at the step. The model starts on its own lock plus that distance, with the run's phase before the step, and is told nothing from after the step or from the pre-runs. The step moved from 0.8 to 1.2 us, where ss was 0.085 mV from rest (``doc/notes/loop-rest-at-step.md``). The README gives the deck's logic parameters beside its figures.
     - The rows agree_peak and agree_settle at every corner (bench loop), which print rest_residual_mv and rest_misfit_mv. ``tests/test_loop.py`` covers the relaxation fit with a known end value, both signs and a wrong time constant.
   * - M5
     - At ss and ff the settling run's oscillator and dividers are built from the model's own tuning table, V-to-I pole and vctrl capacitance, so a wrong Kvco, pole or capacitance in the model passes the agreement rows there.
     - serious
     - The README says that the agreement rows test the PFD, pump and filter against the model. The ten-cycle transistor run at every corner measures the in-core Kvco from a pre-run 30 mV above the tuned Vctrl and the vctrl dip of one pump pulse, and the rows in_core_kvco and in_core_dip hold the model to 5 % of each (``doc/notes/loop-in-core-checks.md``). The V-to-I pole bench holds the ring's rail where the running ring puts it at each Vctrl point and corner (0.74 to 0.77 V at tt), which leaves the poles unchanged. The ten-cycle run reads the capacitance that one pulse charges, 0.57 pF at tt against 0.99 pF at 1 MHz, and a further dip during the reset overlap from the pump switches' gate charge, which the model does not carry, so in_core_dip stands unmet in ``signoff/pending`` (``doc/notes/loop-pulse-capacitance.md``).
     - The rows in_core_kvco and in_core_dip at every corner (bench loop). ``tests/test_loop.py`` covers the dip measurement and the model's dip with known answers.
   * - M6
     - The jitter estimate upconverted flicker through each ring node's total density, so the pull-up and pull-down of a node, which conduct where the impulse sensitivity has opposite signs, partly cancelled. The ring's share read 4.28 ps and the total 9.10 ps at tt.
     - serious
     - Each device's flicker is upconverted on its own and the devices are added in power. At tt the ring's share is 4.61 ps and the estimate 9.26 ps, under 9.5 ps, so the fixed-current mirror was left as it is (``doc/notes/jitter-device-flicker.md``).
     - The row jitter and its table of sources (bench model at tt), and ``tests/test_noise.py``, where two devices in the two halves of the cycle give the sum of their powers.
   * - M7
     - The loop bench ran only at 900 MHz, and at 700 MHz and tt the tuned pre-run of the ten-cycle run stopped at t = 0 with every current NaN at Vctrl 0.5974 V.
     - serious
     - The deck's wrapper writes the rate over APB before the band override, and ``make loop`` takes ``RATE``. The start of every loop deck is robust by design (see the README and ``doc/notes/loop-deck-start.md``).
     - ``make loop CORNER=tt RATE=600`` (and 700, 800), run once outside CI with the table by rate in the README.
   * - M8
     - The logic bench's plant files were copied from a run with no committed generator. The window trips lie inside the window at the supply ends, which the README did not give. The ten-cycle run assumed the osc-to-fb delay is under one oscillator period. A newcomer had to install the Python packages by hand.
     - minor
     - ``make plant-cases`` writes the three plant files from the model bench's parameters, and each names its command. The README gives the trips and the band reach at 1.14 and 1.26 V. The ten-cycle run traces each fb edge back through the dividers to the osc edge that launched it. ``make loop``, ``make test`` and CI install the packages of ``requirements.txt``.
     - The plant files' ``generated_by`` field, the README's window table, ``tests/test_loop.py`` (an fb edge launched more than one period earlier), and the ``packages`` target, on which ``make test`` and ``make loop`` depend.
   * - P1
     - Under the logic's asynchronous reset no pin can move, so settle's reset value was the only clear of the gate on a stopped ring at power-on, and the same reset from clock good is M3.
     - serious
     - The gate has a power-on clear of its own, a supply level detector that holds the gate's flip-flops clear until the supply passes 0.65 to 0.82 V. pd keeps its immediate clear, and settle no longer clears the gate (``doc/notes/clkgate-power-on.md``).
     - The row clkgate_power_on (bench clkgate, no pulse while the supply ramps from zero with the keepers tilted enabled and the ring stopped, at tt, ss and ff), and ``make clkgate`` with the real bias and ring at one corner.
   * - P2
     - A whole deck cut ten cycles after clock good reads the acquisition's tail, about 40 ps of drift over the lock window at tt.
     - serious
     - The whole deck at tt runs from reset release through the logic's preset and acquisition to clock good, on until C1 moves less than 0.1 mV in ten cycles, and reads lock, spur, static phase and power over the ten cycles after that. The bench places the reference so that the loop closes with fb 0.5 ns early and starts C1 where preset holds vctrl, which shortens the tail (``doc/notes/loop-whole-deck-placement.md``, ``doc/notes/loop-deck-cost.md``).
     - The rows lock_typical, lock, ref_spur, power and static_phase at tt (bench loop), which print clock_good_us and rest_us, and fail when clock good never rises or C1 never comes to rest.
   * - P3
     - The pre-run's Vctrl is worth 78 to 117 ps of overshoot at 39 ps per mV against a 32 ps band for agree_peak.
     - serious
     - The model never starts from the pre-run: it starts on its own lock plus the fitted residual of C1 (row M4).
     - agree_peak and agree_settle at every corner.
   * - P4
     - A check of one frequency at the tuned Vctrl cannot see a slope 20 % low, a wrong V-to-I pole or a vctrl capacitance twice too large.
     - serious
     - The in-core Kvco and pulse dip of row M5.
     - The rows in_core_kvco and in_core_dip.
   * - P5
     - A transistor step run at tt that settles, steps and settles again passes the single-run CPU limit.
     - serious
     - The step at tt uses the two runs, as at ss and ff. The whole deck at tt keeps the logic, the acquisition, lock, spur, static phase and power.
     - The CI's longest-run CPU, printed by ``.ci/run``, and the README's CPU figures.
   * - D1
     - A deck store keyed by each deck's text let the loop bench take the model bench's runs and the other way round (the tuning tables, the edge deck, the pump, pulse, divider, filter and V-to-I decks), so the model side of the agreement and in-core rows, and the settling run's curve, pole and load, came from another bench's run.
     - serious
     - The store is removed, and every bench runs each deck whose figures it uses in its own run folder. The loop bench's tuning deck at the corner's own temperature scans every band at 0.6 V and then reads only the band nearest the rate over the Vctrl window (``doc/notes/signoff-shared-decks.md``).
     - ``make signoff`` and ``.ci/run`` name no store and no bench reads another's folder; the CI's total CPU, printed by ``.ci/run`` and given by bench in the README's cost table.
   * - D2
     - The model's pulse capacitance and edge charge were solved exactly from two down pulses of the whole core, and in_core_dip judged a down pulse of the same core between them, so the row could not fail: a model with Icp halved or c_vctrl doubled still met it at about 1.5 %, and c_vctrl was not in the dip's formula.
     - serious
     - The pulse terms (c_pulse, q_edge and q_return) are fitted on an edge deck that is not the core: the PFD into the pump with the filter, the window comparators and the V-to-I's input on vctrl, and the core's wire loads. The row judges the worst of the core's dip, its step back at the reset's end and its level 0.5 ns after it, which c_vctrl sets. The row is unmet at ff and stands in ``signoff/pending`` with its figure and the next attempt in the model (``doc/notes/loop-pulse-fit-off-core.md``).
     - The row in_core_dip at tt, ss and ff (bench loop, ten-cycle run), and ``tests/test_loop.py``, in which a fit on inputs with Icp halved or c_vctrl doubled fails the row.
   * - D3
     - The settling run took vctrl's load and the V-to-I's pole from the model's own figures, so agree_peak and agree_settle could not see an error in either: c_vctrl doubled moved the model's overshoot by 67 % and both rows still passed.
     - serious
     - The settling run keeps the V-to-I on transistors (canlume_opamp and canlume_vco_vtoi with their bias, the ring's rail held where the running ring puts it) and drives only the behavioural ring and dividers from the sense node, so the run's vctrl load and V-to-I response come from transistors and the model's from its own benches. The sense node's 50 MHz component is printed at every corner (``doc/notes/loop-settling-vtoi.md``).
     - The rows agree_peak and agree_settle at tt, ss and ff (bench loop, settling run); with the model's c_vctrl doubled, agree_peak reads 44.0 % (ss) and 51.9 % (ff) on the run's own wave. ``tests/test_loop.py`` checks that the deck holds the transistor V-to-I and no model pole or load.
   * - D4
     - The static phase was not read at rest. At ss and ff it was the settling run's last ten cycles, 1.6 us after the step, where the model was still 5 to 17 ps from its own static phase, and that run's fb was a 40 ps behavioural edge that left out the divider's slow fb edge. At tt the whole deck's rest test allowed about 14 ps of drift against the 20 ps row.
     - serious (stretch row)
     - At tt the whole deck's lock-window phase is corrected by C1's and vctrl's remaining drift over the window (the net charge over Icp); at every corner the ten-cycle run gives the whole core's zero-charge phase, interpolated between its late and early cycles from each cycle's charge on C1 and vctrl. The row reads the first at tt and the second at ss and ff, each with its sign (``doc/notes/loop-static-phase-at-rest.md``). The next attempt on the circuit is the divider's three-inverter fb driver (``doc/notes/div-fb-driver.md``). The vctrl-side dummies stay in ``signoff/pending``, since they need the drawn pump redrawn.
     - The stretch row static_phase at tt, ss and ff (bench loop), and ``tests/test_loop.py`` (a known zero-charge phase and a known drift correction recovered from synthetic cycles).
   * - D5
     - ref_spur was the 50 MHz bin of one ten-cycle window, and the loop's slow phase wander leaked into it: in one whole deck at tt, sliding the window after rest by a cycle at a time moved the figure from -87.4 to -67.4 dBc.
     - serious
     - Each window's drift is fitted out beside the periodic pattern, and the bench reports the worst of the eleven ten-cycle windows across the twenty cycles at rest, the largest step between adjacent windows, the floor that the run's edge noise sets on the same windows, and the 50 MHz component of vctrl and, in the whole deck, of the sense node (``doc/notes/loop-spur-windows.md``).
     - The row ref_spur at tt, ss and ff (bench loop), with spur_window_step_db and spur_floor_dbc beside it, and ``tests/test_measure.py`` (a known spur under a 2 ps wander).
   * - D6
     - The logic raised the PFD's enable on the rising reference edge. When fb followed that edge at the release, about half of all release phases, the PFD compared it with the next reference edge and drove a down pulse of 10 to 20 ns the wrong way. The whole deck at tt with fb 1.36 ns late took vctrl to 0.212 V and clock good to 1.715 us. The logic bench's plant took enable as on for the whole cycle, so it could not tell the two edges apart.
     - serious
     - Enable is registered on the falling reference edge, so the PFD pairs fb with its nearest reference edge. The plant times enable's rise inside the cycle and compares the first reference and fb edges after it. Releases near half a period still take vctrl outside 0.40 to 0.80 V, which stands open as release_vctrl_window (``doc/notes/logic-release-enable.md``).
     - Logic bench case ``release_sweep`` (20 fb phases over the period at every rate, with every corner's plant), the fault ``logic_enable_rising_edge``, which must fail the logic bench, and the whole deck at tt, which closes the loop with fb late (0.2 ns since row E1; the sweep covers the other phases).
   * - D7
     - The clock gate's row tried the reset and the lost-reference sequences, which are one stimulus at the gate's pins (settle up, gate_enable and core_rst_n down in one step). The opening, every close with gate_enable falling first (loss of lock, rate change, start or output enable written 0) and power-down's close were in no row.
     - serious
     - The bench takes every opening and close from an Icarus run of ``rtl/``, groups those that give the gate the same pins, and runs each distinct stimulus at 12 oscillator phases: the opening at clock good, out_enable written 0 and 1, reset or lost reference, loss of lock, rate change or start written 0, and power-down with pd.
     - The row clkgate_shortest_pulse at tt, ss and ff, the shortest pulse over all of them.
   * - D8
     - No logic case covered a loss in normal or track mode followed by a new search, a loss in hold mode that relocks, or a rate change from clock good that locks at the new rate, and ``make logic`` exited 0 when cases failed.
     - minor
     - The four cases were added. The bench exits with a failure status when a case or the reset test fails, and still prints its count for the logic_bench row.
     - Logic bench cases ``normal_loss_search``, ``track_loss_search``, ``hold_loss_relock`` and ``locked_rate_change`` (900 to 600 MHz and back).
   * - D9
     - CPU was spent twice: the replica finger fault was planted in both configurations, the jitter fault reran the whole model bench with its -40 and 125 C tuning tables for a row that reads none of them, and the whole deck ran about 0.35 us past its lock window.
     - minor
     - The replica finger fault is planted once, where the drawn pump is signed off. The jitter row has a bench of its own at tt (``bench/jitter.py``: the tuning table of the bands next to 900 MHz, the block decks that the loop's transfer functions read, the ring's impulse sensitivity and the .noise runs), and the locked limits name its figure jitter.jitter_ps. The whole deck ends when its lock window ends, decided inside the run.
     - The fault ``fixed_current_filter_short``, which reruns only the jitter bench; the CI's total CPU and the README's cost table.
   * - D11
     - The open item preset_level (0.33 ns at clock good at 600 MHz) came from the whole deck's lock count of 16 cycles. With the product's 64 the model gives far less, so the item did not describe the product.
     - minor
     - The README says so where it describes the deck's shortened counts. The item stays open with the product's figures from the model (up to 32 ps at clock good at 600 and 800 MHz, inside 25 ps six cycles later, C1 within 0.53 mV of rest), since the lock rows allow 25 ps (``doc/notes/loop-preset-level.md``).
     - ``python3 bench/preset_level.py`` (the logic around the model at tt with the product's and the deck's counts, at 600 and 800 MHz).
   * - E1
     - The logic raised the PFD's enable half a period before it released preset: preset was registered on the rising reference edge from the state before the edge, and enable on the next falling edge from the state after it. The whole deck at tt therefore named the second comparison the first (fb +0.949 ns reported, +1.034 ns at the real first comparison) and read preset's held level inside a live pulse, so C1 started 5 to 9 mV below its lock value and relaxed for the whole run. The plant's release cycle read preset high and pumped nothing on the comparison that the sweep judged.
     - serious
     - Enable is registered on the falling reference edge from the state after preset has fallen (``enable <= loop_state && !preset``), so preset falls, then half a period, then the first comparison, and no pump pulse starts while the vmid follower holds vctrl. The plant records preset's fall and pumps the first comparison's charge. The whole deck closes the loop with fb 0.2 ns late, since its first comparison now pumps and a later start lifts C1 further than the deck can relax (``doc/notes/loop-whole-deck-release-order.md``).
     - The whole deck at tt (bench loop), which reads the first comparison on the edge where enable rises and preset's held level before preset falls, and fails when C1 never comes to rest; the fault ``logic_enable_rising_edge`` (enable raised on the rising edge with the old order), which must fail the logic bench; the logic bench's ``release_sweep``, whose plant fails a first pulse that starts with preset high.
   * - E2
     - The clock gate's reset and lost-reference close had a metastable window. When the reset reached the gate just before a falling oscillator edge, the reset-hold latch, with half a period to resolve, hung near mid-rail and the output latch closed on a half level: a cut pulse at tt and runts at ss inside a fraction of a picosecond of phase, which the row's 12 phases never hit.
     - serious
     - The bench finds, for each opening and close, the phase across which the gate's first or last pulse steps by a period, bisects it to 0.01 ps, judges the row there too and prints the resolving stage's time constant; on the gate before the fix it gave 50.2 % at tt and a runt at ss. rst_n now clears only the first flop, the reset-hold latch is gone, and each latch of both flops holds through a clocked inverter, so every stage that meets an asynchronous change has a whole period and a time constant of 2 to 5 % of it (``doc/notes/clkgate-reset-metastable.md``, ``doc/notes/clkgate-reset-request.md``).
     - The row clkgate_shortest_pulse at tt, ss and ff (bench clkgate), over the 12 phases and every bisected phase, and the row clkgate_power_on.
   * - E3
     - The logic bench's release sweep ran on plant files committed from an older schematic run, so it never saw this sign-off's blocks or the extracted pump.
     - moderate
     - The model bench runs the release sweep at each corner around the parameters that it has just measured there (``bench/logic.py``'s model release), with a row of its own. The logic bench keeps its sweep on the committed plants, whose first lines name their generator, so that each logic fault reruns a short bench.
     - The row release_sweep_model at tt, ss and ff (bench model).
   * - E4
     - The release sweep listed its out-of-window releases by value, so a new release leaving 0.40 to 0.80 V passed silently.
     - moderate
     - The list names each out-of-window release by corner, rate and phase (``tests/cases/release_outside.json``, with its generator), and any release outside the window that is not on it fails; the listed ones stay bounded by the sweep's reach.
     - The logic bench's ``release_sweep`` and the model bench's release sweep, and ``tests/test_release_list.py``.
   * - E5
     - Smaller slips: the jitter fault's first lines named the model bench; the logic bench and its reset test wrote to build/logic under sign-off; the flow note's result section held an older run's figures; the flow's corner check also matched the power section's lines; the enable note's count of failed checks was stale; the whole deck's log showed "Too many iterations without convergence" at its first pause, which nothing flagged.
     - minor
     - Each was corrected. The convergence message is the operating point's gmin-stepping message, printed again at the first pause; the deck's reader takes that one message at the first pause as stale and fails on any other solver stop (``doc/notes/loop-first-pause-message.md``).
     - ``make test`` (``tests/test_flow_reports.py``, ``tests/test_loop.py``, ``tests/test_plant_read.py``) and the logic bench's run folder under sign-off.
   * - F1
     - At ss, 1.26 V and -40 C the crossover reached 2.5 MHz and the phase margin 47.9 deg.
     - moderate
     - The V-to-I's lag was halved (``doc/notes/loop-phase-margin-crossings.md``).
     - Row phase_margin_crossing (bench margin) and ``make margin-crossings``.
