# Design failures

Each entry is a failure met while the first cut was built: what was seen, its cause, and the fix taken or proposed. Open ones are also on the pending list.

## Oscillator does not start at slow and cold

At ss and -40 °C the oscillator does not start in any band (crossing run of the vco bench, once). The lvt thresholds add to about 1.26 V there, above the 1.18 V of vreg, so the complementary pair has a small-signal margin of only 0.6 to 0.8 at 0.26 mA. A pair twice as wide still stayed under a margin of 1, and its capacitance has no room in the tank. The fix is an NMOS-only pair with a centre-tapped coil fed from vreg, or a higher vreg for the oscillator. Open.

## Oscillator current over budget at fast, hot and low supply

At ff, 85 °C and 1.71 V the oscillator draws 4.05 mA from vreg against 3.5 mA (crossing run of the vco bench). The 79 ohm tail resistor limits the current only weakly. The fix is a tail current source from the bias block. Open.

## Thin LDO phase margin at ff and slow-cold

The LDO's phase margin is 47.9° at ff and 48.4° at ss and -40 °C, at 0.5 mA load, against the 45° it was designed to. The output pole at light load sits near crossover. A larger gate capacitor would add margin and slow the end of start-up, which at ss already takes 2.55 us of the 3 us shared with the bias. Kept as it is, and watched.

## Bias current ibn follows the core

ibn stays within 9.8 to 10.0 uA at the three corners but moves from 6.9 to 14.1 uA over the crossings, because it comes from the constant-gm core and not from vbg/R. The LDO's amplifier tolerates that range. No change.

## LO buffer power near its budget

The LO buffer takes 4.76 mW at 2.44 GHz and about 5.4 mW at 2.84 GHz against 5 mW, most of it the 150 fF loads (2.4 mW). Above 2.4835 GHz the oscillator runs only during band search. A lighter output driver with two-finger devices would give margin. Open.

## R3 drawn at 1.47 k instead of 1 k

The first loop filter drew R3 as 0.69 by 2 um of high_po, which the kit model gives as 1.47 k because the two contact heads add about 460 ohm at that width. The settling run at tt still settled, with more phase lag from the R3 pole. R3 is now 1.41 by 3.1 um, 0.99 k at tt. R2 (0.35 by 13.1 um) is 14.0 k with its heads.

## PFD flip-flops started set in the transistor run

The first transistor run started with the PFD's down flip-flop set at the operating point, so the pump sank current for the 21 ns before the first reference edge and pulled vtune from 0.91 V to 0.6 V. The loop was then far from lock for all twelve cycles. The decks now hold the PFD's reset low at the operating point, which is the state the PFD is in between edges in lock.

## Pump charge read from the switch transistors

The transistor run first took the pump's net charge from the drain currents of its two output switches. ngspice gives a pfet's id as the current leaving its drain, which the first version had the wrong way round. Once that was fixed, the charge at zero skew still read +23 fC a cycle (up 68.6 fC, down 45.6 fC for a 219 ps reset pulse), where the pump bench measures -0.3 fC, so cycle 1 of the tt run, 67.5 ps early, read as a positive charge and counted as a sign error. A switch's id leaves out part of the charge that its capacitances carry. The bench now reads the currents leaving cp through C1, R2 and R3, which a pulse of known charge into the filter alone checked to within 0.1 %.

## Transistor run started from a different operating point

The start-up run and the main transistor run first had different reference sources (a copy of the DTC output, then a PWL source). Their operating points then settled the counters' flip-flops in different states, so the main run's divider started 20 ns later than the start-up run had found, and the reference met the wrong edges. Both runs then used one reference expression. The transistor run is now a single ngspice session that stops after its start-up and resumes with the reference edges placed, so there is no second operating point.

## Loop bench stops at ss and ff

At ss and ff the transistor run stops on its held-control check: the logic's band output leaves the preset band after reset is released (band 7 at ss, band 8 at ff), while the bench holds the band at its preset. The logic loads its band and gain presets on a falling reference edge while reset is low. The bench's reference copies the DTC output until the anchor edge, and at ss and ff no DTC edge falls before the anchor, so reset is released with both registers never loaded. With the gain at zero the DTC then cancels nothing: at ff the error alternates by about 230 ps with the residue, and at ss the loop drifts off lock within the twelve cycles. At tt two DTC edges fall before the anchor and the run is right. The transistor run now holds reset through its own start-up, in which the reference follows the DTC output and so falls at least once, and releases it 1 ns after the first placed edge. At ss and ff it then runs all ten cycles with the presets loaded and no count or sign error (one loop bench run at each corner). A second, smaller error at ss and ff is still open: the dtc bench feeds the DTC an ideal 20 uA reference, while the bias block gives 17.2 uA at ss and 23.8 uA at ff, so the gain register taken from the bench misses the DTC in the loop. The transistor run then printed a residual of -17 to -19 ps at the largest residue at every corner. That residual was an artefact of its fit (see the DTC current entry).

## DTC runs from vbg/R, not a switched-capacitor reference

The DTC's ramp current is ten times iref (200 uA at tt), so its span scales as R C / vbg: 764 ps at tt, 1079 ps at ss and 526 ps at ff (dtc bench). The span holds above 500 ps everywhere, but the spread costs power and timing. At ff the DTC draws 534 uW against 500 uW, and at ss code 1023 fires 1.96 ns after its input rises, inside the 2 ns that the input is high but with only the reset path as margin. The fix is a reference clocked by the DTC input whose mirror gate is sampled and held during the ramp, so that the span becomes a capacitor ratio. It would narrow the spread of the span over the corners (and allow a finer LSB and a steeper ramp at tt and ss), but it would not by itself cut the power at ff, which already has the shortest span; the power is mended in the entry below. Open.

## DTC bow balanced between two effects

The threshold stage alone bows by 1.7 ps over the code range, and the bit switches' length (0.3 um) offsets it to 0.9 to 1.3 ps. The two effects track the corners differently: at 0.4 um the bow at ss was 4.0 ps. Mismatch or extraction may move the balance, so the bow is to be checked again once the DTC is drawn.

## Pump's zero-skew charge beyond the bleed's reach at low vtune

With out at 0.4 V the pump's net charge at zero skew is -2.5 to -2.7 fC at every corner, and the bleed reaches only 1.5 fC (ss) to 2.2 fC (ff) a cycle (pump bench). The up and down pulses come from different drivers, and the switch thresholds move with out and the corner. The bleed LSB also follows the corner (7.7 nA at ss, 10.8 nA at ff against 9.4 nA). The fix is a bleed LSB of about 20 nA from stacked unit devices, or a drive that sets both pulse edges with matched devices. Open, with the offset loop.

## PFD reset pulse long at ss, pump power over at ff

The PFD's reset pulse is 292 ps at ss against 150 to 250 ps, and the pump draws 0.621 mW at ff against 0.6 mW (pump bench). The reset delay is one kit buffer, which slows with the corner; a shorter delay at ss would go under 150 ps at ff. The dump buffer's output stage can be trimmed for the power. Open.

## Kit varactor corrupted by rshunt

The first transistor runs used `.options klu rshunt=1e10`, because KLU otherwise stopped with a time step too small. rshunt puts 100 pS from every node to ground, and the kit's varactor is a charge-defined capacitor whose charge ngspice then gets wrong. A 2 nH coil ringing against one varactor (w 5, l 0.5, vm 15, 0.5 V) rings at 11.8 GHz without rshunt and at 1.26 GHz with it; at 1e12 the error is 0.3 % and at 1e14 it is gone. In the oscillator the whole tank ran 3.5 % fast: band 8 at tt gave 2525 MHz in the loop against 2441 MHz in the vco bench. The first loop seemed close to lock only because vreg rose towards 1.44 V in the start-up and the pushing pulled the frequency back down. The transistor run now sets no shunts. KLU without them still stops within 1 to 3 ns (time step too small at the PFD's preset net, the reference source or an LO output, with the varactor's cosh overflowing in a Newton step), while the default solver runs through at about the same cost a step, so the run uses the default solver. KLU with a 1e14 ohm shunt stopped the same way at 1.86 ns of a tt run (time step too small at the tank node outp), so the run keeps the default solver. With no shunt at all, the operating point at ff in a CI run met a singular matrix at a varactor's inner node and fell back to a transient operating point that had not ended when the bench timed out after 45 minutes. A shunt of 1e14 ohm lets gmin stepping finish at every corner and moves the oscillator bench by 0.01 MHz (2429.56 against 2429.55 MHz), so the run keeps that.

