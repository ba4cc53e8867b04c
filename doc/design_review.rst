Design review findings
======================

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and saw only the
requirements and the plan. They worked concrete cases by hand and in small Python models. No circuit was
simulated for the review itself. Nine findings (F1 to F9) changed the plan. A second reading of the plan
against the specification added three cases (R1 to R3), which were checked against the design as it now
stands. The table gives the failing case, its severity, the fix, and the test or run that covers it, with
whether that test exists in the project yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - F1
     - With C3 as a 1 pF MIM in parallel with C1 below the R3 pole, the varactors' 0.5 to 0.9 pF on vtune
       and the 80 MHz PFD's sampling delay, phase margin falls to 42 to 46 degrees and bandwidth to
       0.97 MHz at 60 MHz/V.
     - Breaks phase_margin and bandwidth_low
     - C1 0.8 pF, R2 14 k, C2 30 pF, R3 1 k, the varactors as C3 (no MIM on vtune), Icp 260 uA, gain
       68 to 92 MHz/V at lock. The vco bench reports the capacitance on vtune, and the settling run's
       behavioural oscillator carries it.
     - Filter values in the loop filter netlist; vtune capacitance printed by the vco bench and used by
       the loop bench. Bandwidth and margin rows need the model, and the pytest of the open loop
       against a hand case needs it too.
     - Partly
   * - F2
     - A kit flip-flop samples with 30 to 120 ps of aperture offset, and 1 % pump mismatch moves the lock
       point by 2 ps, so the bang-bang sign never changes in lock. Sign-based loss of lock fires, and the
       sign LMS stalls at 9 to 45 % gain error.
     - Breaks lock, cold_start and fractional_spur
     - Sign from a symmetric NAND arbiter on the PFD's UP and DN; an offset loop drives a 5-bit pump
       bleed; lock and loss of lock from counts only.
     - Arbiter built in the PFD, bleed built in the pump, offset printed by the pump bench. The offset
       loop, lock detection and their logic cases are not built.
     - Partly
   * - F3
     - With the DTC code launched beside its own step's p and s, the residue delays the edge that opens
       the N + c cycle, leaving 205 ps at 2440 MHz and 411 ps every 80th cycle at 2401 MHz, while count,
       sign and settling still pass.
     - Breaks fractional operation on transistors
     - The code lags p and s by one reference cycle in the logic, and the benches share that timing.
     - tests/test_rtl.py (a lag of 0 or 2 fails); the transistor run prints the residual that the residue
       leaves after cancellation.
     - Yes
   * - F4
     - A 25 MHz band step and a 9.4 MHz count quantum leave up to 34 MHz for vtune at the 0.9 V preset;
       at 60 MHz/V vtune rails and the search repeats its choice.
     - Breaks cold_start
     - A fifth count on the bracketing neighbour keeps the nearer band; success is judged by lock.
     - Model cold start at ss and a logic case. Band search is not built.
     - No
   * - F5
     - At 2401, 2479 and 2481 MHz the spur sits at 1 MHz, where the closed loop has a gain of 1.2 to 1.4,
       so 2.5 ps of bow with 0.5 % gain error gives -38 to -39 dBc.
     - Breaks fractional_spur
     - Budget at a peaking of 1.35, leaving 0.95 ps at the DTC: bow 1.5 ps, LMS residual 0.3 %, 10 bits.
     - dtc bench spur over every channel and a pytest of the spur measurement on known tones. Neither is
       written.
     - No
   * - F6
     - The span scales as R C / vbg, so 650 ps at tt becomes 444 to 490 ps at ff and at the fast, hot,
       low-supply crossing; g up to 16 overflows a 9-bit code.
     - Breaks dtc_range and calibration
     - 750 ps at tt, 10 bits, a saturating code, g capped at 1023/79.
     - The dtc bench prints the span at every corner inside the loop bench; tests/test_rtl.py checks the
       gain cap and saturation. The crossing run is not done.
     - Partly
   * - F7
     - At 1.71 V with a 20 mV ripple trough and vbg 2 % high, 0.476 V is left across the pass device,
       under the 0.5 V dropout planned.
     - Breaks supply_spur at the crossing
     - Pass device sized for at most 0.4 V dropout at 4 mA at ss and 85 C; at least 130 pF at the output.
     - The LDO bench prints dropout and ripple at each corner and was run at the crossings once. The
       supply_spur row needs the LDO and oscillator bench in signoff.
     - Partly
   * - F8
     - A 6 us settling run with a behavioural oscillator at 50 steps a cycle is 732,000 points beside 360
       transistors, 30 to 52 minutes a corner.
     - Breaks CI time
     - Oscillator and dividers as one behavioural element that emits only the divider edge.
     - The loop bench prints the CPU time of each run.
     - Yes
   * - F9
     - The settling run's oscillator is fitted from the same data as the model and the transistor run has
       no step, so doubling the vtune capacitance moves the comparison by under 10 %.
     - Lets F1-type errors through
     - A 100 ps reference step in the transistor run; compare the correction as a share of its largest
       value; vtune capacitance in both model and element.
     - The transistor run steps the reference by 100 ps after its second cycle. The comparison needs the
       model.
     - Partly
   * - R1
     - At 2401 MHz, fast corner, 1.78 MHz bandwidth and a gain 20 % high, the offset loop moves the sign's
       threshold to about +4.5 ps; the sign then correlates negatively with a fixed centred residue and the
       LMS drives the gain further off.
     - Breaks fractional_spur
     - The gain LMS correlates the sign with the residue minus its mean over the last 16 cycles.
       Convergence to be tested at 2401, 2479 and 2481 MHz from 20 % gain error, both signs, every corner.
     - Rule written in the logic's description; no LMS yet.
     - No
   * - R2
     - Locked at 2401 MHz, the divider-domain Gray count changes within the DTC's 411 ps range of the
       reference's rising edge, so a synchroniser clocked there can read adjacent windows as 255 and 257
       and declare loss of lock.
     - Breaks lock detection
     - Clock the synchroniser's first stage on the falling reference edge, about 6 ns from the divider edge.
       A logic case with realistic divider, DTC and clock-tree delays.
     - Rule written in the logic's description; no lock detection yet.
     - No
   * - R3
     - With the band's highest frequency 1 MHz under the channel, vtune rails and most pairs of 256-cycle
       windows still count exactly, so lock is reported off channel.
     - Breaks lock detection
     - Two comparators on vtune deny or clear lock outside the pump's usable range. Logic cases with the
       oscillator stuck 100 kHz and 1 MHz off.
     - Rule written in the logic's description; comparators not built.
     - No

