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

The start-up run and the main transistor run first had different reference sources (a copy of the DTC output, then a PWL source). Their operating points then settled the counters' flip-flops in different states, so the main run's divider started 20 ns later than the start-up run had found, and the reference met the wrong edges. Both runs now use one reference expression, a copy of the DTC output up to a switch time and the PWL edges after it, so their netlists and operating points are the same.

## Loop bench stops at ss and ff

At ss and ff the transistor run stops on its held-control check: the logic's band output leaves the preset band after reset is released (band 7 at ss, band 8 at ff), while the bench holds the band at its preset. The logic loads its band and gain presets on a falling reference edge while reset is low. The bench's reference copies the DTC output until the anchor edge, and at ss and ff no DTC edge falls before the anchor, so reset is released with both registers never loaded. With the gain at zero the DTC then cancels nothing: at ff the error alternates by about 230 ps with the residue, and at ss the loop drifts off lock within the twelve cycles. At tt two DTC edges fall before the anchor and the run is right. The fix is a falling reference edge at 0.3 ns in both runs, from a reference that is high at the operating point, with the PFD held in reset there as it already is. A second, smaller error at ss and ff is that the dtc bench feeds the DTC an ideal 20 uA reference, while the bias block gives 17.2 uA at ss and 23.8 uA at ff, so the gain register taken from the bench misses the DTC in the loop by about 16 %. Both are open, on the pending list.

## Loop bench over its CPU budget

The plan gave the loop bench 20 minutes a corner. At tt the three block benches take about 5 minutes of CPU (2 minutes of wall time in parallel), the settling run 15 minutes for 320 cycles, and the transistor run 24 minutes, so a corner takes about 45 minutes of wall time. The settling run was cut from the planned 6 us to 4 us because it settles within 2.5 us at tt. The transistor run costs about 8 ns of simulated time a minute with KLU, three times the default solver. Dropping the start-up run (by starting the oscillator with its steady amplitude) and fewer kit buffers on static controls are the next steps. signoff's limit for the bench is set to 60 minutes.

## DTC runs from vbg/R, not a switched-capacitor reference

The DTC's ramp current is ten times iref (200 uA at tt), so its span scales as R C / vbg: 764 ps at tt, 1079 ps at ss and 526 ps at ff (dtc bench). The span holds above 500 ps everywhere, but the spread costs power and timing. At ff the DTC draws 534 uW against 500 uW, and at ss code 1023 fires 1.96 ns after its input rises, inside the 2 ns that the input is high but with only the reset path as margin. The fix is a reference clocked by the DTC input whose mirror gate is sampled and held during the ramp, so that the span becomes a capacitor ratio. Open.

## DTC bow balanced between two effects

The threshold stage alone bows by 1.7 ps over the code range, and the bit switches' length (0.3 um) offsets it to 0.9 to 1.3 ps. The two effects track the corners differently: at 0.4 um the bow at ss was 4.0 ps. Mismatch or extraction may move the balance, so the bow is to be checked again once the DTC is drawn.

## Pump's zero-skew charge beyond the bleed's reach at low vtune

With out at 0.4 V the pump's net charge at zero skew is -2.5 to -2.7 fC at every corner, and the bleed reaches only 1.5 fC (ss) to 2.2 fC (ff) a cycle (pump bench). The up and down pulses come from different drivers, and the switch thresholds move with out and the corner. The bleed LSB also follows the corner (7.7 nA at ss, 10.8 nA at ff against 9.4 nA). The fix is a bleed LSB of about 20 nA from stacked unit devices, or a drive that sets both pulse edges with matched devices. Open, with the offset loop.

## PFD reset pulse long at ss, pump power over at ff

The PFD's reset pulse is 292 ps at ss against 150 to 250 ps, and the pump draws 0.621 mW at ff against 0.6 mW (pump bench). The reset delay is one kit buffer, which slows with the corner; a shorter delay at ss would go under 150 ps at ff. The dump buffer's output stage can be trimmed for the power. Open.

## First transistor cycle carries extra up charge

In the tt transistor run the first cycle after start-up, with the reference and DTC edges together (-0.1 ps), puts +16.6 fC into the filter, and the next cycle, 69 ps early, still puts +1.6 fC, so it counts as a sign error. The pump bench gives -0.3 fC at zero skew, and every later cycle of the run has the sign of its error. The full-lock trial shows the same, +49.5 fC for a 99.9 ps late edge where 26 fC is due. The charge is read from the currents leaving cp through C1, R2 and R3, so it is the pump's own output. The cause is not found. Suspects are the pump's dump buffer and replica loop still settling from the operating point, and the start-up run's reference, which follows the DTC output 48 ps late and so leaves a short down pulse at every early edge. Open (lock_tt_sign on the pending list).

## Transistor oscillator off its fitted curve

Started at the lock voltage from the vco bench's fit, the transistor run's divider drifts by -67 ps a cycle at tt in the CI run, and by +22 ps a cycle in the full-lock trial from another start. The vco bench runs the oscillator from an ideal 1.2 V with its own start-up, while the loop has the LDO (1.196 V at tt) and the oscillator's amplitude is still settling 27 ns after the kick. Open; a longer start-up or a fit from the LDO-fed oscillator is the next step.