## vco bench drove vtune from a stiff source

The loop reaches vtune through R3 (1 k), so vtune carries a ripple at twice the oscillator frequency, and that ripple raises the frequency. With vtune driven through the same R3, band 8 at tt and 0.91 V moves from 2429.5 to 2436.4 MHz, and the bench's gain at 0.9 V from 83 to 76 MHz/V. The vco bench now drives vtune through a kit resistor equal to R3. With it the gain at 0.9 V in the bands that reach a channel is 72.4 to 80.9 MHz/V at tt, 78.7 to 87.6 at ff and 62.7 to 68.0 at ss, under the 68 MHz/V that the loop filter was sized for (vco bench, once at each corner). The lower gain cuts the bandwidth at ss, which the model will show. The fix belongs to the oscillator's rework for pushing. Open.

## First transistor cycle carried extra up charge

In the first loop's tt transistor run, cycle 0 (error -0.1 ps) put +16.6 fC into the filter and cycle 1 (69 ps early) +1.6 fC, so cycle 1 counted as a sign error. The pump bench gives -0.3 fC at zero skew. That run started from an oscillator 85 MHz fast (rshunt, above) whose vreg was still climbing after the start-up, so its first cycles were a pull-in, not a locked loop. In the rebuilt transistor run at tt, which starts in lock with no shunts, cycle 0 (-4.8 ps) carries -2.2 fC and cycles 1 to 3 (about -10 ps) carry -4.4 fC each, in line with the pump's 260 uA, and no cycle has the wrong sign. The UP and DN widths at the pump's switch gates were not read cycle by cycle, because the charge no longer departs from the pump bench.

## Transistor run not started in lock

The first transistor run started 13 MHz off lock and its vreg moved by up to 0.21 V. Three causes were found: the rshunt error above, a vco bench that drove vtune stiffly (above), and an LDO whose gate started at the operating point of an oscillator at rest, which draws about 1.2 mA more than a running one. The run now takes its start from the vco bench: the band's tuning points corrected to the run's own step and moved to the LDO's vreg by the measured pushing, and an LDO operating point loaded by the oscillator's current at the lock voltage (the current's slope with vreg from the vco bench). vreg is held at that point through 1 ohm while the oscillator starts, because the start-up lifts it by about 9 mV, which then decays over some 40 ns. Start offset and vreg drift after the release are printed by the run.

## Loop bench over its CPU budget

In the first loop a corner took about 45 minutes of wall time: about 5 minutes of CPU in three block benches, 15 for a 320-cycle settling run and 24 for a transistor run that repeated a 40 ns start-up run before its twelve cycles, all in series. A clean-clone CI run of that main timed out at tt after the bench's 60 minutes. The bench now runs only the vco and dtc benches (the divider bench belongs to the blocks bench), settles for 224 cycles (160 left 59 kHz at ss in one trial), runs the transistor run beside the settling run, and makes the transistor run one ngspice session at 100 steps an oscillator cycle that anchors its reference during its own start-up. The CPU of each part is printed, with the total, on every run.

The clean-clone CI run of e8f2e2f here still took 47 minutes on 8 cores, over the 35 of the plan: the ff transistor run needed 2667 CPU-seconds for 60,700 time points, against 42,000 at tt, with a quarter of its steps rejected by the charge truncation test of the devices' small capacitances. reltol 1e-3 halves the ff run, but in one comparison at tt it moved the response to the reference step by up to 5 ps, where 200 steps a cycle against 100 moved it by at most 0.4 ps, so the run keeps reltol 1e-4 and sets chgtol to 1e-13 instead. In one comparison at ff that cut the transistor run from 60,700 to 39,700 time points with the same counts and signs, but slowed the simulated oscillator by about 0.01 % (start offset +327 against +552 kHz, and up to 8.2 ps in the step response over six cycles, mostly that drift; loop bench notes). In the clean-clone CI run of ffefc00 the whole CI took 28 minutes on 8 cores and 132 CPU-minutes, and a corner took 2501 (tt), 2598 (ss) and 2788 (ff) CPU-seconds, with six simulations sharing the machine. The 20 CPU-minutes a corner of the plan are not met, and cannot be with this run: the transistor run alone is 150 ns at 100 steps an oscillator cycle, which is about 40,000 time points at 25 to 30 ms each on this deck, about 18 CPU-minutes, and the settling run, held at trtol 1 because 1 kHz of settle_khz is a drift of 5 fs a cycle, took about 17 CPU-minutes under load; looser settings for it were not tried. Open.

## Transistor run's first pass found the PFD with DN set

The transistor run finds its operating point in a first pass with 1e10 ohm shunts and starts the run from it. In the clean-clone CI run of 14a56f1 at tt the first pass settled with the PFD's DN flop set, so the pump had pulled cp, vtune and the varactors' inner nodes to ground. The run set cp and vtune back to the lock voltage but kept the varactors' inner nodes at 0 V, and in the first 100 ps vtune fell from 0.833 to 0.14 V. The oscillator ran at 2402 MHz in reset, the reference was placed for that period, the start offset read 24.3 MHz, and eight cycles had the wrong sign (SIGNOFF FAIL). At ss and ff the flops had settled clear and the runs started near lock. The first pass now holds cp, the zero's node and vtune at the lock voltage with sources and the PFD's reset net low, so every node it passes on agrees with the lock. A loop bench run at tt with the fix (dev run, not CI) gives count 0, sign 0, a start offset of -127 kHz and vreg 1.19643 V in cycle 0.

## First pass at ff without an operating point

With 0.1 nS shunts the first pass at ff found its operating point in the CI run of e8f2e2f (lock voltage 0.93740 V), but in a later run whose vco bench put the lock voltage 20 uV lower, gmin and source stepping both failed. ngspice then fell back to its default transient operating point (10 us in steps of 100 ns), which ran for 7 minutes before it was stopped. With a 2 ns transient in its place the first pass ended, but the oscillator's bias node, which settles through 600 kohm and 4 pF, stood at 0.30 V instead of 1.02 V, and the run stopped at its first time point (time step too small at the varactors' well diode). With 1 nS shunts true gmin stepping completes at all three corners and at both lock voltages at ff, and the two points agree within 1.5 mV at every node except the prescaler's latches (up to 0.14 V), the LO buffer (up to 59 mV), the LDO's boost tail (49 mV) and the flops, which may settle in either state; all of these move within the start-up. The first pass now uses 1 nS shunts, and the bench fails when the first pass falls back to a transient operating point.

## Logic outputs zero for the first step of the transistor run

With the logic driving every control (en, band, trim and bleed included), d_cosim's outputs are zero at the operating point and take their reset values only one delay after the first event. In a tt run (development, with the bridges straight on the kit buffers and a 1 ps delay) en, t2, o4 and b3 fell behind their buffers by 0.28 to 1.88 V for a few tens of picoseconds, vreg started 1.1 mV low and drifted 2.3 mV, and the start offset read +509 kHz. Each output now reaches its buffer through 200 ohm and 1 pF in the bench, the first pass pins the buffer inputs at the reset values, and the run fails when a control moves by more than a quarter of vdd before the logic's first event. The next tt run showed no control moving by more than 4 mV.

## A saved node that does not exist

