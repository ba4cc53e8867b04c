# VCO and coil

The oscillator is a complementary LC pair on vreg (1.2 V from the LDO) whose current is set by a pfet tail source, not by the supply. The nfet pair is cross-coupled at DC and holds the tank's common mode one gate-source voltage above vss. The pfet pair's gates are AC-coupled and biased from a replica, so the pair conducts at every corner although Vthn + |Vthp| can exceed vreg. The tank is the 2.0 nH coil between outp and outn, a fixed MIM across the tank, a 4-bit binary MIM bank for coarse tuning, and two groups of AC-coupled kit varactors for fine tuning on vtune. Band 0 (all bits low) is the highest band, and a band bit high adds its MIM and lowers the frequency. At tt the 16 bands cover 2252 to 2707 MHz over vtune 0.4 V to vdd - 0.4 V, the gain at 0.9 V near 2.44 GHz is 85 MHz/V, and the oscillator draws 2.48 mA from vreg.

## Ports

| Port | Direction | Notes |
|---|---|---|
| vreg | supply | 1.2 V from the LDO, 2.5 mA at tt, 3.0 mA at most (ff, 85 C) |
| vss | supply | |
| vtune | input | 0.4 V to vdd - 0.4 V from the loop filter, loaded by about 0.63 pF at tt |
| b0 to b3 | input | band code from kit buffers at vdd levels, b3 is the MSB |
| outp, outn | output | tank nodes, the coil and the lo_buffer inputs connect here |

The ports are those of the first cut. Every bias is made inside the cell from vreg and vss.

The coil is its own subcircuit (`coil a b`) and is placed between outp and outn at the top level. It is a 2 nH winding with 3.07 ohm in series (Q 10 at 2.44 GHz) and 50 fF with 400 ohm to the substrate at each end. The PDK has no inductor device, so the coil is written with ideal elements.

## Core

The first cut was a voltage-biased pair of 400 um lvt devices on a resistor tail, with both varactor biases taken from vreg. Its frequency moved by -428 MHz/V of vreg at tt, and at ss, -40 C and 1.71 V it did not start, because cold slow lvt devices need more than the 1.17 V that the LDO gives at ss across a DC-coupled complementary stack. The present core fixes both.

- The nfet pair (nfet_01v8_lvt, 400/0.18 um) is cross-coupled at DC with its sources on vss. The tank therefore sits at one nfet gate-source voltage (0.61 V at rest, 0.43 V while oscillating), whatever vreg does. L = 0.18 um rather than 0.15 um lowers the pair's output conductance, which at ff, 85 C would otherwise eat the start-up gain where the current is highest.
- The pfet pair (pfet_01v8_lvt, 360/0.35 um) has its well on its common source ptail. Each gate is driven from the opposite tank node through 2 pF and biased through 200 k from pgate_bias, so the stack needs only the nfet gate-source voltage, the pfet's drain-source voltage and the tail's saturation voltage under vreg.
- The tail (pfet_01v8_lvt, 2560/1 um, m = 4) sources about 2.3 mA from vreg. Its gate filter (200 k with 4 pF) returns to vreg, so the gate follows vreg ripple and the current does not. L = 1 um keeps the current nearly independent of ptail, which drops by about 0.03 V once the pair oscillates (ptail_v against ptail_run_v at tt).
- The tail is a 1:128 copy of a reference made of two weak-inversion nfet_01v8_lvt branches with a 1:8 area ratio and a 4 k n-diffusion resistor (res_generic_nd). The current does not depend on the thresholds and rises with temperature, as the pair's gm/ID falls. n-diffusion spreads by 10 percent over the corners where poly spreads by 15, and with poly the current at ff, 85 C and the start-up gain at ss could not both be met. A 2 M resistor from vreg keeps the reference out of its zero-current state.
- A replica pfet at 1/32 of one pair device's size and current sits 0.27 V below vreg (xmargin), so its gate voltage puts ptail where the tail keeps about that much room at every corner. The replica's gate reaches pgate_bias through 100 k with 2 pF to vss, so at 10 MHz ptail holds still and the tail takes the ripple.

