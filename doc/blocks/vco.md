# VCO and coil

The oscillator is a complementary cross-coupled LC pair on vreg (1.2 V from the LDO). The tank is the 2.0 nH coil between outp and outn, a fixed MIM across the tank, a 4-bit binary MIM bank for coarse tuning, and two groups of AC-coupled kit varactors for fine tuning on vtune. Band 0 (all bits low) is the highest band. A band bit high closes its switch and adds its MIM, which lowers the frequency. At tt the 16 bands cover 2255 to 2733 MHz over vtune 0.4 V to vdd - 0.4 V, and the gain stays between 70 and 89 MHz/V wherever a band meets a channel.

## Ports

| Port | Direction | Notes |
|---|---|---|
| vdd | supply | 1.8 V, feeds only the bias divider of varactor group B (4 uA) |
| vreg | supply | 1.2 V from the LDO, 3.0 mA at tt |
| vss | supply | |
| vtune | input | 0.4 V to vdd - 0.4 V from the loop filter, loaded by about 1.16 pF |
| b0 to b3 | input | band code from kit buffers at vdd levels, b3 is the MSB |
| outp, outn | output | tank nodes, the coil and the lo_buffer inputs connect here |

The coil is its own subcircuit (`coil a b`) and is placed between outp and outn at the top level. It is a 2 nH winding with 3.07 ohm in series (Q 10 at 2.44 GHz) and 50 fF with 400 ohm to the substrate at each end. The PDK has no inductor device, so the coil is written with ideal elements.

## Core

With only 1.2 V across the stack, regular-threshold devices barely conduct (Vthn + |Vthp| is above 1.3 V), so the pair uses nfet_01v8_lvt (400/0.15 um) and pfet_01v8_lvt (400/0.35 um, the minimum length of that device). At rest the pair draws 1.5 mA at tt with the nfet near gm/ID 20 and the output common mode at 0.71 V. Two res_high_po_5p73 resistors in parallel (83 ohm) sit under the nfet sources with a 1.8 pF MIM to vss. They limit the current once the oscillation is up, so vreg current stays between 2.5 mA (ss) and 3.5 mA (ff). The highest current is in band 15 at vtune 0.4 V at ff, where the tank loss is largest, and the resistors are sized to hold it at 3.49 mA.

We size the pair for start-up rather than for current. The sweep `sweeps/vco_startup.sp` compares the small-signal conductance of the core at resonance with the loss of the coil at ss, 85 C.

| Band | Resonance (MHz) | Core (mS) | Coil loss (mS) | Margin |
|---|---|---|---|---|
| 0 | 2807 | -8.36 | 2.58 | 3.2 |
| 7 | 2551 | -8.19 | 3.07 | 2.7 |
| 15 | 2328 | -8.04 | 3.64 | 2.2 |

## Varactors

We use the kit varactor sky130_fd_pr__cap_var_hvt rather than an nfet_01v8 with source and drain tied. The tuning gain must be positive, so vtune has to sit on the well (or source and drain) side and the gate on the tank side. An nfet_01v8 with its source and drain at 0.9 V has a threshold near 0.75 V, so its gate would need about 1.7 V on top of the tank swing. The kit varactor's capacitance rises from about 7 fF a unit (w = 5 um, l = 0.5 um) at a gate-to-well voltage of -0.1 V to 18 fF at +0.4 V and is flat outside roughly -0.1 V to +0.6 V. The hvt flavour has a wider transition and a smaller process shift than the lvt one, and its model includes the series resistance of the poly and the well. The curve moves by 74 mV to the right at ss and to the left at ff.

Each varactor gate is AC-coupled to the tank through a MIM and biased through a 600 k res_xhigh_po. There are two groups:

| Group | Gate bias | Units per side | Coupling MIM |
|---|---|---|---|
| A | bias_a, 0.63 vreg (0.76 V at tt) from a divider on vreg | 19 | 5.1 pF |
| B | bias_b, 0.88 vdd (1.59 V at tt) from a divider on vdd | 20 | 5.3 pF |

One group alone gives a gain that peaks about 0.25 V below its gate bias and falls off within 0.3 V either side, even with the tank swing of about 0.45 V on the gate smoothing the curve. With the two biases 0.8 V apart, group A carries the bottom of the vtune range and group B the top, and their tails overlap in the middle. Group B is biased from vdd because the top of the vtune range is vdd - 0.4 V, so its slope moves with the range from 1.31 V at ss to 1.49 V at ff. Group B has one unit more than group A, which lifts the top of the range at ss, where the varactor curve and vdd both push group B's slope down.

