# VCO and coil

The oscillator is a complementary cross-coupled LC pair on vreg (1.2 V from the LDO). The tank is the 2.0 nH coil between outp and outn, a fixed MIM across the tank, a 4-bit binary MIM bank for coarse tuning, and two groups of AC-coupled kit varactors for fine tuning on vtune. Band 0 (all bits low) is the highest band. A band bit high closes its switch and adds its MIM, which lowers the frequency. At tt the 16 bands cover 2248 to 2703 MHz over vtune 0.4 V to vdd - 0.4 V, and the gain near 2.44 GHz is 83 MHz/V.

## Ports

| Port | Direction | Notes |
|---|---|---|
| vreg | supply | 1.2 V from the LDO, 3.0 mA at tt |
| vss | supply | |
| vtune | input | 0.4 V to vdd - 0.4 V from the loop filter, loaded by about 0.64 pF |
| b0 to b3 | input | band code from kit buffers at vdd levels, b3 is the MSB |
| outp, outn | output | tank nodes, the coil and the lo_buffer inputs connect here |

The coil is its own subcircuit (`coil a b`) and is placed between outp and outn at the top level. It is a 2 nH winding with 3.07 ohm in series (Q 10 at 2.44 GHz) and 50 fF with 400 ohm to the substrate at each end. The PDK has no inductor device, so the coil is written with ideal elements.

## Core

With only 1.2 V across the stack, regular-threshold devices barely conduct (Vthn + |Vthp| is above 1.3 V), so the pair uses nfet_01v8_lvt (400/0.15 um) and pfet_01v8_lvt (400/0.35 um, the minimum length of that device). At rest the pair draws 1.5 mA at tt with the nfet near gm/ID 20 and the output common mode at 0.71 V. Two res_high_po_5p73 resistors in parallel (79 ohm) sit under the nfet sources with a 1.8 pF MIM to vss. They limit the current once the oscillation is up, so vreg current stays between 2.6 mA (ss) and 3.5 mA (ff).

We size the pair for start-up rather than for current. The sweep `sweeps/vco_startup.sp` compares the small-signal conductance of the core at resonance with the loss of the coil at ss, 85 C.

| Band | Resonance (MHz) | Core (mS) | Coil loss (mS) | Margin |
|---|---|---|---|---|
| 0 | 2811 | -8.81 | 2.58 | 3.4 |
| 7 | 2554 | -8.59 | 3.07 | 2.8 |
| 15 | 2331 | -8.41 | 3.63 | 2.3 |

## Varactors

We use the kit varactor sky130_fd_pr__cap_var_hvt rather than an nfet_01v8 with source and drain tied. The tuning gain must be positive, so vtune has to sit on the well (or source and drain) side and the gate on the tank side. An nfet_01v8 with its source and drain at 0.9 V has a threshold near 0.75 V, so its gate would need about 1.7 V, and nothing in the block is above vreg. The kit varactor changes capacitance about 0.25 V above its well, so with its gate biased near vreg its slope falls in the middle of the vtune range. The hvt flavour has a wider transition and a smaller process shift than the lvt one, and its model includes the series resistance of the poly and the well.

Each varactor gate is AC-coupled to the tank through a MIM and biased through a 600 k res_xhigh_po. There are two groups, with 15 and 8 units (w = 5 um, l = 0.5 um) per side:

| Group | Gate bias | Units per side | Coupling MIM |
|---|---|---|---|
| A | bias_a, 0.83 vreg (1.0 V) from a resistor divider | 15 | 4 pF |
| B | vreg | 8 | 2 pF |

One group alone gives a gain that peaks near one vtune and falls by a quarter within 0.3 V of it, and the varactor curve shifts by roughly 0.15 V either way between the corners. The two offset groups give a flat top from about 0.75 V to 1.15 V. For example, `sweeps/vco_gain.sp` gives 78 MHz/V at 0.8 V, 82 MHz/V at 1.0 V and 78 MHz/V at 1.1 V for band 8 at tt, and stays above 70 MHz/V from 0.7 V to 1.15 V. The coupling MIMs are about 20 times the varactor, so a vtune step moves the gate by only 5 percent. The gate networks have their poles at 60 kHz (group A) and 130 kHz (group B), well below the loop bandwidth, so the loop sees the same gain as the bench, which steps vtune and measures within a few nanoseconds.

The varactor model leaves out the junction between its well and the substrate. A sky130_fd_pr__model__parasitic__diode_ps2dn of the estimated well size (570 um2, 96 um perimeter) stands in for it on vtune.

## Band bank

Each bit is a MIM on each side with an nfet_01v8 switch in series between them. The unit is 0.10 pF a side with a 16 um switch (48 ohm, Q near 27 at 2.44 GHz), and bits 1 to 3 scale area and switch width by 2, 4 and 8. An inverter on vreg drives 30 k bias resistors on both switch terminals, so an open switch sits at vreg with its gate at 0 V and its junctions reverse biased, and a closed one sees vdd against 0 V. A step is 24 MHz near 2.44 GHz, and neighbouring bands overlap by 35 to 49 MHz at tt. The 0.53 pF fixed MIM across the tank places band 0 at 2.70 GHz.

## Testbench