Operating points at rest (`sweeps/vco_bias.sp` run with `benches/rundeck.py` on the netlist of commit 3b31aab, band 8, vtune 0.9 V, vreg = 2 vbg from an ideal source):

| Figure | tt | ss | ff | ss, -40 C, 1.71 V | ff, 85 C, 1.71 V |
|---|---|---|---|---|---|
| reference current (uA) | 20.4 | 20.2 | 20.5 | 16.0 | 24.9 |
| tail current (mA) | 2.34 | 2.36 | 2.29 | 1.77 | 2.90 |
| tail Vds / Vdsat (V) | 0.26 / 0.18 | 0.28 / 0.20 | 0.23 / 0.16 | 0.18 / 0.13 | 0.32 / 0.23 |
| tank at rest (V) | 0.61 | 0.61 | 0.62 | 0.67 | 0.56 |
| nfet gm/ID (1/V) | 20.0 | 17.1 | 24.8 | 25.0 | 16.8 |
| pfet gm/ID (1/V) | 8.1 | 7.2 | 9.4 | 11.2 | 6.3 |

## Start-up gain

The vco bench measures the small-signal loop gain at the operating point of every band at vtune 0.9 V. An AC current probe across the tank gives the total differential admittance Y, coil included. At the frequency where Y is real, the pair's negative conductance is G_neg = (gm_n + h gm_p)/2, where h is the share of the differential swing that reaches the pfet gates. Everything else that Y shows is loss, G_pos = Re(Y) + G_neg: the coil, the pair's output conductance, the bank switches, the varactors and the buffer. The start-up gain is G_neg/G_pos, and it must be at least 2. Note that this is stricter than the first cut's margin, which divided the cell's net conductance by the coil's loss alone. Band 15 is always the worst, because the coil's parallel loss grows as the frequency falls.

| Case (vco bench, commit 3b31aab) | tt | ss | ff | ss, -40 C, 1.71 V | ff, 85 C, 1.71 V |
|---|---|---|---|---|---|
| startup_gain, band 15 | 2.68 | 2.17 | 3.35 | 2.65 | 2.67 |
| startup_gain, band 0 | 3.46 | 2.98 | 4.06 | 3.60 | 3.33 |
| ivreg_max_ma | 2.48 | 2.47 | 2.46 | 1.96 | 3.00 |

## Varactors

We use the kit varactor sky130_fd_pr__cap_var_hvt. The tuning gain must be positive, so vtune sits on the well and the gate on the tank side, AC-coupled through a MIM and biased through 600 k of res_xhigh_po. The varactor's capacitance changes about 0.25 V above its well, and its C-V curve moves between the corners, so the gate bias must be as high as the cell allows for the slope to fall around 0.9 V. There are two groups (w = 5 um, l = 0.5 um units):

| Group | Gate bias | Units per side | Coupling MIM |
|---|---|---|---|
| A | bias_a, 0.92 vreg (1.1 V) from a filtered res_xhigh_po divider | 3 | 0.8 pF |
| B | vreg | 18 | 4 pF |

Group B carries the gain. The small group A fills in below 0.9 V at ff, where group B's slope has moved up. The varactor gates are coupled to the tank, so their DC level drops with the tank's mean when the oscillation starts (from 0.61 V at rest to 0.43 V while running, at tt) and only returns over the 2.4 us of their bias network. A bench that starts from the resting tank therefore sees the tuning curve shifted to lower vtune by about that drop, and this bench starts the tank at its running mean instead (see the testbench).

The gate networks have their poles near 60 kHz (group B) and 300 kHz (group A), well below the loop bandwidth. The coupling MIMs are 11 to 12 times the varactor, so a vtune step moves the gate by about 8 percent.