ngspice accepts a `save` of a node that the netlist does not have and fails only at the `wrdata` after the whole run. Two development runs of 25 minutes each were lost this way (en is a top-level net, and pre's buffer output was left out of the saved list). The bench now checks every saved node against the first pass's operating point before the run starts.

## Settling run at trtol 7

The settling run has no XSPICE devices, so ngspice would honour a looser trtol. At ss, with the same oscillator fit, trtol 7 cut its CPU from 805 to 709 seconds but moved the 16-cycle window means by up to 0.96 ps and single cycles by 3.1 ps, and settle_khz from 8.5 to 1.4 kHz. A 0.4 ns maximum step at trtol 1 stayed within 0.39 ps of the 0.1 ns run in every cycle (8.7 against 8.5 kHz) but did not cost less CPU in that comparison, whose runs shared the machine differently. The run keeps trtol 1 and 0.1 ns.

## LMS slow near an integer channel

At 2479 MHz the gain LMS took about 48,000 cycles to converge from -20 % at the first gain shift, while the offset loop sat at its limit, because a nearly constant sign carries little gradient. The default gain shift is now 2 (LMS_STEP resets to 0x0202), and the LMS converges inside 0.3 % within 25,000 cycles at 2401, 2440, 2479 and 2481 MHz (RTL tests).

## Search and LMS paths over the clock period at ss

The search error and the LMS add first chained into the sequencer and calibration registers in one cycle (-10.6 ns of slack at ss in a check outside the project's flow). Register stages now break them, and the accumulator runs one step ahead of p and s so that the DTC product has a cycle of its own. The same check then gave +0.11 ns at ss, 100 °C, 1.60 V. The project's own flow bench has not been run on this logic.

## Lock window compared a count taken in reset

The first lock window after reset compared a count sample taken while the divider's counter was still in reset. Windows now start four divider edges late.

## vtune_window: operating point hundreds of volts off

The xhigh_po model's voltage coefficient turns negative at tens of volts, and a divider half left floating with en low settled hundreds of volts from the rails. The divider is now res_high_po with both ends of each half tied, and the xhigh_po bias string always has both ends driven.

## vtune_window: threshold offset and chatter

The first pair was pfet_01v8_lvt at 2 um2, and the kit gives lvt about twice the threshold mismatch, so the offset sigma was 11 to 14 mV. A regular pfet pair and larger mirrors give 4.8 and 4.5 mV (20 copies at tt, one seed). high chattered on the slow ramp at both 1.71 V crossings, because the first inverter's edge kicked its slow input back through Cgd; a Schmitt trigger now sits there. The outputs also pulsed at enable while the references rose from 0 V, which the divider, held at the rails when off, and a ready delay of 0.75 to 1.7 us now prevent.

## LDO over the pushing budget

With the first oscillator's -428 MHz/V, the first LDO's 28.5 dB of rejection at 10 MHz gave 16 MHz/V against 10, and its 30 nV/rtHz at 1 MHz was over the noise product. The ripple had two paths of about equal size into the 152 pF output, the pass device's output conductance and its 0.33 pF gate-drain capacitance. The output MIM is now 304 pF, the gate MIM 80 pF and a 2 pF capacitor sits across the top half of the divider: -36.0 dB at tt and 16.9 nV/rtHz (ldo bench). Its start-up to 1 % now takes 5.0 us at ss against 2.6 us, longer than the logic's 4 us settling wait, and the logic's wait is now 480 cycles (6 us), which the model's cold start checks against the LDO's start-up. Open with the oscillator's rework, after which the gate capacitor can shrink.

## Supply spur bench drifted after release

The first supply spur deck averaged the oscillator's running current over a fixed 6 ns window of partial cycles. The few microamperes of error loaded the LDO, which corrects over microseconds, so vreg drifted 1.5 mV after release at tt. The deck now averages over 20 whole cycles and vreg moves less than 0.5 mV.

## Band switches carry supply ripple

With vreg held ideal the supply spur at ss is still -49.5 dBc, because the kit buffers drive the band switch gates from vdd. Buffers on a quiet supply would give -75 dBc (supply spur bench, development). The row is met, so this is noted for the oscillator's rework.

## Pump: widened bleed shifted the charge

Widening the bleed first put the DAC's unused 400 nA into dump and raised the dump buffer's offset from 6.3 to 8.7 mV at 0.4 V, adding 1.1 fC to the zero-skew charge. NMOS units of the same weights on dump now cancel it. With mult in place the replica's four sink units then gave up to 2.4 % of up and down mismatch in one sample, which the dump buffer turned into 16 and 27 fC of zero-skew charge in two samples. A matching loop on dump replaced the replica and the buffer, with 14.5 pF on dump and 3.6 pF on nbias to keep the changeover step off the sink (under 0.82 % at every sample). The bleed now reaches +5.1 and -5.4 fC at tt, 0.34 fC a code, and covers the zero-skew charge at the three corners, but in one of eight mismatch samples at tt it falls 0.92 fC short of the raw charge at 0.4 V (it covers the charge at that sample's arbiter offset, which is what the offset loop cancels). Open for that sample.

## DTC bow over the codes in use

Taken over the codes a channel uses (0 to 411 ps of delay), the DTC with 0.3 um bit switches bowed 1.74 ps at ss against 1.5 ps; the old figure fitted the whole range and read 1.2 ps. The on cells' plates lag the ramp, which bends the curve most at low codes, where ss works. The bit switches are now 0.2 um long: 0.44 to 0.87 ps at tt, ss, ff and ff 85 °C 1.71 V (dtc bench). The grid also stepped by 32 codes, which left bits c0 to c4 unseen; it now steps by 31.

## DTC current from the bias block

The loop's DTC gain preset was suspected (review G7) of missing by 16 % because the dtc bench fed an ideal 20 uA. The old bench's source was in fact a copy of vbg over a res_high_po resistor, so it already followed the corner: rerun with a meter it gave 17.22 and 23.77 uA against 17.23 and 23.79 uA from the bias block, and lsb_ps within 0.1 %. The dtc bench now takes its current from the bias block. The -15 to -19 ps residual that the transistor run printed was not the DTC's. Its fit of a + b·n + c·r(n) took part of the 100 ps step for the residue term, and read +18.0 ps at tt with the step reversed. Fitted with the loop's own responses as terms, the residual at residue 40 is +1.4, -0.1 and +1.9 ps at tt, ss and ff in both step directions (transistor runs of 0324af0 and 621bb9f, outside CI). That is a DTC gain error of +0.7, -0.05 and +0.9 %, and the DTC's own delay from divider edge to DTC edge gives +1.3, -0.2 and +1.7 ps. Closed.

## Loop bandwidth under 1 MHz in bands that reach a channel at high vtune

The model gives a smallest bandwidth of 0.548 MHz at tt (0.429 at ss, 0.674 at ff) and 47.9° of phase margin at ff, because the oscillator's gain collapses near vdd - 0.4 V (27 MHz/V in band 8 at 1.38 V at tt) and a band that reaches a channel only there counts. Counting only the band that the search picks gives 1.07 to 1.54 MHz at tt. The fix is a flatter gain up to vdd - 0.4 V in the oscillator, in the entry "Oscillator gain collapsed near vdd - 0.4 V". Closed.

## Reworked oscillator kept out of the loop

A current-biased core (nfet pair cross-coupled at DC on vss, pfet pair with AC-coupled gates and a replica bias, a pfet tail from a weak-inversion reference) meets the pushing, start-up and current budgets at its own bench: -42 to -50 MHz/V at 10 MHz, a start-up gain of 2.17 to 3.35 and at most 3.00 mA at tt, ss, ff and both crossings. In the blocks bench at tt its gain falls to 21 MHz/V at vtune 0.43 V in band 8, which a channel at 2412 MHz uses, so the model's phase margin drops to 46.1° and the smallest bandwidth to 0.46 MHz. In loop bench runs at the three corners (development) the transistor run started 291, 567 and 1048 kHz off lock, vreg sagged 2 to 5 mV over the run because the LDO's start load missed the running core by 8 to 19 uA, and ff had one sign error at 5.9 ps. The core stays on its own branch, the first cut stays in main, and the failures of the first cut (pushing, start at ss and -40 °C, current at ff, 85 °C, 1.71 V) stay open.

## Oscillator gain collapsed near vdd - 0.4 V

In the first cut the gain of band 8 at tt fell from 76 MHz/V at vtune 0.9 V to 23 MHz/V at 1.4 V, which gave the smallest loop bandwidths of the entry "Loop bandwidth under 1 MHz in bands that reach a channel at high vtune". The kit varactor's capacitance changes only between a gate-to-well voltage of about -0.1 V and +0.6 V, and with the gates biased at 1.0 V and 1.2 V no group had its slope above vtune 1.2 V. The varactors are now two groups of 19 and 20 units a side, biased at 0.63 vreg and 0.88 vdd, so the upper group's slope follows the top of the vtune range with vdd. The gain at the lock points is 70 to 89 MHz/V at tt, 65 to 93 MHz/V at ss and 71 to 87 MHz/V at ff, and the model puts the bandwidth at 1.22 to 1.60, 1.07 to 1.62 and 1.27 to 1.57 MHz with at least 54.9° of phase margin (vco bench at each corner).

Two side effects had to be dealt with. The vtune load doubled to about 1.2 pF, and with R3 in front of it the vco bench timed its levels while vtune was still settling, which read the 0.4 V level 7 MHz above its settled value. The bench now closes 100 ohm across R3 for the first 0.7 ns of each level. The added varactor loss also raised the ff current to 3.52 mA, so the tail resistors are 10 % longer. Together the two lower the start-up margin at ss, 85 °C from 2.3 to 2.2. Closed.

## Transistor run started a few hundred kHz off lock

The transistor run started at the lock voltage of the vco bench's tuning curve, and its oscillator ran 420 kHz slow at tt and 57 to 522 kHz off at ff and ss over the four cycles before the step (CI run of acdd6de). Read cycle by cycle, the tt run held 2439.55 MHz from cycle 1 on with the mean of vtune within 0.5 mV of the lock voltage, so the curve itself was off. Part of it is the loop's own load on vtune: the vtune_window's input and the filter's transmission gate add about 22 fF, which damps the tank's ripple on vtune and, added to a copy of the vco bench, moved band 8 by -0.23 to -0.28 MHz at tt (one run, first varactor bias). In the same run vtune also rose 10 mV in the first 12 ns and fell back after release, because the start-up put about 14 fC on cp. The run now holds cp and the zero's node at the lock voltage through 1 ohm during the start-up, reads the oscillator over one divider period ending at 21 ns, moves the held filter by that error over the fitted gain, and releases it with vreg at the first reference edge. A first try read the frequency from 4.4 ns, before the tank's amplitude had settled at ss, and moved ss the wrong way, so the window now starts after 8 ns. With the first oscillator (development runs at each corner) the start-up read -574, -316 and -433 kHz at tt, ss and ff, and the four cycles before the step then gave +3.6 kHz at tt (the first try's window, which had settled there), +104 kHz at ss and +289 kHz at ff. At ff the rest was vreg: the LDO's start load missed the running oscillator by 14 uA (the current that held vreg), and after release vreg sagged 0.9 mV over the four cycles, which the pushing turns into about +0.4 MHz. The LDO's gate is now held beside vreg and moved by that current over the gate's slope against load, which brought the held current from 23.7 to -0.4 uA at ff with the oscillator of two varactor groups, but vreg still sagged 0.64 mV over the four cycles (development run). Taking every inner node of the LDO from the LDO start's operating point as well changed the sag by under 0.1 mV and the start offset from +122 to +108 kHz at ff, so that change was not kept. In the clean-clone CI runs of deb338b and ec4ca0f the start offset read +61.6, +204.5 and +102.7 kHz at tt, ss and ff. At ss the oscillator ran 34 kHz above the channel at 24 ns, after the read, and the frequency then rose by 30 to 60 kHz a cycle, partly before the release while vreg was still held. We suspected the varactors' gate nodes, which start at their value without oscillation and settle over 3 us (review G8). In one 600 ns run of the oscillator alone at ss (band 8, vtune held at 0.876 V through R3, vreg from an ideal source through 1 ohm) the frequency rose by 110 kHz over the first 80 ns and came back by 580 ns, a wander of 0.13 MHz with the gate means moving by a few mV, so the oscillator's own slow nodes give some 20 kHz a cycle early in the run, which is part of the rise but not all of it. Open at ss and ff.

