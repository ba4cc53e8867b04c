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

At ss and ff the transistor run stops on its held-control check: the logic's band output leaves the preset band after reset is released (band 7 at ss, band 8 at ff), while the bench holds the band at its preset. The logic loads its band and gain presets on a falling reference edge while reset is low. The bench's reference copies the DTC output until the anchor edge, and at ss and ff no DTC edge falls before the anchor, so reset is released with both registers never loaded. With the gain at zero the DTC then cancels nothing: at ff the error alternates by about 230 ps with the residue, and at ss the loop drifts off lock within the twelve cycles. At tt two DTC edges fall before the anchor and the run is right. The transistor run now holds reset through its own start-up, in which the reference follows the DTC output and so falls at least once, and releases it 1 ns after the first placed edge. At ss and ff it then runs all ten cycles with the presets loaded and no count or sign error (one loop bench run at each corner). A second, smaller error at ss and ff is still open: the dtc bench feeds the DTC an ideal 20 uA reference, while the bias block gives 17.2 uA at ss and 23.8 uA at ff, so the gain register taken from the bench misses the DTC in the loop. The transistor run leaves a residual of -17 to -19 ps at the largest residue at every corner, so part of it has another cause.

## DTC runs from vbg/R, not a switched-capacitor reference

The DTC's ramp current is ten times iref (200 uA at tt), so its span scales as R C / vbg: 764 ps at tt, 1079 ps at ss and 526 ps at ff (dtc bench). The span holds above 500 ps everywhere, but the spread costs power and timing. At ff the DTC draws 534 uW against 500 uW, and at ss code 1023 fires 1.96 ns after its input rises, inside the 2 ns that the input is high but with only the reset path as margin. The fix is a reference clocked by the DTC input whose mirror gate is sampled and held during the ramp, so that the span becomes a capacitor ratio. Open.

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