For example, band 8 at tt (vco bench) gives these gains between the bench's levels:

| vtune (V) | 0.4 to 0.6 | 0.6 to 0.8 | 0.8 to 0.9 | 0.9 to 1.0 | 1.0 to 1.2 | 1.2 to 1.4 |
|---|---|---|---|---|---|---|
| Gain (MHz/V) | 81 | 78 | 74 | 76 | 81 | 81 |

The coupling MIMs are about 20 times the varactor, so a vtune step moves the gate by only 5 percent. The gate networks have their poles near 50 kHz, well below the loop bandwidth, so the loop sees the same gain as the bench, which steps vtune and measures within a few nanoseconds. Each divider has a 1.8 pF MIM at its tap, which with the divider's own resistance puts a pole near 1.7 MHz ahead of the gate pole. Ripple on vdd therefore reaches group B's gates about 60 dB down at 10 MHz, and the supply spur bench gives -48.5, -46.5 and -47.8 dBc at tt, ss and ff.

The gate swings by up to about 0.45 V around its bias, and the oxide sees at most 1.64 V (group B at vtune 0.4 V, ff) and -1.28 V (group A at vdd - 0.4 V, ff), inside the 1.8 V rating. The vco bench prints both extremes over all bands.

The varactor model leaves out the junction between its well and the substrate. A sky130_fd_pr__model__parasitic__diode_ps2dn of the estimated well size (1008 um2, 128 um perimeter) stands in for it on vtune.

## Band bank

Each bit is a MIM on each side with an nfet_01v8 switch in series between them. The unit is 0.10 pF a side with a 16 um switch (48 ohm, Q near 27 at 2.44 GHz), and bits 1 to 3 scale area and switch width by 2, 4 and 8. An inverter on vreg drives 30 k bias resistors on both switch terminals, so an open switch sits at vreg with its gate at 0 V and its junctions reverse biased, and a closed one sees vdd against 0 V. A step is 25 MHz near 2.44 GHz, and neighbouring bands overlap by 44 MHz or more at tt. The 0.41 pF fixed MIM across the tank places band 8 near 2.45 GHz at vtune 0.9 V.

## Testbench

`benches/vco.sp` runs with `python3 benches/rundeck.py CORNER benches/vco.sp RUNDIR CORE` and takes about 2.5 minutes of CPU per corner. vreg comes from 2 vbg through 1 ohm, the band bits come through sky130_fd_sc_hd__buf_2, and outp and outn drive the lo_buffer with a 150 fF MIM on lop and lon and 10 fF on ck. A 100 fC differential kick (about 40 mV) starts the oscillator.

Each band is one transient with trap at 7.4 ps steps (50 a cycle at 2.7 GHz). vtune starts at 0.9 V for 10 ns and then steps through 0.8, 1.0, 0.4, 0.6, 1.2 V and vdd - 0.4 V, 4.2 ns each. The frequency at each level is timed over six whole cycles. The vtune load is the charge drawn from vtune between the 0.8 V and 1.0 V levels, each averaged over those same six cycles, divided by 0.2 V. The band nearest 2440 MHz at 0.9 V is run again with 0.7 V and 1.1 V as its first two levels.

vtune is driven through a copy of the loop filter's R3, which lets it ripple at twice the oscillator frequency as it does in the loop. R3 and the 1.2 pF vtune load settle with a time constant of more than 1 ns, which would leave a large step still settling in the timing window. A 100 ohm switch is therefore closed across R3 for the first 0.7 ns of each level. It keeps nearly all of the ripple, since the load is under 30 ohm at twice the oscillator frequency, and the frequency is within about 0.5 MHz of its settled value by the time the timing starts.

| Figure | Meaning |
|---|---|
| f_b{B}_v{MV} | frequency in MHz of band B at vtune MV mV, where v1400 always means vdd - 0.4 V (1.31 V at ss, 1.49 V at ff) |
| kvco_b{B} | gain in MHz/V at 0.9 V, from the 0.8 V and 1.0 V levels |
| cvtune_b{B}_ff | capacitance on vtune at 0.9 V, averaged over the cycle |
| amp_b{B}_mv | peak differential amplitude at 0.9 V |
| band_low_mhz, band_high_mhz | lowest f at 0.4 V and highest f at vdd - 0.4 V over all bands |
| band_overlap_mhz | smallest overlap between a band's 0.4 V bottom and the next lower band's top |
| ivreg_ma | largest vreg current over the bands at 0.9 V |
| varactor_vgw_max_v, varactor_vgw_min_v | highest gate-to-well voltage of group B and lowest of group A over all bands and levels, tank swing included |
| lock_band | band nearest 2440 MHz at 0.9 V, which also prints f at 0.7 V and 1.1 V |
| meas_failures | measurements that did not find their edges, must be 0 |