The varactor model leaves out the junction between its well and the substrate. A sky130_fd_pr__model__parasitic__diode_ps2dn of the estimated well size (521 um2, 92 um perimeter) stands in for it on vtune.

## Band bank

Each bit is a MIM on each side with an nfet_01v8 switch in series between them. The unit is 0.10 pF a side with a 16 um switch (48 ohm, Q near 27 at 2.44 GHz), and bits 1 to 3 scale area and switch width by 2, 4 and 8. An inverter on vreg drives 30 k bias resistors on both switch terminals, so an open switch sits at vreg with its gate at 0 V and its junctions reverse biased, and a closed one sees vdd against 0 V. A step is about 26 MHz near 2.44 GHz, and neighbouring bands overlap by 33 to 39 MHz at tt. The 0.65 pF fixed MIM across the tank places band 0 at 2.70 GHz.

## Supply pushing

vreg reaches the frequency in three ways.

- The varactor biases follow vreg (group B directly, group A through its divider). This is the largest part of the static pushing, about the tuning gain itself, and the 600 k gate networks remove it above 60 to 300 kHz.
- The tail current moves with vreg through the reference (about 1.3 mA/V) and so does the amplitude, and the amplitude moves the frequency through the nonlinear capacitances. The tail gate's filter (200 k against 4 pF and the tail's own gate capacitance, both returned to vreg) removes this above about 50 kHz.
- At 10 MHz mainly the tail's output conductance and the off switches of the bank are left. The bank's 30 k bias follows vreg within an estimated 3 to 12 ns.

The budget is on the products with the LDO: |pushing at 10 MHz| times the LDO's ripple gain at 10 MHz (0.038, from 28.5 dB) at most 10 MHz/V, and |pushing| times the LDO's output noise density from 1 to 10 MHz at most 8 Hz/sqrt(Hz).

| Figure (vco bench, commit 3b31aab) | tt | ss | ff |
|---|---|---|---|
| pushing_mhz_per_v, static | -86.1 | -57.5 | -119.1 |
| pushing_10mhz_mhz_per_v | -41.7 | -36.9 | -49.6 |
| times 0.038 (MHz/V, at most 10) | 1.6 | 1.4 | 1.9 |
| largest LDO noise density for 8 Hz/sqrt(Hz) (nV/sqrt(Hz)) | 190 | 217 | 161 |

The LDO's output noise has not been simulated yet, so the second product is open. With the pushing at 10 MHz it holds if the LDO stays under 160 nV/sqrt(Hz). At 1 MHz the slow paths are attenuated 3 to 20 times (group A's pole is near 300 kHz), so the pushing there is somewhat above the 10 MHz figure.

## Testbench

`benches/vco.sp` runs with `python3 benches/rundeck.py CORNER benches/vco.sp RUNDIR CORE`. The oscillator runs on the transistor LDO and bias block, wired as in `synth_top.sp`, with vdd through 0.2 ohm and vbg through 1 k, and the bias block's other outputs held at their running levels. vreg reaches the oscillator through 1 ohm, which is what `benches/loop.py` takes as the bench's supply resistance, so vreg_v is the LDO output and vreg_v minus 1 ohm times the current is the oscillator's supply. The band bits come through sky130_fd_sc_hd__buf_2, and outp and outn drive the lo_buffer with a 150 fF MIM on lop and lon and 10 fF on ck. A 100 fC differential kick starts the oscillator.

Every node slower than 10 ns starts at its running value.

