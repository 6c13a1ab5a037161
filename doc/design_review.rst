Design review
=============

The architecture was reviewed before any circuit was designed, by reading and calculation. Every fault below was shown with a failing case, and the architecture carries its fix. A second review of the plan added the cases R2-1 and R2-2. The last column names the test or run that covers each fault now, or the part that will cover it once it is built. Parts that are not built yet stand in ``signoff/pending``.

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
     - Logic bench cases with fb 100 ps either side of ref and a band step of each sign, and the row drift_track (logic and model, not built yet).
   * - 2
     - The pump's op-amp drives the NMOS mirror gate and senses the replica drain, two high-impedance nodes. Uncompensated, the servo crosses unity near -180 deg and oscillates, while a DC sweep still shows good matching.
     - fatal
     - The op-amp and the mirror are compensated as a two-stage amplifier (Miller capacitor with a nulling resistor). The V-to-I loop is checked the same way.
     - ``make servo`` and ``make vtoi`` (loop gain and phase margin at tt, ss and ff, Vctrl 0.40 to 0.82 V).
   * - 3
     - A loop deck started from a Vctrl interpolated between oscillator points starts 0.1 to 0.4 % off frequency, which moves the overshoot by up to 30 %, so the model comparison fails with a correct model.
     - serious
     - The deck pulls into lock first, and a real-edged reference steps by 1 ns at 0.8 us. The model starts from the deck's state at the step.
     - The loop bench (``bench/loop.py``). The rows agree_peak and agree_settle wait for the model.
   * - 4
     - With the PFD and pump running against a resistive vmid tap during the band search, the loop pulls fb onto ref for any nearby band, and the search ends at the far edge.
     - fatal
     - Under preset the PFD is disabled, both pump currents go to the dump node and a vmid follower drives vctrl.
     - ``make pulse`` shows the pump idle under preset. The search from a discharged filter waits for the logic bench.
   * - 5
     - A binary search can end a whole band step from the target, so lock lands below the lo trip.
     - serious
     - The final code and its neighbour are counted, and the nearer one is kept.
     - Logic bench case with the target at each band edge (not built yet).
   * - 6
     - The oscillator rows need 32 bands, five Vctrl points and three temperatures at each corner, far over the CI time if each point is a run.
     - serious
     - One transient per condition steps the bank and Vctrl.
     - The osc bench prints its CPU time at every condition.
   * - 7
     - A stopped reference freezes every reference-clocked detector while clk_out drifts with clock good still high.
     - serious
     - A watchdog clocked by fb clears clock good and the gate enable after 8 fb cycles without a reference toggle.
     - Logic bench case with the reference stopped and restored (not built yet).
   * - 8
     - At an end code the search declared failure from the count at vmid, although the rate is in reach at the window's edge.
     - serious
     - At an end code preset is released, and calibration fails only if lock does not come within 8 us or hi or lo stays set.
     - Logic bench cases with the target just inside and just outside the bank's reach (not built yet).
   * - 9
     - The ring is slowest at ss with 1.26 V and fastest at ff with 1.14 V, pairings that the three corners do not cover.
     - serious
     - The oscillator and pump rows run at both supply ends and three temperatures of every process corner.
     - Rows range_low, range_high, band_overlap and pump_mismatch.
   * - 10
     - A reset that dropped the gate enable and raised pd together stopped the ring before the gate closed, so a runt reached clk_out.
     - serious
     - Reset never raises pd. It drops the enable and clears the gate's flip-flops through rst_n while the ring runs.
     - ``make clkgate`` (reset and enable at every oscillator phase). The logic reset test waits for the logic.
   * - 11
     - The fixed oscillator current carried unfiltered bias noise, worth 18 to 25 ps of jitter.
     - fatal
     - The fixed current is low-passed below 30 kHz, with a bypass while settle is high, and the V-to-I amplifier is held to 10 nV/rtHz.
     - ``make opamp`` prints the amplifier noise. The row jitter waits for the model.
   * - 12
     - The whole loop deck has many fast edges a cycle and was estimated at 40 min a corner.
     - serious
     - The typical deck is timed first, and the loop bench runs only the block runs that it needs.
     - The loop bench prints cpu_s at every corner.
   * - 13
     - The op-amps and comparators add about 0.3 pF on vctrl beside C2, and the V-to-I adds a pole, which together move the overshoot by up to 27 %.
     - serious
     - C2 is 1 pF less the load on vctrl, and the model takes the total capacitance and the V-to-I's measured response.
     - agree_peak and agree_settle (wait for the model).
   * - 14
     - A 250 ps reset pulse cannot come from sg13g2_dfrbp_1, whose RESET_B to Q alone is 0.29 ns.
     - minor
     - The reset pulse is budgeted at 400 ps (300 ps at ff, 550 ps at ss).
     - ``make pfd`` prints the reset pulse. The stretch row static_phase is printed by the loop bench.
   * - R2-1
     - The open loop behind the phase-margin row left out the V-to-I pole. With the measured tt values (Icp 19 uA, R 18.9 kohm, C1 17 pF, 1.0 pF on vctrl, Kvco 603 MHz/V, N 18, 10 ns sampling and 0.5 ns divider delay) the open loop computed from its transfer function gives 56.4 deg without that pole, 52.3 deg with the measured 25.8 MHz pole at Vctrl 0.6 V, 50.8 deg with the 18.6 MHz pole at 0.40 V, and 47.9 deg with the 12.2 MHz pole measured at ss, taking the tt loop gain. The case holds.
     - serious
     - The model's open loop must include the measured V-to-I pole at each corner and Vctrl. If the margin then misses 50 deg, the V-to-I bandwidth is raised or the filter zero is moved down.
     - ``make vtoi`` measures the pole at tt, ss and ff. The row phase_margin stays pending until the model is built.
   * - R2-2
     - Nothing controlled the bypass of the 30 kHz bias filter. After a wake from power-down without bypass, the ring runs slow while bit 4 is decided, and the search cannot recover. The oscillator woken from power-down at band 26 with settle held low runs at 58, 55 and 59 % of its final frequency (tt, ss, ff) at the end of the 1.28 us wait, so the case holds. With settle high during the wait it is within 1 % 0.5 us after power-down ends.
     - serious
     - canlume_vco has a settle input that shorts the filter resistor. The sequencer must raise it during every bias wait, power-down exit included.
     - The project's row wake_settled (bench wake, every corner) and ``make wake``. The sequencer's part waits for the logic.