## Results

Tuning table at tt (MHz, MHz/V, fF), vco bench:

| Band | f at 0.4 V | f at 0.9 V | f at 1.4 V | Gain at 0.9 V | vtune load |
|---|---|---|---|---|---|
| 0 | 2634 | 2683 | 2733 | 100.3 | 1151 |
| 1 | 2603 | 2650 | 2698 | 98.2 | 1174 |
| 2 | 2573 | 2618 | 2665 | 93.0 | 1158 |
| 3 | 2543 | 2588 | 2633 | 90.6 | 1163 |
| 4 | 2515 | 2559 | 2603 | 88.1 | 1185 |
| 5 | 2488 | 2530 | 2573 | 83.8 | 1158 |
| 6 | 2461 | 2502 | 2544 | 81.0 | 1168 |
| 7 | 2435 | 2475 | 2516 | 77.0 | 1152 |
| 8 | 2411 | 2450 | 2490 | 75.3 | 1165 |
| 9 | 2387 | 2425 | 2463 | 72.9 | 1175 |
| 10 | 2363 | 2400 | 2438 | 70.3 | 1159 |
| 11 | 2340 | 2376 | 2413 | 67.8 | 1163 |
| 12 | 2318 | 2354 | 2389 | 65.7 | 1170 |
| 13 | 2297 | 2331 | 2366 | 64.0 | 1171 |
| 14 | 2276 | 2309 | 2343 | 61.4 | 1158 |
| 15 | 2255 | 2288 | 2321 | 59.9 | 1172 |

The gain falls from band 0 to band 15 roughly as the cube of the frequency, because the varactors are a smaller share of a larger tank. Only bands 5 to 12 reach a channel at any corner.

Corners (vco bench, lo_buffer load). The bands that reach a channel are those whose range over vtune includes part of 2400 to 2483.5 MHz. The gain at lock points is the slope of the model's tuning curve, a monotone cubic through the bench's levels, wherever one of those bands meets a channel.

| Figure | tt | ss | ff |
|---|---|---|---|
| band_low_mhz | 2255 | 2228 | 2271 |
| band_high_mhz | 2733 | 2740 | 2714 |
| band_overlap_mhz | 44.9 | 35.2 | 55.5 |
| bands that reach a channel | 6 to 11 | 6 to 10 | 5 to 12 |
| gain at lock points (MHz/V) | 70.1 to 88.5 | 65.0 to 93.2 | 70.9 to 86.5 |
| lock band | 8 | 8 | 8 |
| f at 0.7, 0.8, 0.9, 1.0, 1.1 V in the lock band (MHz) | 2435, 2443, 2450, 2458, 2466 | 2425, 2432, 2439, 2447, 2455 | 2433, 2441, 2449, 2457, 2464 |
| vtune load in the lock band (fF) | 1165 | 998 | 1329 |
| ivreg_ma | 2.99 | 2.50 | 3.45 |
| smallest amplitude (mV) | 867 | 731 | 977 |
| pushing_mhz_per_v | -367 | -292 | -451 |
| varactor_vgw_max_v, varactor_vgw_min_v | 1.53, -1.18 | 1.43, -1.08 | 1.64, -1.28 |

With the filter and pump current of the loop, the model puts the loop bandwidth over all lock points at 1.22 to 1.60 MHz at tt, 1.07 to 1.62 MHz at ss and 1.27 to 1.57 MHz at ff, with a phase margin of at least 57.9°, 59.1° and 54.9°.

## Limits

We ran the bench once at two crossings outside the three corners, using the kit models of the corner with the temperature and supply changed:

| Case | Result |
|---|---|
| ss, -40 C, 1.71 V | no start-up in any band: vreg current at rest 0.25 mA, the kick rings down to under 20 mV |
| ff, 85 C, 1.71 V | oscillates and covers 2200 to 2598 MHz, but vreg current is 4.01 mA |

Cold slow lvt devices have Vthn + |Vthp| near 1.26 V, which is above the 1.18 V that the LDO gives at ss. Widening the pair does not mend this, because the extra capacitance has no room in the tank. The fix we suggest is an nfet-only pair with the coil's centre tap on vreg, or a higher vreg for the oscillator. The ff hot current would then be set by a tail current source from the bias block in place of the resistor.

The kit varactor model has no temperature term, so the gain spread over temperature is likely understated. The well diode is an estimate until the varactor array is drawn.
