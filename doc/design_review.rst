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
     - The blocks bench reads the filter's values at the corner from its ports and the vtune load from the
       vco bench, and the model gives bandwidth and phase margin in every band that reaches a channel
       (bandwidth_low, bandwidth_high, phase_margin); a pytest holds the open loop to a hand case. With
       the oscillator's upper varactor group biased from vdd the gain at every lock point is 65 to 93 MHz/V,
       and the CI run of ec4ca0f gives 1.07 to 1.62 MHz and at least 54.9 degrees at tt, ss and ff.
     - Yes
   * - F2
     - A kit flip-flop samples with 30 to 120 ps of aperture offset, and 1 % pump mismatch moves the lock
       point by 2 ps, so the bang-bang sign never changes in lock. Sign-based loss of lock fires, and the
       sign LMS stalls at 9 to 45 % gain error.
     - Breaks lock, cold_start and fractional_spur
     - Sign from a symmetric NAND arbiter on the PFD's UP and DN; an offset loop drives a 5-bit pump
       bleed; lock and loss of lock from counts only.
     - Arbiter in the PFD, a bleed whose reach covers the zero-skew charge at the three corners, the
       offset loop and count-only lock detection in the logic; logic cases with +-5 ps of arbiter offset.
     - Yes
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
     - The model's cold start (cold_start at every corner) and the logic bench's cold starts at 2401,
       2440, 2479, 2480 and 2483 MHz and its calibration that cannot succeed.
     - Yes
   * - F5
     - At 2401, 2479 and 2481 MHz the spur sits at 1 MHz, where the closed loop has a gain of 1.2 to 1.4,
       so 2.5 ps of bow with 0.5 % gain error gives -38 to -39 dBc.
     - Breaks fractional_spur
     - Budget at a peaking of 1.35, leaving 0.95 ps at the DTC: bow 1.5 ps, LMS residual 0.3 %, 10 bits.
     - The model's spur over every channel and a pytest of the spur measurement on known tones. The dtc
       bench runs it on the dtc, vco, filter, pump current and pump charge decks of the corner or sample:
       -47.7, -47.3 and -46.3 dBc at tt, ss and ff, and -47.9 to -46.9 dBc over the five mismatch samples
       (CI run of ec4ca0f), with the worst tone 1 MHz out as the case predicts.
     - Yes
   * - F6
     - The span scales as R C / vbg, so 650 ps at tt becomes 444 to 490 ps at ff and at the fast, hot,
       low-supply crossing; g up to 16 overflows a 9-bit code.
     - Breaks dtc_range and calibration
     - 750 ps at tt, 10 bits, a saturating code, g capped at 1023/79.
     - The dtc bench prints the span at every corner (dtc_range); tests/test_rtl.py checks the gain cap and
       saturation. The crossing ff, 85 °C, 1.71 V gave 527 ps in one run, outside signoff.
     - Yes
   * - F7
     - At 1.71 V with a 20 mV ripple trough and vbg 2 % high, 0.476 V is left across the pass device,
       under the 0.5 V dropout planned.
     - Breaks supply_spur at the crossing
     - Pass device sized for at most 0.4 V dropout at 4 mA at ss and 85 C; at least 130 pF at the output.
     - The LDO bench prints dropout, stack margin and ripple at each corner, and the blocks bench the
       supply spur through the transistor LDO (supply_spur). The crossings were run once, outside signoff.
     - Yes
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
     - The transistor run steps the reference by 100 ps after its fourth cycle, and the model compares its
       correction with the run's at every corner (model_agreement).
     - Yes
   * - R1
     - At 2401 MHz, fast corner, 1.78 MHz bandwidth and a gain 20 % high, the offset loop moves the sign's
       threshold to about +4.5 ps; the sign then correlates negatively with a fixed centred residue and the
       LMS drives the gain further off.
     - Breaks fractional_spur
     - The gain LMS correlates the sign with the residue minus its mean over the last 16 cycles.
       Convergence to be tested at 2401, 2479 and 2481 MHz from 20 % gain error, both signs, every corner.
     - The gain LMS in the logic; RTL tests and logic cases from +-20 % at 2401, 2479 and 2481 MHz.
     - Yes
   * - R2
     - Locked at 2401 MHz, the divider-domain Gray count changes within the DTC's 411 ps range of the
       reference's rising edge, so a synchroniser clocked there can read adjacent windows as 255 and 257
       and declare loss of lock.
     - Breaks lock detection
     - Clock the synchroniser's first stage on the falling reference edge, about 6 ns from the divider edge.
       A logic case with realistic divider, DTC and clock-tree delays.
     - Lock detection in the logic; logic cases with the transistor run's delays, and the planted fault
       that moves the first stage to the rising edge.
     - Yes
   * - R3
     - With the band's highest frequency 1 MHz under the channel, vtune rails and most pairs of 256-cycle
       windows still count exactly, so lock is reported off channel.
     - Breaks lock detection
     - Two comparators on vtune deny or clear lock outside the pump's usable range. Logic cases with the
       oscillator stuck 100 kHz and 1 MHz off.
     - vtune_window on transistors with its own bench, wired to the logic in the top level; logic cases
       with the oscillator stuck 100 kHz and 1 MHz off.
     - Yes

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
     - The current-biased core with three AC-coupled varactor groups is in main: -43, -14 and -81 MHz/V
       static in the lock band at tt, ss and ff (vco bench, 275bbe3) against -367, -292 and -451 for the
       first core. The blocks bench prints both budgets as rows of the project's own, pushing_ripple (at
       most 10 MHz/V) and pushing_noise (at most 8 Hz/√Hz): 0.67 to 1.12 MHz/V and 0.62 to 1.65 Hz/√Hz at
       tt, ss and ff, and supply_spur reads -57.9, -53.0 and -63.0 dBc (CI run of 4af98a6). The supply spur
       deck now starts the coupled nodes at their running levels.
     - Yes
   * - G2
     - The transistor run does not start in lock: vreg moves by 0.21 V and the divider drifts 67 ps a cycle.
     - Breaks model_agreement, weakens every lock row
     - Start the LDO, the oscillator's slow nodes and the filter at steady values; print start_offset_khz.
     - The first pass holds the filter at the lock voltage and the run starts from it, with the logic in
       warm start. The start-up holds the filter and the LDO's gate and moves the filter by the
       oscillator's own frequency error before release. start_offset_khz is a row of the project's
       configuration (at most 100 kHz), read from the tank's crossings since K2. The first core read
       100.5, 246.0 and 166.9 kHz at tt, ss and ff (CI run of eabaf6f), because its pushing turned the
       sag of vreg after release into frequency. The current-biased core with the warm start's bleed set
       to cancel the pump's own charge at zero skew reads -3.4, +40.2 and -35.8 kHz (CI run of 4af98a6).
     - Yes
   * - G3
     - The first transistor cycle carries +17 fC at zero skew, so lock_tt_sign fails.
     - Breaks lock_tt_sign
     - Find the cause; keep the row's definition.
     - The oscillator ran 3.5 % fast under rshunt and the run was a pull-in, and a first pass later left
       the PFD's DN set (failure log). The run's cycles now carry the pump's own charge. The UP and DN
       widths were not read cycle by cycle. lock_tt_sign and lock_sign.
     - Yes
   * - G4
     - At ss and ff reset is released before any falling reference edge, so the presets never load.
     - Breaks lock_settled, lock_count, lock_sign
     - A falling reference edge before reset is released.
     - Reset is held through the start-up, in which the reference follows the DTC output and falls at
       least once; the presets now also reach the outputs during reset without a clock edge. The loop
       bench at ss and ff.
     - Yes
   * - G5
     - The loop bench takes 45 to 50 minutes a corner; a clean-clone CI run timed out.
     - Breaks CI
     - CPU minutes printed; whole signoff at most 35 minutes on 8 cores.
     - Every bench prints its CPU time, and `make loop` prints each stage as it starts and ends. Under
       signoff each bench now runs its decks one after another on its one core, so its CPU is not
       inflated. The settling run's length now comes from the model at the corner (160, 256 and 176 cycles)
       and the planted R2 slip runs at tt alone. In the clean-clone CI run of bf49bb5, on six cores that were
       all busy, the loop bench took 72 to 80 CPU-minutes a corner, and the blocks and dtc benches passed
       their time-outs; the recorded 2-core run of 046eb93 took 255 minutes and 412 CPU-minutes. The
       200 CPU-minutes are out of reach with the present tolerances (failure log, pending list run_time).
     - Partly
   * - G6
     - Mismatch of an m-fold device is one unit's.
     - Distorts the mismatch rows
     - mult = m on every multiplied device.
     - Every multiplied device in circuits/ carries mult, MIM arrays included. reference_spur_mismatch
       runs on it.
     - Yes
   * - G7
     - The DTC gain preset comes from an ideal 20 uA reference, 16 % off the bias block's at ss and ff.
     - Breaks the fractional residual at ss and ff
     - The dtc bench takes its current from the bias block.
     - Done. The old bench's source already followed the corner (17.22 and 23.77 uA against 17.23 and
       23.79 uA). The residual that seemed to remain was the fit taking the reference step for a residue
       term (K1). Fitted with the step as a term it is +1.4, -0.1 and +1.9 ps at residue 40 at tt, ss and
       ff, and the DTC's own delay agrees within 0.2 ps.
     - Yes
   * - G8
     - The band table is measured 10 ns after a kick, off steady state.
     - Shifts band rows by a few MHz
     - Slow nodes start at steady values; the table is taken on the LDO.
     - The vco bench starts the tank, the coupled gates and their biases at their running levels and
       drives vtune through R3 as the loop does, but it feeds vreg from an ideal source, so the LDO's own
       output is seen only by the start, supply spur and loop benches.
     - Partly
   * - G9
     - No start at ss and -40 C; 4.05 mA at ff, 85 C and 1.71 V.
     - Breaks the crossings
     - Start-up gain of at least 2 and at most 3.5 mA everywhere.
     - The start bench's rows vco_start_gain and vco_current (K5) gate it at temp -40 and 85 °C and 1.71 V
       at every corner. The current-biased core in main gives 2.13 to 3.27 and at most 3.09 mA there
       (start bench, 275bbe3), where the first core gave 0.59 at ss, -40 °C and 4.08 mA at ff, 85 °C.
     - Yes
   * - G10
     - The loop decks drive enable, band, trim and bleed, which the logic owns.
     - Hides logic faults
     - Reset values reach the outputs during reset; the decks drive none of them.
     - The logic drives every control through the bench's bridges; only the first pass, an operating point,
       pins the buffer inputs at the reset values. The run prints each control at t = 0 and after the
       first event and fails on a control that moves.
     - Yes
   * - H1
     - vreg 1.4 V does not fit above the LDO's dropout at 1.71 V.
     - Breaks supply_spur at ss
     - vreg stays 1.2 V with at most 0.35 V dropout; the start-up margin comes from the core.
     - vreg is 1.2 V; dropout 0.27 to 0.30 V at 4 mA with a stack margin of 0.078 V at ss, -40 °C
       (ldo bench, against 0.1 V by the rule). The start-up from the core is in the reworked oscillator, not
       in main.
     - Partly
   * - H2
     - The logic's reset state is not the locked state the transistor run starts in.
     - Breaks start_offset, model_agreement, lock_count, lock_sign
     - A warm start from the registers, driven through the wrapper's input vector.
     - CTRL, band, gain and bleed load from the wrapper's input vector in reset, and the warm start
       tracks from the first falling edge. The transistor run uses it.
     - Yes
   * - H3
     - A 500 kHz start offset uses up the agreement limit.
     - Breaks model_agreement
     - start_offset_khz at most 100 kHz; the model takes the offset as an initial frequency error.
     - The row is in the project's configuration and the model takes the offset. The pytest of the model
       against itself with a 500 kHz offset reports 1.1 %.
     - Yes
   * - H4
     - The transistor run keeps 73,200 steps after the settling run, 37 to 49 minutes a corner.
     - Breaks the CI budget
     - The transistor run takes its start from the vco bench and runs beside the settling run; the steps
       a cycle from one comparison of 100 against 200.
     - The comparison is in the README. The settling run and the transistor run each take 27 to 35
       CPU-minutes a corner, held by the truncation test, so with the runs one after another on signoff's
       one core the loop bench takes 69 to 73 CPU-minutes and as many minutes of wall time a corner
       (CI run of eabaf6f). One run on 2 cores is recorded in the README (046eb93, 255 minutes against
       110).
     - Partly