First loop on transistors
-------------------------

The first loop was read by reviewers who had no part in it: its netlists, benches, failure log and CI run,
with two short runs of their own on the oscillator and its LDO. Ten findings (G1 to G10) changed the
plan, and a review of that revision added four (H1 to H4). The table gives each with the state of its
fix in the design as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - G1
     - Supply pushing of -428 MHz/V, nine times the 50 MHz/V that the budgets assumed.
     - Breaks supply_spur and random_jitter
     - A budget on pushing times the LDO's ripple gain and output noise; the oscillator or the LDO changes.
     - The vco bench prints static pushing at the lock band (-425 MHz/V at tt). Pushing at 10 MHz, the
       products and the circuit change are not done.
     - Partly
   * - G2
     - The transistor run does not start in lock: vreg moves by 0.21 V and the divider drifts 67 ps a cycle.
     - Breaks model_agreement, weakens every lock row
     - Start the LDO, the oscillator's slow nodes and the filter at steady values; print start_offset_khz.
     - The transistor run starts from the vco bench and a loaded LDO operating point, with every node
       at the operating point of a first pass that holds the filter at the lock voltage, and prints
       start_offset_khz and vreg each cycle (-77, -15 and +326 kHz in the CI run of ffefc00). The 100 kHz
       row is not written, and whether the oscillator's slow nodes start at their running values (the
       first pass gives their values at rest) was not checked.
     - Partly
   * - G3
     - The first transistor cycle carries +17 fC at zero skew, so lock_tt_sign fails.
     - Breaks lock_tt_sign
     - Find the cause; keep the row's definition.
     - The oscillator ran 3.5 % fast under rshunt and the run was a pull-in (failure log). The rebuilt run's
       cycles carry the pump's own charge. lock_tt_sign and lock_sign.
     - Yes
   * - G4
     - At ss and ff reset is released before any falling reference edge, so the presets never load.
     - Breaks lock_settled, lock_count, lock_sign
     - A falling reference edge before reset is released.
     - Reset is held through the start-up, in which the reference follows the DTC output and falls at
       least once. The loop bench at ss and ff.
     - Yes
   * - G5
     - The loop bench takes 45 to 50 minutes a corner; a clean-clone CI run timed out.
     - Breaks CI
     - CPU minutes printed; whole signoff at most 35 minutes on 8 cores.
     - Every run of the loop bench prints its CPU time and the bench its total. The clean-clone CI run
       of ffefc00 took 28 minutes on 8 cores (within 35); a corner took 42 to 46 CPU-minutes under
       load, against 20, which is not met (failure log).
     - Partly
   * - G6
     - Mismatch of an m-fold device is one unit's.
     - Distorts the mismatch rows
     - mult = m on every multiplied device.
     - Not done in the DTC, LDO and pump.
     - No
   * - G7
     - The DTC gain preset comes from an ideal 20 uA reference, 16 % off the bias block's at ss and ff.
     - Breaks the fractional residual at ss and ff
     - The dtc bench takes its current from the bias block.
     - Not done; the transistor run prints the residual.
     - No
   * - G8
     - The band table is measured 10 ns after a kick, off steady state.
     - Shifts band rows by a few MHz
     - Slow nodes start at steady values; the table is taken on the LDO.
     - The vco bench now drives vtune through R3 as the loop does (+6.9 MHz at tt). The steady start and
       the LDO in the bench are not done.
     - Partly
   * - G9
     - No start at ss and -40 C; 4.05 mA at ff, 85 C and 1.71 V.
     - Breaks the crossings
     - Start-up gain of at least 2 and at most 3.5 mA everywhere.
     - Not done.
     - No
   * - G10
     - The loop decks drive enable, band, trim and bleed, which the logic owns.
     - Hides logic faults
     - Reset values reach the outputs during reset; the decks drive none of them.
     - Not done; the run checks the logic's copies against the held values.
     - No
   * - H1
     - vreg 1.4 V does not fit above the LDO's dropout at 1.71 V.
     - Breaks supply_spur at ss
     - vreg stays 1.2 V with at most 0.35 V dropout; the start-up margin comes from the core.
     - Not done.
     - No
   * - H2
     - The logic's reset state is not the locked state the transistor run starts in.
     - Breaks start_offset, model_agreement, lock_count, lock_sign
     - A warm start from the registers, driven through the wrapper's input vector.
     - Not done; the run holds the logic in reset through its start-up and releases it in lock.
     - No
   * - H3
     - A 500 kHz start offset uses up the agreement limit.
     - Breaks model_agreement
     - start_offset_khz at most 100 kHz; the model takes the offset as an initial frequency error.
     - The offset is printed. The row and the model are not done.
     - Partly
   * - H4
     - The transistor run keeps 73,200 steps after the settling run, 37 to 49 minutes a corner.
     - Breaks the CI budget
     - The transistor run takes its start from the vco bench and runs beside the settling run; the steps
       a cycle from one comparison of 100 against 200.
     - Both runs go side by side; the comparison of 100 against 200 steps is in the README. The
       clean-clone CI run of ffefc00 took 132 CPU-minutes in all (within 200). No run on 2 cores has
       been recorded.
     - Partly
