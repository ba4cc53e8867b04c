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