Logic and model
---------------

The logic, the model and the block benches were read by reviewers who had no part in them, with runs of
their own on the loop bench in both step directions and on the logic bench's plant. They found six faults
(K1 to K6) that every gate had let pass. The table gives each with the state of its fix.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - K1
     - The residual after cancellation was fitted as a + b·n + c·r(n) over cycles that hold the 100 ps
       step, so the step leaked into c: -14.9 ps at tt with the step late and +18.0 ps with it early.
     - Misleads design
     - The errors are fitted with four of the model's own responses (initial error, start offset, the
       reference's jump, the correction after the step) and c·r(n)/80 together.
     - Pytest: a step response with no residue term reads under 0.1 ps, and 10 ps·r/80 reads
       10 ± 0.2 ps in both residue orders. The transistor runs of 0324af0 and 621bb9f give +1.4, -0.1 and
       +1.9 ps at tt, ss and ff in both directions, and the DTC's own delay agrees within 0.2 ps.
     - Yes
   * - K2
     - The start offset was a line through the PFD errors of cycles 0 to 3, whose residue pattern
       (0, 0, 40, 0) entered the slope.
     - start_offset and model_agreement unreliable
     - The offset is read from the tank's rising crossings over cycles 0 to 3, as the mean frequency
       less the channel, and the model takes that offset.
     - Pytest: a tank 60 kHz off reads 60 ± 2 kHz, and a residue pattern in the PFD errors does not enter
       it. On the first core the tank read +100.5, +246.5 and +173.8 kHz where the line read +56.1,
       +195.3 and +122.1 kHz (transistor runs of 621bb9f), so start_offset is open at every corner with
       that core.
     - Yes
   * - K3
     - pre only closed the 45 kΩ preset, and the PFD and pump ran through SETTLE, SEARCH and FAILED, so
       vtune railed in about 20 ns and every trial counted its band at a rail. The model and the plant
       assumed a stopped pump and an ideal hold.
     - Breaks cold start in the product
     - The PFD's reset driver takes hold from the buffered pre. The model's cold start and the plant hold
       the PFD, bring vtune in through the 45 kΩ preset at vdd/2 and start the PFD from reset. A restart of
       the search passes through SETTLE, which then lasts 1024 cycles (6.9 poles), so vtune is back
       within 1 mV of the preset before the first count.
     - search_hold, a row of the project's own at every corner (at most 10 mV): 0.0014, 0.0010 and
       0.0027 mV at tt, ss and ff (bench of deed7a0), 849 mV on a copy without the hold. The logic bench's
       plant pytests, its 38 cases at a4381ff (two restart cases from a rail, which failed at 17.0 and
       19.7 mV with the cold start's 480 cycles of settling), and the model's cold start (28.8 to 29.8 µs
       on the case files).
     - Yes
   * - K4
     - The plant took 9.3 nA a bleed code against 23 to 32 nA in the pump bench. With whole codes and a
       shift of 2 the offset loop hopped two codes at integer channels, a 156 kHz tone near -38 dBc, and
       the spur model skipped the integer channels with a continuous bleed.
     - Breaks fractional_spur
     - A first-order noise shaper dithers a bleed word with four fractional bits onto the pump, with a
       reset shift of 5. The plant and the spur model take the pump current deck's LSB at the corner, and
       the spur model runs the integer code and its window update at all 84 channels.
     - offset_tone, a row of the project's own (dtc.offset_tone_dbc, at most -50 dBc): -58.1, -57.9 and
       -58.2 dBc at tt, ss and ff (dtc bench, dc19793). The logic bench's offset cases on the measured LSB
       print their tone (-61 to -80 dBc).
     - Yes
   * - K5
     - The first core does not start at ss, -40 °C, 1.71 V and draws 4.01 mA at ff, 85 °C, 1.71 V, and no
       gate saw it.
     - A loop that does not start cold
     - The current-biased core with three AC-coupled varactor groups, and a start bench with rows of the
       project's own at temp -40 and 85 °C and 1.71 V at every corner.
     - vco_start_gain (at least 2) and vco_current (at most 3.5 mA): 2.13 to 3.27 and 2.01 to 3.09 mA
       over the six cases with the new core, 0.59 (no start) at ss, -40 °C with the first core (start
       bench, 275bbe3 and 781054d). The core is in main, and its transistor runs start in lock at every
       corner.
     - Yes
   * - K6
     - At tt the step late corrects 25.8 ps over five cycles and early 37.5 ps, with model_error_pct
       10.1 % against 2.0 %.
     - model_agreement judged one way only
     - None in a circuit: half the difference of each pair is symmetric within a few percent. Half the
       sum is the run's own drift (5.8 to 8.4 ps over cycles 4 to 9), mostly the first core's pushing as
       vreg sags after release, and the model over-corrects by about 11 % in both directions.
     - The early-step runs at tt, ss and ff of 0324af0, recorded in the loop bench notes. On the
       current-biased core the corrections of each pair agree within 3.1 ps, and model_error_pct is 1.4 to
       4.5 % in either direction (bda0fd7 late, 7f196c0 early). The model's pump charge and vtune
       capacitances against the transistor run were not compared again.
     - Partly

Corners work
------------

The corners work was read by reviewers who had no part in it: the oscillator, DTC, bias, PFD and LDO
netlists, the sequencer and calibration, the loop, blocks and dtc benches, the full transistor lock's
record, the crossings record, the pending list and the failure log, with a clean-clone CI run on 8 cores
and three runs of the DTC's noise deck at ss. They found five faults (L1 to L5). The table gives each
with the state of its fix.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - L1
     - The oscillator drifts by itself from the transistor runs' start: in the full lock at tt vtune
       climbed 6.9 mV over the last 40 cycles and settle_khz read 82.9 kHz, and the supply spur deck's
       oscillator fell 0.27 to 0.46 MHz in 100 ns.
     - Distorts model_agreement, start_offset and the full lock
     - A 1 µs hold of the oscillator with its LDO and bias found the pfet gates settling about 11.5 mV
       under the replica's gate on a 1.6 µs time constant, not the varactor gates. The transistor runs'
       first pass pins the gates, pgate_bias and ptail at the hold's steady levels (61bc349). vreg's
       release from its hold still moves the tank.
     - The row oscillator_drift (loop.drift_khz_per_us, at most 20 kHz/µs at every corner) with its
       pytest cases, the vco hold bench, and `make loop-full CORNER=tt CYCLES=80` (60.5 kHz on 61bc349,
       vtune +1.2 mV over the last 40 cycles). The row is on the pending list after three attempts
       (1043.8 kHz/µs at tt on 61bc349's code, 471.2 at ff in the CI run of b088209).
     - Partly
   * - L2
     - The DTC's ramp current took the bias block's noise unfiltered through its 1:8 mirror, 1.93 of the
       1.95 ps of the random jitter estimate at ss against a 0.8 ps allowance.
     - Breaks the jitter budget
     - Eight 0.5 MΩ xhigh_po units and a 5 pF MIM on the ramp source's gate, shorted by a minimum lvt
       pfet while pre is high. The gate step at release is 43 to 72 µV (at most 0.06 % of the ramp
       current).
     - The row dtc_jitter (blocks.rj_dtc_ps, at most 0.8 ps at every corner): 0.382, 0.504 and 0.285 ps
       at tt, ss and ff under `signoff sim` (172052f, c08e5f3), and 0.519, 0.671 and 0.401 ps on the
       drawn DTC in the CI run of b088209. dtc_range, dtc_power, fractional_spur,
       its mismatch samples and offset_tone pass at every corner on the filtered DTC. The bow at slow
       cold with low capacitors (1.59 ps) is unchanged and on the pending list.
     - Yes
   * - L3
     - The loop bench ran its settling run and its transistor run one after the other on one core,
       starting after about 25 shorter runs, and set CI's length (113, 89 and 99 minutes of 120).
     - Breaks landing once the layout's rows come
     - The locked rows come with the longest benches first, and the settling run is the bench settle,
       beside the transistor run in loop, each with its own block decks.
     - A whole `.ci/run` on 8 cores in a clean clone, recorded with each bench's CPU in the README's run
       time section: 40.2 minutes and 244 CPU-minutes for b088209, whose loop bench stopped at tt and ss
       on its reference placement check, so a passing run will be some minutes longer.
     - Yes
   * - L4
     - `make budget` read `build/blocks/CORNER/jitter_inputs.txt` whenever it existed, so after a circuit
       change it printed the old circuit's shares.
     - Distorts a figure
     - The file is a make target on the circuits, the decks it comes from and their scripts, and is
       deleted before each rerun.
     - Pytest: make's dry run reruns the decks for a missing file and a newer circuit, deck or script, and
       not for a fresh file.
     - Yes
   * - L5
     - The routed logic drew 4.42 mW against 2 mW, half in the clock tree and half in the clock pins of
       518 registers, and rst_n was released to falling-edge registers with no synchroniser.
     - Breaks logic_power
     - A running mean of the residue in place of the 16-entry history, six register groups behind the
       kit's dlclkp_4, a clock tree without latency balancing, and a two-flop reset synchroniser that the
       flow times.
     - logic_power in the flow bench (1.849 mW with every flow row met, 3ea33bd), and the logic bench's
       38 cases with the LMS cases inside 0.3 % (b9a33fe).
     - Yes

LO chain on the tank's swing
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - M1
     - At ss, -40 °C, 1.71 V the tank's 0.68 V swing left the LO stuck, and ck stalled in one mismatch
       sample.
     - Breaks lock
     - Two AC-coupled self-biased lvt stages a side.
     - lo_chain rows, with five mismatch samples.
     - Yes

Implant enclosure of the DTC's taps
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - M2
     - The tap row of each of the DTC array's eight rows ended flush with its psdm at both ends, 16
       markers of psd.5a, which neither the kit's KLayout deck nor signoff's DRC checks.
     - Breaks the kit's rules
     - psdm 0.125 um past both ends of every tap row.
     - ``make dtc-implant`` (psd.5a and nsd.5a) in ``make test``, no marker on 9b45cbe.
     - Yes