- The coupled nodes (varactor gates, pfet gates, bank switch terminals and the tail gate through the tail's overlap) keep their DC level only if their coupling capacitors start with their running charge. Each transient starts with the tank and ptail held at their running means by `.ic`, which were measured in two short calibration runs of band 8 at 0.9 V (cm_run_v, ptail_run_v). The second run starts from the first run's levels.
- The LDO output and gate follow a load change over microseconds. A current on the LDO output makes up the difference between the oscillator's current at the start and while running (balance_ma), and a 1 ns pulse returns the charge that the build-up takes (refill_ma). Both come from the second calibration run.
- vreg_drift_b{B}_mv is the mean LDO output in the first window against its value at t = 0, the check of the above. It stays within 1.3 mV at tt, ss and ff.

Each band is one transient with trap at 7.4 ps steps (50 a cycle at 2.7 GHz). vtune comes through the filter's R3 and starts at 0.9 V for 7.2 ns, then steps through 0.8, 1.0, 0.4 V and vdd - 0.4 V, 4.2 ns each. Each level is timed over four whole cycles starting 1.8 ns after its step, when vtune is within 4 percent of the step behind R3. The vtune load is the charge drawn from vtune between the 0.8 V and 1.0 V levels, each averaged over those same cycles, divided by 0.2 V. The band nearest 2440 MHz at 0.9 V is run again with 0.7 V and 1.1 V levels.

Static pushing comes from two runs of the lock band at 0.9 V with vbg 25 mV low and high, each from its own operating point, divided by the difference of the measured mean vreg at the oscillator (about 96 mV). Pushing at 10 MHz comes from one run of the lock band with 20 mV of 10 MHz ripple in series between the LDO and the 1 ohm, starting at its trough. The frequency and vreg are averaged over five windows of nine cycles from 4.6 ns to the ripple's zero crossing at 25 ns, and the pushing is the slope of one against the other. The slow paths pass none of that ripple and the core's own paths settle within a nanosecond, but the bank's 3 to 12 ns bias path is only partly in the figure.

| Figure | Meaning |
|---|---|
| f_b{B}_v{MV} | frequency in MHz of band B at vtune MV mV, where v1400 always means vdd - 0.4 V (1.31 V at ss, 1.49 V at ff) |
| ivreg_b{B}_v{MV}_ma | oscillator current from vreg at that level |
| kvco_b{B} | gain in MHz/V at 0.9 V, from the 0.8 V and 1.0 V levels |
| cvtune_b{B}_ff | capacitance on vtune at 0.9 V, averaged over the cycle |
| amp_b{B}_mv | peak differential amplitude at 0.9 V |
| ivreg_b{B}_ma | oscillator current at 0.9 V |
| startup_gain_b{B}, startup_gain | start-up gain at the operating point, per band and the smallest |
| vreg_drift_b{B}_mv, vreg_drift_mv | LDO output drift in the first window, per band and the largest |
| band_low_mhz, band_high_mhz | lowest f at 0.4 V and highest f at vdd - 0.4 V over all bands |
| band_overlap_mhz | smallest overlap between a band's 0.4 V bottom and the next lower band's top |
| ivreg_ma | largest current over the bands at 0.9 V |
| ivreg_max_ma | largest current over every level of every band |
| lock_band | band nearest 2440 MHz at 0.9 V |
| pushing_mhz_per_v, ivreg_slope_ma_per_v, vreg_v | static pushing and current slope in the lock band, and the LDO output at 0.9 V |
| pushing_10mhz_b{B}_mhz_per_v, pushing_10mhz_mhz_per_v | pushing at 10 MHz in the lock band |
| cm_run_v, ptail_run_v, balance_ma, refill_ma | start levels and LDO load from the calibration runs |
| meas_failures | measurements that did not find their edges, must be 0 |
| cpu_s | CPU seconds of the run, printed by rundeck.py |

The bench took 184 to 215 s of CPU per case in the recorded runs on a shared machine, and 153 s when tt was run again on commit eb9df6b with the same figures. Three quarters of it is the 16 band transients, and it is a little over the 3 minutes it was given.

## Results

Tuning table at tt (vco bench, commit 3b31aab; MHz, MHz/V, fF, mA):

| Band | f at 0.4 V | f at 0.9 V | f at 1.4 V | Gain at 0.9 V | vtune load | Current |
|---|---|---|---|---|---|---|
| 0 | 2635 | 2669 | 2707 | 93.3 | 624 | 2.43 |
| 1 | 2603 | 2637 | 2674 | 92.7 | 628 | 2.43 |
| 2 | 2574 | 2606 | 2642 | 91.0 | 625 | 2.44 |
| 3 | 2544 | 2576 | 2612 | 89.6 | 626 | 2.44 |
| 4 | 2516 | 2548 | 2583 | 89.4 | 629 | 2.45 |
| 5 | 2488 | 2520 | 2553 | 87.6 | 627 | 2.45 |
| 6 | 2462 | 2492 | 2526 | 86.3 | 626 | 2.46 |
| 7 | 2436 | 2466 | 2498 | 85.7 | 630 | 2.46 |
| 8 | 2412 | 2440 | 2473 | 84.6 | 627 | 2.46 |
| 9 | 2387 | 2415 | 2447 | 83.7 | 631 | 2.46 |
| 10 | 2363 | 2391 | 2422 | 83.3 | 634 | 2.47 |
| 11 | 2339 | 2367 | 2397 | 81.0 | 628 | 2.47 |
| 12 | 2317 | 2344 | 2374 | 80.7 | 631 | 2.47 |
| 13 | 2295 | 2321 | 2350 | 80.0 | 634 | 2.47 |
| 14 | 2273 | 2299 | 2328 | 78.4 | 631 | 2.48 |
| 15 | 2252 | 2277 | 2306 | 77.5 | 631 | 2.48 |

Corners (vco bench, commit 3b31aab). The bands that reach a channel are those whose range over vtune includes part of 2400 to 2483.5 MHz.

| Figure | tt | ss | ff |
|---|---|---|---|
| band_low_mhz | 2252 | 2168 | 2341 |
| band_high_mhz | 2707 | 2627 | 2791 |
| band_overlap_mhz | 32.5 | 22.4 | 42.1 |
| bands that reach a channel | 6 to 10 | 3 to 7 | 9 to 15 |
| gain in those bands (MHz/V) | 83.3 to 86.3 | 76.4 to 79.3 | 79.0 to 87.9 |
| lock band | 8 | 5 | 11 |
| f at 0.7, 0.8, 0.9, 1.0, 1.1 V in the lock band (MHz) | 2423.6, 2431.3, 2440.4, 2448.2, 2456.2 | 2429.5, 2437.5, 2446.2, 2452.9, 2459.4 | 2432.7, 2439.3, 2447.9, 2456.1, 2464.9 |
| vtune load in the lock band (fF) | 627 | 558 | 696 |
| ivreg_max_ma | 2.48 | 2.47 | 2.46 |
| startup_gain | 2.68 | 2.17 | 3.35 |
| smallest amplitude (mV) | 757 | 655 | 843 |
| vreg_v (V) | 1.197 | 1.172 | 1.222 |
| vreg_drift_mv | 0.90 | 1.30 | 1.02 |
| cpu_s | 199.0 | 193.8 | 214.6 |

Crossings (vco bench with the corner's models and the temperature and vdd changed, commit 3b31aab):

| Figure | ss, -40 C, 1.71 V | ff, 85 C, 1.71 V |
|---|---|---|
| startup_gain | 2.65 | 2.67 |
| ivreg_max_ma | 1.96 | 3.00 |
| band_low_mhz, band_high_mhz | 2215, 2728 | 2288, 2690 |
| band_overlap_mhz | 26.1 | 33.7 |
| gain in the bands that reach a channel (MHz/V) | 84.5 to 85.7 | 81.7 to 91.0 |
| pushing_mhz_per_v, pushing_10mhz_mhz_per_v | -62.1, -82.5 | -128.5, -48.2 |
| vreg_drift_mv | 9.9 | -1.3 |

At ss, -40 C the start-up takes longer and its charge differs from band to band, so the refill calibrated on band 8 leaves the LDO output up to 10 mV off in bands 0 and 15. In bands 11 to 15 the current falls to 1.72 mA and the amplitude to 0.53 V, where the tail, with only 0.18 V across it, leaves saturation on the swing.

### Against the first cut

The first cut's netlist (commit 1b79ea9) was run on the same bench (commit 3b31aab) at tt, ss and ff, with two changes: vreg came from an ideal 2 vbg through the 1 ohm, because its voltage-biased pair draws 1.2 to 1.3 mA more while running than at rest and the LDO then sagged for the whole run, and its tank was not held at start, because its pfet gates are the tank nodes (h = 1). Its tuning figures therefore carry the unsettled varactor gates that G8 describes, and only the figures below are compared.

| Figure | first cut tt | new tt | first cut ss | new ss | first cut ff | new ff |
|---|---|---|---|---|---|---|
| pushing_mhz_per_v, static | -429.2 | -86.1 | -414.0 | -57.5 | -490.0 | -119.1 |
| pushing_10mhz_mhz_per_v | -392.7 | -41.7 | -332.4 | -36.9 | -451.6 | -49.6 |
| times 0.038 (MHz/V, at most 10) | 14.9 | 1.6 | 12.6 | 1.4 | 17.2 | 1.9 |
| startup_gain (band 15) | 2.39 | 2.68 | 1.73 | 2.17 | 3.15 | 3.35 |
| ivreg_max_ma | 3.08 | 2.48 | 2.59 | 2.47 | 3.55 | 2.46 |
| ivreg_slope_ma_per_v | 5.47 | 1.35 | 4.86 | 1.34 | 6.06 | 1.41 |
| lock band | 8 | 8 | 7 | 5 | 9 | 11 |
| gain in the lock band at 0.9 V (MHz/V) | 78.3 | 84.6 | 67.2 | 77.3 | 85.8 | 84.0 |
| vtune load in the lock band (fF) | 629 | 627 | 546 | 558 | 710 | 696 |
| current in the lock band at 0.9 V (mA) | 2.93 | 2.46 | 2.52 | 2.45 | 3.39 | 2.45 |

The static pushing of the first cut at tt agrees with the -428 MHz/V of the design review. On the first cut's own bench (the previous version of this page) its crossings gave no start-up at ss, -40 C, 1.71 V and 4.05 mA at ff, 85 C, 1.71 V.

For the loop, the lock band moves from 8, 7 and 9 to 8, 5 and 11 at tt, ss and ff, because the new bands sit lower at ss and higher at ff. The gain in the lock band at 0.9 V rises by 8 percent at tt and 15 percent at ss and falls by 2 percent at ff, the vtune load stays within about 2 percent, and the current at the lock point falls by 0.07 to 0.94 mA. The static pushing that `oscillator_fit` applies falls to -86, -58 and -119 MHz/V, and the bench's vreg is now the LDO's own, so that shift is near zero.

## Limits

- The LDO's noise density is not yet known, so the jitter product of the pushing is open (see above).
- Pushing at 10 MHz is a slope over a quarter of the ripple period, not a fit over a whole period, which would double that run.
- After a band change in the loop, the varactor and pfet gates take microseconds to follow the tank's small change of mean level. The band search's counting windows see part of that.
- The kit varactor model has no temperature term, so the gain spread over temperature is likely understated. The well diode is an estimate until the varactor array is drawn.
- `sweeps/vco_gain.sp` traces band 8 from 0.5 V to 1.2 V in 0.1 V steps on an ideal vreg, with the same start as the bench. At tt (netlist of commit 3b31aab) the step gain is 74, 85, 90, 86 and 78 MHz/V from 0.8 V to 1.2 V, and it falls to 30 MHz/V at 0.6 V.