`benches/vco.sp` runs with `python3 benches/rundeck.py CORNER benches/vco.sp RUNDIR CORE` and takes about one minute of CPU per corner. vreg comes from 2 vbg through 1 ohm, the band bits come through sky130_fd_sc_hd__buf_2, and outp and outn drive the lo_buffer with a 150 fF MIM on lop and lon and 10 fF on ck. A 100 fC differential kick (about 40 mV) starts the oscillator.

Each band is one transient with trap at 7.4 ps steps (50 a cycle at 2.7 GHz). vtune starts at 0.9 V for 10 ns and then steps through 0.8, 1.0, 0.4 V and vdd - 0.4 V, 4.2 ns each. The frequency at each level is timed over six whole cycles. The vtune load is the charge drawn from vtune between the 0.8 V and 1.0 V levels, each averaged over those same six cycles, divided by 0.2 V. The band nearest 2440 MHz at 0.9 V is run again with 0.7 V and 1.1 V levels.

| Figure | Meaning |
|---|---|
| f_b{B}_v{MV} | frequency in MHz of band B at vtune MV mV, where v1400 always means vdd - 0.4 V (1.31 V at ss, 1.49 V at ff) |
| kvco_b{B} | gain in MHz/V at 0.9 V, from the 0.8 V and 1.0 V levels |
| cvtune_b{B}_ff | capacitance on vtune at 0.9 V, averaged over the cycle |
| amp_b{B}_mv | peak differential amplitude at 0.9 V |
| band_low_mhz, band_high_mhz | lowest f at 0.4 V and highest f at vdd - 0.4 V over all bands |
| band_overlap_mhz | smallest overlap between a band's 0.4 V bottom and the next lower band's top |
| ivreg_ma | largest vreg current over the bands at 0.9 V |
| lock_band | band nearest 2440 MHz at 0.9 V, which also prints f at 0.7 V and 1.1 V |
| meas_failures | measurements that did not find their edges, must be 0 |

## Results

Tuning table at tt (MHz, MHz/V, fF):

| Band | f at 0.4 V | f at 0.9 V | f at 1.4 V | Gain at 0.9 V | vtune load |
|---|---|---|---|---|---|
| 0 | 2620 | 2662 | 2703 | 100.2 | 636 |
| 1 | 2589 | 2630 | 2669 | 97.6 | 638 |
| 2 | 2560 | 2600 | 2638 | 95.4 | 637 |
| 3 | 2531 | 2570 | 2607 | 93.1 | 638 |
| 4 | 2504 | 2542 | 2578 | 90.9 | 637 |
| 5 | 2477 | 2514 | 2549 | 88.5 | 637 |
| 6 | 2451 | 2487 | 2521 | 86.9 | 637 |
| 7 | 2426 | 2461 | 2494 | 85.0 | 637 |
| 8 | 2402 | 2437 | 2469 | 83.1 | 637 |
| 9 | 2378 | 2412 | 2443 | 81.1 | 637 |
| 10 | 2355 | 2388 | 2418 | 79.8 | 637 |
| 11 | 2332 | 2365 | 2394 | 77.7 | 637 |
| 12 | 2311 | 2343 | 2371 | 76.1 | 637 |
| 13 | 2289 | 2320 | 2348 | 75.0 | 637 |
| 14 | 2269 | 2299 | 2326 | 73.3 | 637 |
| 15 | 2248 | 2278 | 2304 | 71.7 | 637 |

Corners (schematic, lo_buffer load). The bands that reach a channel are those whose range over vtune includes part of 2400 to 2483.5 MHz.

| Figure | tt | ss | ff |
|---|---|---|---|
| band_low_mhz | 2248 | 2210 | 2278 |
| band_high_mhz | 2703 | 2688 | 2709 |
| band_overlap_mhz | 35.4 | 24.5 | 47.3 |
| bands that reach a channel | 5 to 10 | 5 to 9 | 6 to 12 |
| gain in those bands (MHz/V) | 79.8 to 88.5 | 71.1 to 77.6 | 78.8 to 90.3 |
| lock band | 8 | 7 | 8 |
| f at 0.7, 0.8, 0.9, 1.0, 1.1 V in the lock band (MHz) | 2420, 2428, 2437, 2445, 2453 | 2425, 2433, 2441, 2448, 2454 | 2433, 2440, 2449, 2458, 2467 |
| vtune load in the lock band (fF) | 637 | 560 | 712 |
| ivreg_ma | 3.02 | 2.57 | 3.46 |
| smallest amplitude (mV) | 895 | 768 | 1004 |

## Limits

We ran the bench once at two crossings outside the three corners, using the kit models of the corner with the temperature and supply changed:

| Case | Result |
|---|---|
| ss, -40 C, 1.71 V | no start-up in any band: vreg current at rest 0.26 mA, small-signal margin 0.6 to 0.8 |
| ff, 85 C, 1.71 V | oscillates and covers 2206 to 2585 MHz, but vreg current is 4.05 mA |

Cold slow lvt devices have Vthn + |Vthp| near 1.26 V, which is above the 1.18 V that the LDO gives at ss. Widening the pair does not mend this, because the extra capacitance has no room in the tank. The fix we suggest is an nfet-only pair with the coil's centre tap on vreg, or a higher vreg for the oscillator. The ff hot current would then be set by a tail current source from the bias block in place of the resistor.

The kit varactor model has no temperature term, so the gain spread over temperature is likely understated. The well diode is an estimate until the varactor array is drawn.