## Fractional spur without its inputs

The model's fractional spur was run by no signoff bench, because two of its inputs had gone. The reworked pump bench prints only the zero-skew charge at three vtune levels, not the charge against skew, and the dtc deck prints its delay table as delay_codeN_ps where the model read delay_ps_at_code_N. The model now reads the dtc deck's names, and `benches/pump_charge.sp` measures the charge at five skews at 0.9 V and the arbiter's offset. The dtc bench runs it with the dtc, vco, filter and pump current decks and then the model, at 5.5 to 8.5 CPU-minutes a run against the 4 we aimed at. The vco deck's full band table is the largest share (141 s alone at tt with the reworked oscillator), and the charge deck's five 4 ns cycles at a 2 ps step come third after the dtc deck. Open.

## Whole CI run over its time budget

The clean-clone CI run of ec4ca0f took 47.5 minutes and 265 CPU-minutes on 8 cores, against the plan's 35 minutes and 200 CPU-minutes. The loop bench took 147 of them. Its two transistor-level runs take 18 to 20 CPU-minutes each at a corner when the machine is otherwise quiet, but 23 to 27 when every core is busy, as it is under signoff. The dtc bench took 58, because the fractional spur needs the whole vco band table, the dtc delay curve and the pump's charge curve at each corner and at each of the five mismatch samples. The vco deck alone runs in 17 of the run's jobs (blocks, its planted fault, loop and dtc). Cutting the settling run from 224 to 192 cycles, which the wider bandwidth of the two-group oscillator settles in (6.6 kHz at ss against 20), took 14 CPU-minutes off the three settling runs against the CI run of deb338b; the whole run came out 21 CPU-minutes shorter. A cheaper vco deck for the benches that need only part of its table is the next step. The clean-clone CI run of 4af98a6, with the current-biased core, whose vco and supply spur decks cost more, and a settling run of 256 cycles, took 115 minutes and about 420 CPU-minutes. We then let the model choose the settling run's length (160, 256 and 176 cycles at tt, ss and ff, where settle_khz read 0.29, 2.76 and 0.69 kHz) and tried the planted R2 slip at tt alone, one blocks run in place of three. A profile of the transistor run at tt (a copy of the CI deck on one core) counted 39,229 time points at the 4.1 ps bound and 147,734 Newton iterations, 3.8 a point at 8.9 ms each, 69 % of it device evaluation of 1119 BSIM4 transistors and 16 % factorisation, 1349 CPU-seconds in all: three corners of transistor runs alone are about 70 CPU-minutes, and the settling runs 60 to 75 more, so the loop bench cannot come under about 150 CPU-minutes with the present tolerances, and the dtc, blocks and pump benches and the faults need about 150 more. The one recorded run on 2 cores (`taskset -c 0,1`, commit 046eb93, with the machine's other six cores busy with our own runs) is in the README's run-time section. Reaching 200 CPU-minutes would take a looser tolerance in the two loop runs, each of which halves its run but moved the figures (reltol 1e-3 moved the step response by up to 5 ps, chgtol 1e-13 in the settling run the DTC's residue-dependent delay by 1.5 ps), or a different split of the specification's loop runs. Open, with these three recorded attempts (the first loop's restructuring, ec4ca0f's shorter settling run and narrowed decks, and this one).

## Start offset read through the residue pattern

The transistor run read its start offset from a line through the PFD errors of cycles 0 to 3, whose residues are 0, 0, 40 and 0 at 2440 MHz, so any error of the DTC that depends on the residue entered the slope (each picosecond at residue 40 moved it by about 20 kHz). The run now reads the offset from the tank's own rising zero crossings over cycles 0 to 3, as the mean frequency less the channel. On the first core (transistor runs of 621bb9f, outside CI) the crossings gave +100.5, +246.5 and +173.8 kHz at tt, ss and ff where the old line gave +56.1, +195.3 and +122.1 kHz. The oscillator is not steady over those cycles: at tt it ran 61, 83, 116 and 136 kHz off in successive cycles while vreg sagged after its release, which the first core's -367 MHz/V of pushing turns into frequency.

## Residual after cancellation fitted through the step

The transistor run fitted a + b·n + c·r(n) over the ten cycles that hold the 100 ps reference step, so part of the step went into the residue term c. It read -14.9 ps at tt with the step late and +18.0 ps with the step early. The errors are now fitted with four of the model's own responses (an initial time error, a start offset, the reference's jump and the loop's correction after the step), each with a free amplitude, together with c·r(n)/80. The residual at residue 40 is then +1.4, -0.1 and +1.9 ps at tt, ss and ff in both step directions, and the DTC's own delay from divider edge to DTC edge agrees within 0.2 ps (transistor runs of 0324af0 and 621bb9f, outside CI).

## Pump ran through the preset and band search

The logic's pre only closed the filter's 90 kΩ/90 kΩ preset onto vtune. The PFD had no hold, so with the divider 164 kHz off the reference the pump averaged about Icp/2 into the 45 kΩ source and vtune went from the 0.904 V preset to 1.75 V within 22 ns (search-hold bench on a copy with the hold tied low, tt). Every band-search trial would have counted its band at a rail. The PFD's reset driver is now a nor2_2 of the delayed reset and hold, driven by the buffered pre, so both flops stay cleared and the pump stays on dump while pre is high. Held, vtune moves 1 to 3 µV over 1 µs at every corner (search-hold bench, deed7a0). The reset pulse moved by at most 3 ps and the reference spur by under 3 dB. The model's cold start and the logic bench's plant assumed a pump stopped while pre was high and an ideal 0.9 V hold. They now hold the PFD, bring vtune in through the 45 kΩ preset at vdd/2 and start the PFD from reset when pre falls (28.8 to 29.8 µs of cold start on the committed case files).

## Failed calibration's check and the restart assumed an ideal preset

With the drawn preset in the logic bench's plant, calibration_fails missed its loop-open check (vtune 1.012 V a window after FAILED), because vtune comes back from the rail that ACQUIRE left it at through the preset's 1.85 µs pole. The same trace showed that a restart of the search went straight to SEARCH and began its first count 0.8 µs after pre rose, with vtune up to 0.44 V (about 35 MHz) off the preset. A restart of the search now passes through SETTLE (480 cycles, 3.2 poles), and the check asks for vtune within 1 mV of vdd/2 twelve windows after FAILED (logic bench at be8bbc3: 36 cases, no failure).

## Offset loop hopped whole bleed codes

The logic bench's plant took 9.3 nA a bleed code, while the pump bench gives 27.0, 23.3 and 31.5 nA at tt, ss and ff, 1.3 ps of lock point a code. At an integer channel the sign keeps one value through a whole 256-cycle window, so with a reset shift of 2 the offset loop hopped between two codes two apart, a 156 kHz tone of about -38 dBc inside the loop bandwidth, above the -40 dBc fractional spur row (dtc bench logs of dc19793 at the old shift, and the logic bench's offset cases on the old logic). The spur model had used an exact continuous bleed and skipped the integer channels. The bleed word now carries four fractional bits, which a first-order noise shaper turns into the code sent each cycle, and the reset shift is 5, so a window moves the lock point by about 0.33 ps and the dither sits at 5 MHz and above. The spur model runs the integer code, its window update and the shaper at every channel, integer ones included, with the pump bench's LSB, and prints the offset loop's tone: -58.1, -57.9 and -58.2 dBc at tt, ss and ff (dtc bench, dc19793).

## Step response looked asymmetric

At tt the reference 100 ps late corrected 25.8 ps over five cycles and 100 ps early 37.5 ps, with model_error_pct 10.1 % against 2.0 %. Taken as half the difference of each late and early pair, the response to the step is symmetric: charge, cp, vtune and the widths at the pump's switch gates change sign and keep their size within a few percent (UP less DN width +104.4 ps early, -104.0 ps late at tt). Half the sum falls by 5.8, 8.1 and 8.4 ps from cycle 4 to cycle 9 at tt, ss and ff, and runs without a step follow it within 0.34 ps, so it is the run's own drift. Most of it is the first core speeding up as vreg sags after its release, and the rest is the residue pattern. The drift adds to the early correction and subtracts from the late one. The model also over-corrects by about 11 % in both directions, because the pump gives 3 to 8 % less charge than Icp times the step, that charge moves vtune 6 to 9 % less than the model's capacitances predict, and the oscillator's gain in the loop is 2 to 12 % below its tuning curve (transistor runs of 0324af0 and 621bb9f, outside CI). No circuit is at fault. The drift belongs to the oscillator's pushing and the LDO's start, and the model's pump charge and capacitances are open.

## Oscillator rework merged with the varactor groups

The current-biased core with the first core's two varactor groups (0.63 vreg and 0.88 vdd) dipped to 61 MHz/V near vtune 1.0 V in band 8 at tt (sweeps/vco_gain.sp, a development run), because its tank swings about 0.75 V against the first core's 0.87 V, which narrows each group's slope. Three groups at 0.5 vreg, vreg and 0.92 vdd give 74.1 to 89.8, 68.7 to 87.6 and 72.7 to 90.8 MHz/V at the lock points at tt, ss and ff (vco bench, 275bbe3). The swinging pfet gates sit about 10 mV above their resting level, 1.8 MHz once settled, so the vco bench starts them offset by that much, and it times each level 1.8 ns after a monotone 0.2 V step, because the earlier 0.85 ns read 2.6 MHz off after a 0.5 V step. On the start bench the first core gave 0.59 at ss, -40 °C, 1.71 V (no start, 0.25 mA) and 4.08 mA at ff, 85 °C, 1.71 V, and this core 2.60 and 3.09 mA. Its pushing is -43, -14 and -81 MHz/V against -367, -292 and -451, and the supply spur -58.1, -55.1 and -59.8 dBc against -48.5, -46.5 and -47.8. In its first loop bench run at tt (code of 275bbe3) the pump put -14 to -4 fC on cp in cycles 0 to 3 with the edges under 5 ps apart, which pulled vtune 7 mV low, ran the oscillator 0.5 MHz slow and gave one sign error (cycle 3, +5.19 ps with -4.27 fC). On the code of 6173c2f, with the PFD's hold, the same start read +14.1 kHz with no count or sign error and -0.53 fC in cycle 0 (transistor run at tt, outside CI). Which of the two differences removed the excess charge, the PFD's new reset driver or the first pass's bistable states in the counters and arbiter, is not separated. On the code of 0d1f5af the transistor runs at ss and ff (outside CI, without the settling run) read +143.1 and -26.0 kHz from the tank, again with no count or sign error, and model_error_pct 5.24 and 3.04 %. At ss the start-up read was -52.4 kHz and vreg fell 0.76 mV over the run, so the 143 kHz rise after release is not the pushing (-14 MHz/V there). It was the bleed (next entry). The core is now in main.

## Warm start with the bleed at its zero

The transistor run's warm start held the bleed at code 16, which sources nothing, at every corner. At ss the pump itself leaves +1.85 fC a cycle at zero skew and the lock voltage (1.03 V), so in the ss run of 0d1f5af each of cycles 0 to 3 put +1.3 to +1.6 fC on cp with the edges within 1.5 ps, and vtune rose 1.5 mV over them. At 85.5 MHz/V that is most of the +143.1 kHz read from the tank. In lock the offset loop has long since taken up that charge with the bleed, so a warm start from the registers carries the bleed code as well. The loop bench now runs the pump charge deck's zero-skew cycle with cp held at the lock voltage and starts the logic with the code whose current cancels that charge: 15, 10 and 15 at tt, ss and ff (+0.35, +1.85 and +0.31 fC). The charge in cycles 0 to 3 is then +0.05 to +0.12 fC at ss, and the start offset reads -3.4, +42.7 and -44.1 kHz at tt, ss and ff where it read +14.1, +143.1 and -26.0 kHz, with no count or sign error and model_error_pct 4.51, 3.32 and 2.82 % (transistor runs of bda0fd7, outside CI). At ff the divider's edges sit about 4 ps ahead of the reference's from cycle 0, where the pump leaves about -1 fC a cycle, and the one code of bleed sinks a little more, so ff moved from -26.0 to -44.1 kHz. That 4 ps placement is the reference path, as the waveforms of the clean-clone CI run of 4af98a6 show: the run places each edge with the path delay it measured on the start-up's copied DTC edge (34.3 ps at ff), while the table's 50 ps ramp takes 3.81 ps longer through the two kit inverters (2.19 at tt and -0.40 at ss), and cycle 0's error is minus that within 0.3 ps at every corner. The edges are not yet placed with the table edge's own delay. The offset loop itself settles with the edge at the arbiter's offset, a few codes from this one, over its 256-cycle windows, which the ten-cycle run does not reach. The same charge is likely part of the first core's unexplained rise at ss in the entry "Transistor run started a few hundred kHz off lock", but that core was not run again.

## Restart settled for a cold start only

A restart of the band search passes through SETTLE, but SETTLE lasted the cold start's 480 cycles, 3.2 of the preset's 1.85 µs poles, which suits a start from the preset and not from a rail. In the logic bench's restart cases (commit 7f196c0) the first count began 544 cycles after the start with vtune 17.0 mV from the preset after FAILED and 19.7 mV after a stale band had railed it, against the 10 mV that finding K3 of the design review sets for a count. A restart now settles RESTART_SETTLE_CYCLES (1024, 6.9 poles), and both cases pass (logic bench at a4381ff). A cold start keeps 480 cycles, so the cold_start row does not move.

## Settling run too short for the ss pull-in

The settling run starts at the 0.9 V preset, and the current-biased core locks at 1.03 V at ss (band 6, 85.5 MHz/V), about 11 MHz from the preset, where the first core had locked 21 mV from it. In 192 cycles the pull-in was not over: the 16-cycle means ran 312.9, 345.4, 209.6, 119.6, 68.1, 39.1, 21.5, 10.3, 3.2, -1.4, -4.7 and -6.9 ps, and the last two windows gave settle_khz 26.3 kHz against the 20 kHz of lock_settled (the settling run alone on the code of 8d4a1ca, outside CI). The run now takes 256 cycles, and the same run continued to 256 (code of f621e96, outside CI) ended with windows of -7.86, -8.47, -8.76 and -8.98 ps and settle_khz 2.76 kHz. Each settling run costs a third more CPU for it (1896 CPU-seconds at ss).


## DTC sets the random jitter estimate at ss

The first random jitter estimate (blocks bench at ss, commit c622470) gives 1.58 ps, of which the DTC gives 1.55 ps against its 0.8 ps allowance, with its in-band phase noise about 17 dB above the pump's. The slow noise of the ramp current (64 pA/√Hz at 1 MHz on 166 µA) turns into delay error over a ramp of about 2 ns. With the bias block's idtc replaced by a noiseless 16.6 µA source in a copy of the DTC noise deck (outside the bench) the ramp noise fell to 15 pA/√Hz, so most of it is idtc's own noise copied ten times by the DTC's mirror. A quieter idtc (the switched-capacitor reference the architecture prefers) or a shorter ramp would bring it down. With the DTC at eight times iref (its power mend) the ramp is slower, and the estimate at ss rose to 1.95 ps, 1.93 ps of it the DTC (blocks bench under `signoff sim` on 3308b83), still inside the 2.5 ps row and just inside the 2.0 ps stretch. The row is met, so this stays open on the pending list with the sources the estimate leaves out.

## DTC power over budget at ff

With a ramp current of ten times iref the DTC drew 535 uW at ff against 500 uW (dtc bench, a1091b1). A copy of the deck with each group of devices on its own supply put 484 uW in the ramp mirror and its diode: the ramp current runs the whole period and charges the ramp for only about 1 ns of it. The current was held up by ss, where code 1023 had to fire within the 2 ns that the DTC input is high, while the ss span is 2.1 times the ff span. Scaling the bank down with the current lengthened the delay at code 0 at ss, and winning that time back raised the ff bow to 1.04 to 1.68 ps. The DTC now runs at eight times iref with the bank unchanged, and its plate clear is a latch that rises once the input is low and the output has fired, so the top codes at ss may fire after the input falls (code 1023 at 2.34 ns). At a2cd220 the dtc bench gives 457 uW at ff, a span of 654 ps there and a bow of at most 0.78 ps over the codes in use at every corner. Closed.

## PFD reset pulse over its window at ss

The reset pulse was 296.9 ps at ss against 150 to 250 ps (pump bench, a1091b1), with 221.6 ps at tt and 182.1 ps at ff. Every stage of the reset path (and2, buf_1, nor2_2 and the gating nand2) follows the NMOS corner, and kit logic spreads by 1.63 from ss to ff against the 1.67 that the window allows. Most of the pulse is now the rise of one core pfet_01v8 of 1 by 0.15 um into 0.8 by 0.8 um of NFET gate capacitance, behind an a21oi pair that also takes the hold and ahead of an inv_4; that device's delay spreads by 1.15 at ss and 1.0 at ff. A poly resistor into a MIM capacitor was not taken, because at ss the kit raises both. The pulse is 188.3, 232.7 and 166.0 ps at tt, ss and ff (a74d3bd), with the spur, the bleed's reach and the search hold kept. The pump's 0.6 mW at ff stays open (pending list).

## LDO start-up detector back on at 85 °C

In the crossings run on a1091b1, at 85 °C with vdd above 1.64 to 1.80 V, vreg rose by 17 to 21 mV, the LDO's quiescent current was 56 to 64 uA and the dropout read 0.49 to 0.66 V (stack margin negative), on ff, tt and ss at 1.89 V and at the fast hot crossing with vbg 2 % low. The start-up detector was an inverter with its gate on vreg, so once vdd - vreg passed a hot pfet's threshold it turned back on and the boost pair pulled the pass gate; as vdd fell it let go, so vreg's 1 % point came early. The detector now compares the divider's 0.6 vreg tap with vbg through a 4:1 lvt pair, so its trip no longer follows vdd. At b41fba3 the dropout is 0.264 to 0.285 V at those crossings and the corners' figures are unchanged. The row ldo_dropout_hot (ldo deck at 85 °C and 1.89 V at every corner) keeps the case.


## Full transistor lock drifts after the phase is taken out

The first full transistor lock with the current-biased oscillator (tt, 80 cycles from a 100 ps error, commit dc13484, loop-full note) took the error out in about 16 cycles, undershot to -16.7 ps, and then did not settle: the error crossed zero near cycle 50 and rose to +12.1 ps by cycle 78 while the pump kept adding charge and vtune kept climbing, so settle_khz read 82.9 kHz. The oscillator's frequency drifts against a rising vtune by itself. The likely cause is the AC-coupled varactor gates, whose 600 kohm bias resistors and 3.2 to 4 pF coupling capacitors relax over about 2.5 us, so part of each tuning move arrives late. Neither the settling run (behavioural oscillator with a static tuning curve) nor the ten-cycle transistor run can show it. The slow share of a vtune step on the oscillator alone is the next measurement. Open.

## Blocks and dtc benches over their time-outs

In the clean-clone CI run of bf49bb5 the blocks bench (now with the jitter decks, about 14 CPU-minutes on a busy core) passed its 20 minutes at all three corners, and the dtc bench (the DTC at ratio 8) its 15 minutes at ss and ff, because a 2-core CI run and a full transistor lock of our own shared the machine, so every core was busy. Their rows got no value and the spec check ended in ERROR. The blocks bench now has 35 minutes and the dtc bench 30; the blocks rows passed at tt, ss and ff under `signoff sim` on 3308b83, and no whole run with the new time-outs has been made.

## Loop bench set the length of CI

signoff gives each command bench one core and starts bench runs in the order of the rows that need them. The loop rows came after about 25 shorter runs, and the loop bench ran its settling run and its transistor run one after the other, so in a clean-clone CI run here every other bench had ended 27 minutes in while the three loop runs went on alone for about 25 minutes more, and the landing CI runs of three submissions took 113, 89 and 99 of the 120 minutes allowed. The locked rows now come with the longest benches first, and the settling run is a bench of its own (`settle`, read by lock_tt_settled and lock_settled), so signoff runs it beside the transistor run on another core. Each of the two makes its own block decks and LDO start, because benches share no results. A cheaper settling run was tried too: chgtol 1e-13 at tt halved its CPU but moved settle_khz by 2.67 kHz, more than a tenth of its margin, so the default stays (loop bench notes, Simulator notes).

## Pump power at ff, third attempt

At ff the pump's supply carries 348.9 µA with the pump idle: 308.7 µA of steered current, 26.7 µA in the reference diode and the amplifier's bias branch, 11.0 µA in the matching amplifier and 2.5 µA in the bleed (operating point of the pump deck with the supply split, commit 176b6ef). The steered current alone draws 0.583 mW at 1.89 V, so everything else would have to stay under about 9 µA. A copy of 176b6ef was tried with the amplifier's tails at 1 µA and the bias block's icp branch at 5.7 µA (two mirror units, with the reference diode one 9.14 by 2 µm device at the same current density, so Icp is unchanged). The pump bench under `signoff sim` gave 0.616, 0.492 and 0.401 mW at ff, tt and ss with every pump row met, though the ripple spur at ff rose from -82.9 to -73.1 dBc. With one bias unit and 0.5 µA tails the operating point still adds up to 0.602 mW, and the narrower diode that one unit needs moved Icp by 7 %. Icp follows vbg/R and rises 1.19 times from tt to ff so that Icp R2 holds, so a pump whose steered current flows all the time cannot meet 0.6 mW at ff at 260 µA nominal. It would need a current that stops between pulses, or about 235 µA at tt with R2 raised by 11 % and the filter's capacitors lowered by as much. The circuit was not changed, and the row carries its three attempts as out of reach.

## PFD reset pulse long at slow cold

On the core-pfet reset (pump bench at the crossings, runs of 176b6ef) the pulse is 264.0 ps at ss, -40 °C and 1.71 V, and 263.6 ps with vbg 2 % high or with low R and C, against 150 to 250 ps. The shortest is 160.0 ps at ff, 85 °C and 1.89 V. On the slow process at 1.71 V the core pfet and the kit gates around it slow by 13 % from 85 to -40 °C, so the pulse spreads by 1.65 over the crossings against the window's 1.67, and re-centring the delay would leave about 1 ps at each end. In a deck of the PFD alone a low-Vt delay pfet (1.5 by 0.35 µm) held slow cold at 225 to 239 ps but took ff at -40 °C to 149 ps. A row at -40 °C and 1.71 V was tried and dropped, because it fails at ss. Open.

## Datasheet's first reading of a real table

The datasheet generator's first reading of a signoff table split the pushing_ripple row into ten cells for eight columns, because its description holds escaped pipes. Cells are now split only on unescaped pipes, and the test table carries that row. The generator first named the run by HEAD at the time it wrote the datasheet, which names the wrong commit when a commit lands during the run. It now reads the commit from git's reflog at the run's start and refuses a run across a move of HEAD.

## DTC's ramp current carried the bias block's noise

The DTC's 1:8 pfet mirror took idtc with its two gates on one node, so the bias block's noise reached the ramp eight times over (154, 76, 53.5 and 45 pA/√Hz at 10 kHz, 100 kHz, 1 MHz and 10 MHz at ss), and the DTC gave 1.93 of the 1.95 ps of the random jitter estimate at ss against its 0.8 ps allowance. The ramp source's gate now sits behind eight 0.5 MΩ xhigh_po units and a 5 pF MIM to vdd, a corner under 10 kHz, and a minimum lvt pfet shorts the chain while pre is high, so the gate has settled to the diode's voltage (within 0.65 µV at ss) long before the band search. The step at release is 43 to 72 µV, at most 0.06 % of the ramp current, which the LMS takes up (sweeps/dtc_gate_release.sp on 21e44d9). At ss the ramp now carries 154, 18.7, 7.6 and 6.6 pA/√Hz, and the DTC's share is 0.382, 0.504 and 0.285 ps at tt, ss and ff (blocks bench under `signoff sim`, 172052f and c08e5f3), held by the row dtc_jitter. The kit's poly resistors are behavioural and silent in `.noise`, so the noise deck adds the chain's thermal noise from a plain resistor of the measured value.

## make budget printed an old circuit's shares

`make budget` read `build/blocks/CORNER/jitter_inputs.txt` whenever it existed, so after a circuit change it printed the shares of the circuit that made the file. The file is now a make target on the circuits, the decks it comes from and the scripts that run them, and is deleted before each rerun. A pytest case dry-runs make against fresh, old, missing and newer sources.

## DTC's bow at slow cold with low capacitors

At ss, -40 °C, low R and C and vbg +2 % the bow is 1.59 ps against 1.5 ps (1.81 ps at ten times iref), with or without the gate filter. The curve arches (-1.53 ps at code 0, +0.96 ps near code 341, -1.59 ps at code 682) because the slow threshold stage bends it at -40 °C, and low capacitors with the larger idtc stretch the codes in use to about 680. It needs a faster first threshold stage or more fixed ramp capacitance. Open.

## Oscillator fell by itself after the start

In a 1 µs hold of the oscillator with its coil, LDO and bias at tt, from the transistor run's start and at a fixed vtune, the tank fell 0.69 MHz (vco hold bench). The pfet gates' mean sank 4.8 mV, with pgate_bias and ptail behind it, on a 1.6 µs time constant, because the vco bench reads the gates' levels within 20 ns of its start, and they settle about 11.5 mV under the replica's gate. The varactor gates moved by under 0.1 mV, and a 10 mV vtune step's slow share (about 64 kHz over 300 ns) was small beside its 749 kHz fast share, so the varactor gates' bias poles were not the cause that the first full lock's record had guessed. The transistor run's first pass now pins the gates, pgate_bias and ptail at the hold's extrapolated steady levels (61bc349), and a 400 ns hold from there moved the tank +28 kHz instead of -243 kHz. In the full lock at tt vtune now climbs 1.2 mV over the last 40 cycles instead of 6.9, and the tail follows vreg's release (next entry).

## vreg moves after the LDO's hold is let go

With the oscillator's own fall gone, the loop bench's drift_khz_per_us read 1043.8 kHz/µs at tt (signoff sim on the code of 61bc349). vreg falls 0.17 mV a cycle after its release, because the LDO's gate steps about 40 µV as its hold lets go and the LDO's error amplifier moves the gate by under 10 µV in 140 ns, so vreg dips about 2 mV and climbs back at 2.2 mV/µs. Moving the gate's hold by the current that the vreg hold still carried (hold deck, not committed) made it worse, because the held current is not the load that the free gate sees, and the change was reverted.

## Logic drew twice its power

The flow bench gave 4.42 mW against 2 mW at 80 MHz (04be2f6), half in the clock tree and half in the clock pins of 518 registers, among them a 16-entry residue history that shifted 112 flops every cycle. The LMS now centres the residue with a running mean (m += (r - m)/16 in one 15-bit register), and six groups of registers that hold while tracking sit behind the kit's dlclkp_4 clock gate (sequencer and search, host registers, the read data, the offset step and bleed word, the lock window, the lock synchroniser), so 142 of 366 registers are clocked every reference cycle. The flow's clock tree no longer balances latency with delay buffers and dummy loads: at 917f33b OpenROAD had put 34 clkbuf_16 ahead of the ungated registers, 0.68 of 2.95 mW at the clock-tree stage, and its `-delay_buffer_derate 0` is stored but not used. On the flow run of 3ea33bd the logic draws 1.849 mW (registers 0.691, other logic 0.697, clock tree 0.385, ports 0.063, clock gates 0.014 mW) with every flow row met. OpenSTA's `set_power_activity -activity` converts with the fastest clock (div, 10 ns) even when `-clock` is given, so the readback keeps the convention that made the 4.42 mW figure.

## Reset synchroniser's first cuts

rst_n now reaches only a two-flop synchroniser, whose output the flow times to every register. The first cut derived use_preset from the synchroniser's rising-edge flop as well as from primed, which gave the preset multiplexers a half-cycle path that missed setup by 4.99 ns at the slow corner (105c5a5). use_preset now comes from primed alone, which reset already clears. With primed on the sequencer's gated clock the gate's 2.1 ns left status[3] 1.65 ns short (c1c9d2f), so primed is on the reference clock and the code multiplies the stored gain rather than the preset multiplexer's output. The synchroniser's extra edge would also have sent one more ratio-N cycle with code 0 into the loop decks, about 205 ps of phase error at release, found by comparing against the earlier logic edge for edge in Icarus, so the accumulator comes out of reset one step ahead.

## Drawing the DTC

The first order of the MIM array scattered each bit's units in a common centroid with every tile on its own bottom plate, and LVS refused it (124 nets against 41), because the schematic's bits share their plates. Each bit is now one connected region whose tiles join through abutting met3 strips. Magic's capm.11 (met3 at least 1.34 µm from an unrelated MIM) then refused the strips at a 4.0 µm pitch, so the tiles sit at 4.6 µm. The first extraction gave a code-0 delay of 2.53 ns at tt against 0.76 ns on the schematic, because the met4 vss bus ran 0.3 µm from the ramp bus (74 fF) and every nfet sat to the right of every pfet (11 to 16 fF on each inner node). The vss bus moved 1.5 µm away and each group's pfets now sit over its nfets, for 1.93 ns. In a nested order every row had a ramp bus, and the vss-facing plates coupled 0.16 fF each to the ramp, so c0 weighed 2.96 ps against 0.84 ps and the fractional spur read -29.8 dBc at tt (1f82553). The ramp-facing cells are now in the top three rows alone, and c8 runs along the top row, which gave -38.8 dBc at tt (03d4cae), still short of -40 dBc. The planted via fault went stale once when the order changed, because its tile stopped being a c8 tile, and was repointed. On the extracted netlist the noise deck's 5 ns timing run ended before code 1023 fired at ss, so it now runs to 8 ns.

## LDO gate's hold took the supply's ripple

The third attempt at the oscillator's drift found where the LDO gate's step at its release comes from. vdd ripples about 0.8 mV peak to peak at twice the tank's frequency through the 0.2 Ω supply resistor, and the free gate follows vdd through its 80 pF. The old hold, an ideal source to ground through 1 Ω, carried about ±0.3 mA of that ripple, and at the release the gate kept the ripple's value at that instant as a shift of its mean (-37 µV in one run, up to about 0.1 mV). A hold referenced to vdd (a current of 1 S times the gate's distance below vdd from its target), a second trim at the first pass's stop and a softer 0.1 S hold for the last 5 ns kept vreg within 0.1 mV over the run at all three corners (6c4a5c3). A voltage source from vdd did the same but slowed the run about fiftyfold after the release. The loop runs on that commit still read 942.9, 1291.0 and 750.7 kHz/µs at tt, ss and ff, but their DTC gain was off (next entry), so the attempt was reverted until it could be judged (bb281d5).

## Loop bench started the DTC's gate filter 57 mV low

The transistor run's first pass puts 1 nS shunts on every node. They pulled the DTC's new gate filter chain (4 MΩ) 57 mV below its diode (1.0164 against 1.0736 V at tt), the run started there, and because the warm start keeps pre low the chain is never shorted and does not recover within the run. The ramp ran fast and the DTC's gain read -31.6 % at tt, so every residue-40 cycle carried about -60 ps, model_error_pct read 35.4 % and start offset and one sign failed. A copy of the dtc deck started from the same levels reads an LSB of 0.651 ps against 0.934 ps. The transistor run now starts the chain at the diode's voltage (7b735c5). The settle bench has no shunts and was not affected.

## Plate coupling between the DTC's bits

On the extracted DTC of 03d4cae neighbouring bits' bottom plates coupled by 0.13 fF across each row boundary and 0.2 fF across each column boundary. While a bit is on, its grounded plate adds that coupling to a neighbour's floating plate, but only while the neighbour is off, so c8's weight depended on c9 and it weighed 4.1 ps more than c0 to c7 together at tt. More distance (trimmed strips, a wider pitch, a gap under the top row) took off at most a fifth of it. Every tile now has a vss shield on met3 along its top edge, across the whole tile where the bit above differs and 1.5 µm from the MIM for capm.11, and c8 starts at the left end of the top row. The c8 to c9 coupling fell from 1.45 to 0.20 fF, c8's excess to 1.6 ps, and the fractional spur to -43.6, -37.8 and -36.7 dBc at tt, ss and ff (42f5e14), so ss and ff still miss. The column boundaries cannot be shielded at the 4.6 µm pitch, because the plate strip fills the one met3 track there that keeps 1.34 µm from both MIMs. Open.

## LO buffer stalled on the tank's own swing at slow and cold

At ss, -40 °C and 1.71 V the tank swings 0.66 to 0.70 V peak differential, but the LO buffer's benches drove it with 1.0 V. Driven by the tank (lo_chain bench, 300 ns at band 8, vtune 0.71 V, on 67668bb's buffer) lop and lon did not switch at all with nominal devices or with any of five mismatch samples, ck missed its first cycles in every run, and in one sample ck stalled for 285 cycles and the divider lost 8. The first stage was self-biased, but the ck chain and the second stage were DC-coupled to it. A regular self-biased inverter gains only about 1.07 there at 2.4 GHz, while at DC each following inverter amplified its trip-point difference from the first stage and the shift of an inverter's mean under a large swing, which moved its output's mean beyond what its swing could cross (with a 0.33 V sine a side and nominal devices, clock_a's mean sat 0.23 V above first_p's). The cross-coupled pair on the DC-coupled second stage latched, which held the LO until a larger swing overcame it. The buffer now has two AC-coupled self-biased stages of lvt devices a side, which gain 1.5 to 2 there, and a pre-driver. Tapping ck from the pre-driver failed the divider deck's 3.5 GHz trial at ss, and a two-inverter tap from stage 2 loaded it too much, so ck comes from stage 2 through three inverters. A cross-coupled antiphase pair on stage 2 stayed at first, but with it the loop bench's first pass at ff found no operating point (gmin and source stepping failed, and a copy without the pair, or with regular devices in the gain stages, converged), so the pair was dropped and the sides are coupled only through the tank. The lo_chain rows hold the counts at tt, ss, ff, slow cold and five mismatch samples there (0c9ac45).

## Supply spur deck stopped at vreg's release

With the new LO buffer the blocks bench failed at ss (b35d07c): the supply spur deck's ripple run stopped at 30 ns, where the ideal switch that held vreg was released, with too small a time step at a node of the bias block. The run stopped there in the same way when the hold was a conductance ramped down from a breakpoint at 30 ns, and ran through with the release at 29.6, 30.004 or 30.05 ns, and with gear integration, so the breakpoint met a state of the circuit that the solver could not leave, rather than any fault in the circuit. The hold is now a conductance that fades smoothly after 30 ns with no breakpoint. At ss the spur reads -52.6 to -52.9 dBc over those runs.

## Prescaler deck counted the start-up

With the new LO buffer the prescaler deck's 3.2 GHz trial failed at ss on 0c9ac45's circuits, although every out period after the first few was right in all three modes (a copy that wrote the waveforms). Its ck starts about 2 ns after the sine, and the deck's count from the fourth out edge took in a start-up period. It now counts 20 periods from the eighth edge, and ss passes 3500 MHz.

## DTC tap rows flush with their implant

Held to the kit's rule psd.5a (psdm encloses diffusion and tap by 0.125 um), the DTC's tap rows ended flush with their psdm at 16 places, the left and right ends of each of the eight rows. The kit's KLayout deck, Magic's rules and signoff's DRC all passed the cell, because none of them checks the implant's enclosure of a tap that butts nothing. The psdm of each tap row now runs 0.125 um past both ends, and `layout/implant.drc` checks psd.5a and nsd.5a in `make test`. The extracted netlist did not change.
