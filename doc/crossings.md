# Crossings

The corners of the specification table tie each process to one end of every other range: ss runs at 85 °C and 1.71 V with high resistors and capacitors and vbg at 0.588 V, and ff runs at -40 °C and 1.89 V with low resistors and capacitors and vbg at 0.612 V. The supply (1.8 V ±5 %), the temperature (-40 to 85 °C) and the bandgap input (0.6 V ±2 %) can also meet the other way round, so we ran each block's shortest bench once at those crossings, outside CI. This page records the figures. Every run is of the schematics (junction areas and estimated wire loads) on commit a1091b1, one run per bench and crossing, on one core with one ngspice thread.

## Crossings

| Crossing | Process | R and C | Temperature | vdd | vbg |
|---|---|---|---|---|---|
| slow cold | ss | high | -40 °C | 1.71 V | 0.588 V |
| fast hot | ff | low | 85 °C | 1.71 V | 0.612 V |
| slow, low R and C | ss | low | 85 °C | 1.71 V | 0.588 V |
| fast, high R and C | ff | high | -40 °C | 1.89 V | 0.612 V |
| slow cold, vbg +2 % | ss | high | -40 °C | 1.71 V | 0.612 V |
| fast hot, vbg -2 % | ff | low | 85 °C | 1.71 V | 0.588 V |
| slow hot, vbg +2 % | ss | high | 85 °C | 1.71 V | 0.612 V |
| slow, low R and C, vbg +2 % | ss | low | 85 °C | 1.71 V | 0.612 V |
| slow cold, low R and C, vbg +2 % | ss | low | -40 °C | 1.71 V | 0.612 V |
| slow cold, low R and C | ss | low | -40 °C | 1.71 V | 0.588 V |
| fast hot, high supply | ff | low | 85 °C | 1.89 V | 0.612 V |
| typical hot, high supply | tt | typical | 85 °C | 1.89 V | 0.6 V |
| slow hot, high supply | ss | high | 85 °C | 1.89 V | 0.588 V |

The first two are the crossings of process, temperature and supply. The next two swap the resistor and capacitor corner against the transistors at the corner's own temperature and supply. The vbg crossings were run only for the blocks that take vbg (bias, LDO, pump current, DTC current, and the oscillator through the LDO). The last five were added where a figure came close to its limit (DTC span, divider) or where a run showed a fault (LDO).

## How the runs were made

The start bench ran under signoff, which gives each process its own corner's resistors, capacitors and vbg:

```
signoff sim signoff/synth.toml vco_start --corner ss,ff --at temp=-40,85 --at vdd=1.71
```

Every other run is a plain deck from `benches/`, run by the run function of `benches/rundeck.py` in a folder of its own. The header of each run was written the way signoff writes one: the kit's combined models for the process, the resistor and capacitor files of the crossing, `.temp`, `.option seed=1` and the parameters vdd and vbg. The cells are the netlist that `rundeck.py` assembles from `circuits/`. The pump bench's script (`benches/pump_spur.py`) ran on its own deck with that header passed as SIGNOFF_HEADER. Four decks also ran as copies, which the sections below describe: the divider deck with another first trial frequency, the start deck with vtune at vdd - 0.4 V, the pump current deck with out at the window's thresholds, and the LDO deck with its analyses replaced by an operating point and a DC sweep of vdd (the probe copy).

In the tables a run is named by its deck and crossing. None of these runs is part of signoff. The oscillator's start-up gain and current at -40 and 85 °C and 1.71 V are rows of the project's own on the start bench, so signoff runs those two at every corner.

## Oscillator start

The start bench gives the oscillator's small-signal loop gain at rest in its worst band and the current it draws from vreg while running in band 15 at vtune 0.4 V, with vreg held at the LDO's operating point. The rows ask for a start-up gain of at least 2 and at most 3.5 mA.

| Crossing | start_gain (worst band) | ivreg_ma | vreg (V) | Result | Run |
|---|---|---|---|---|---|
| slow cold | 2.60 (15) | 2.01 | 1.174 | pass | start bench, signoff sim, ss at -40 °C, 1.71 V |
| ss, 85 °C, 1.71 V (the ss corner) | 2.13 (15) | 2.54 | 1.172 | pass | start bench, signoff sim, ss at 85 °C, 1.71 V |
| ff, -40 °C, 1.71 V | 3.27 (15) | 2.55 | 1.222 | pass | start bench, signoff sim, ff at -40 °C, 1.71 V |
| fast hot | 2.62 (15) | 3.09 | 1.222 | pass | start bench, signoff sim, ff at 85 °C, 1.71 V |
| slow, low R and C | 2.69 (15) | 3.10 | 1.173 | pass | vco_start.sp, slow, low R and C |
| fast, high R and C | 2.57 (15) | 2.07 | 1.222 | pass | vco_start.sp, fast, high R and C |
| slow cold, vbg +2 % | 2.66 (15) | 2.07 | 1.222 | pass | vco_start.sp, slow cold, vbg +2 % |
| fast hot, vbg -2 % | 2.57 (15) | 3.06 | 1.188 | pass | vco_start.sp, fast hot, vbg -2 % |
| fast hot, high supply | 2.67 (15) | 3.11 | 1.238 | pass | vco_start.sp, fast hot, high supply |

The least start-up gain is at the ss corner itself (85 °C with high resistors and capacitors), not at slow cold. The gain falls with temperature (2.60 cold against 2.13 hot on ss) and with the high resistor and capacitor corner (2.13 against 2.69 at 85 °C). The largest current is with low capacitors, hot: 3.10 mA at slow, low R and C against 3.09 mA at fast hot, 0.40 mA under the limit.

## LDO

The LDO deck loads vreg with 300 ohm (4 mA). The dropout is vdd less vreg where vreg has fallen 1 % below its regulated value, and the stack margin is 1.700 V less 1.224 V less the dropout and a 0.1 V reserve, as the architecture sets it (at most 0.35 V of dropout). The ripple and noise have no limit of their own. The oscillator's pushing turns them into the pushing rows (at most 10 MHz/V and 8 Hz/sqrt(Hz)), and with the largest pushing of the vco bench at any corner (-62.5 MHz/V at 10 MHz, -80.6 MHz/V static, commit 275bbe3, whose oscillator is the one on a1091b1) that allows a ripple gain up to 0.16 and a noise density up to 99 nV/sqrt(Hz). vreg_hi_ripple is the vreg ripple for 20 mV peak-to-peak at 10 MHz on vdd with vbg at 0.612 V, at the crossing's supply. The phase margin is the worst of 0.5, 4 and 5 mA, against 45 degrees.

| Crossing | vreg (V) | dropout_v (at most 0.35) | stack_margin_v (at least 0) | ripple gain at 10 MHz | vreg_hi_ripple (mV pp) | noise (nV/sqrt(Hz)) | phase margin (deg) | startup_us | Result | Run |
|---|---|---|---|---|---|---|---|---|---|---|
| slow cold | 1.172 | 0.298 | 0.078 | 0.0152 | 0.35 | 15.6 | 50.2 | 4.88 | pass | ldo.sp, slow cold |
| fast hot | 1.221 | 0.275 | 0.101 | 0.0230 | 0.48 | 18.0 | 68.5 | 2.35 | pass | ldo.sp, fast hot |
| slow, low R and C | 1.171 | 0.273 | 0.103 | 0.0201 | 0.47 | 17.0 | 60.6 | 3.97 | pass | ldo.sp, slow, low R and C |
| fast, high R and C | 1.221 | 0.284 | 0.092 | 0.0133 | 0.27 | 17.1 | 48.7 | 2.87 | pass | ldo.sp, fast, high R and C |
| slow cold, vbg +2 % | 1.220 | 0.273 | 0.103 | 0.0172 | 0.35 | 16.0 | 49.5 | 4.45 | pass | ldo.sp, slow cold, vbg +2 % |
| slow hot, vbg +2 % | 1.219 | 0.251 | 0.125 | 0.0175 | 0.35 | 14.0 | 60.1 | 5.18 | pass | ldo.sp, slow hot, vbg +2 % |
| fast hot, vbg -2 % | 1.187 | 0.490 | -0.114 | 0.0213 | 0.48 | 18.6 | 70.5 | 2.63 | miss (dropout) | ldo.sp, fast hot, vbg -2 % |
| fast hot, high supply | 1.234 | 0.492 | -0.116 | 0.0174 | 0.35 | 19.4 | 58.3 | 2.65 | miss (dropout) | ldo.sp, fast hot, high supply |
| typical hot, high supply | 1.214 | 0.585 | -0.209 | 0.0143 | 0.30 | 17.2 | 58.5 | 3.15 | miss (dropout) | ldo.sp, typical hot, high supply |
| slow hot, high supply | 1.192 | 0.655 | -0.279 | 0.0119 | 0.25 | 15.3 | 59.2 | 3.76 | miss (dropout) | ldo.sp, slow hot, high supply |

With vbg 2 % high at 1.71 V the dropout is 0.273 V (slow cold) and 0.251 V (slow hot), and the ripple stays at 0.35 mV peak-to-peak, so the case that the reserve was sized for holds.

The misses at 85 °C are not the pass device. The LDO's start-up detector (the kick inverter, a pfet from vdd with its gate on vreg) conducts once vdd - vreg exceeds the pfet's threshold, and at 85 °C that happens inside the supply range. The kick node then rises, the boost pair stays partly on and pulls the pass gate, so vreg rests above its regulated value and the supply draws 56 to 64 uA of quiescent current against 14 to 23 uA at the corners. The deck takes the vreg at the crossing's own supply as the regulated value, so as vdd falls and the detector lets go, vreg drops 1 % under that value long before the pass device runs out of headroom, and the dropout figure reads 0.49 to 0.66 V. A DC sweep of vreg against vdd (probe copy of the deck, same crossings) shows the step:

| Crossing | vreg at 1.62 V | vreg at 1.90 V | step between | Run |
|---|---|---|---|---|
| fast hot (ff, 85 °C, vbg 0.612 V) | 1.216 V | 1.234 V | 1.68 to 1.78 V | ldo probe copy, fast hot, high supply |
| fast hot, vbg -2 % | 1.169 V | 1.190 V | 1.64 to 1.74 V | ldo probe copy, fast hot, vbg -2 % |
| tt, 85 °C, vbg 0.6 V | 1.194 V | 1.214 V | 1.76 to 1.84 V | ldo probe copy, typical hot, high supply |
| ss, 85 °C, vbg 0.588 V | 1.171 V | 1.192 V | 1.80 to 1.88 V | ldo probe copy, slow hot, high supply |
| slow cold | 1.172 V | 1.173 V | none | ldo probe copy, slow cold |

Below the step vreg holds within 1 % down to about 1.44 to 1.47 V, so the pass device keeps 0.26 to 0.28 V of dropout, as at the corners. The step lifts vreg by 17 to 21 mV (up to 1.8 % above 2 vbg) and, while vdd crosses it, moves vreg by about 0.3 V per volt of supply. At tt and 85 °C the step lies across the nominal 1.8 V, so slow supply noise reaches vreg there about a hundred times more strongly than through the regulating loop alone (2.5 mV/V at slow cold). The corners of the specification table miss it because only ss runs hot, and at 1.71 V, while tt runs at 27 °C and ff runs cold. The detector should be held off once the LDO has started, for example by gating the boost pair with the dead/live signal of the fast path, or it should compare the feedback tap with vbg rather than vreg with vdd. The ldo deck should also take its regulated value at 1.71 V for the dropout, so that a high-supply run reads the pass device. The startup_us figures at slow cold and slow hot (4.9 and 5.2 us) exceed the 4 us that the cold-start budget gives to bias, LDO and oscillator together, as at the ss corner.

## Bias

The bias deck enables the block at 0.2 us, disables it at 5 us and enables it again at 6 us. startup_ns and restart_ns are the times from each en edge until all four outputs stay within 1 % of their final values. The bandwidth budget holds Icp·R2/vbg within 2 % of 7/15, the span is the largest change of any output over its consumer's port range (at most 1 %), and off_na is the sum of the outputs with en low.

| Crossing | vbg (V) | ibn_ua | icp_ua | icp_r2_ratio (from 7/15) | startup_ns | restart_ns | span (%) | off_na | power_uw | Result | Run |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow cold | 0.588 | 7.06 | 18.22 | 0.4646 (-0.44 %) | 457 | 453 | 0.11 | 3.6 | 156 | pass | bias.sp, slow cold |
| fast hot | 0.612 | 13.26 | 22.42 | 0.4670 (+0.06 %) | 192 | 192 | 0.14 | 3.6 | 223 | pass | bias.sp, fast hot |
| slow, low R and C | 0.588 | 14.07 | 22.92 | 0.4650 (-0.35 %) | 274 | 273 | 0.13 | 4.5 | 231 | pass | bias.sp, slow, low R and C |
| fast, high R and C | 0.612 | 6.97 | 17.88 | 0.4683 (+0.36 %) | 228 | 227 | 0.10 | 3.2 | 171 | pass | bias.sp, fast, high R and C |
| slow cold, vbg +2 % | 0.612 | 7.06 | 18.96 | 0.4647 (-0.42 %) | 468 | 464 | 0.11 | 3.6 | 160 | pass | bias.sp, slow cold, vbg +2 % |
| fast hot, vbg -2 % | 0.588 | 13.26 | 21.54 | 0.4670 (+0.07 %) | 187 | 187 | 0.14 | 3.6 | 218 | pass | bias.sp, fast hot, vbg -2 % |
| slow hot, vbg +2 % | 0.612 | 9.96 | 17.94 | 0.4662 (-0.10 %) | 327 | 327 | 0.08 | 4.7 | 174 | pass | bias.sp, slow hot, vbg +2 % |
| slow, low R and C, vbg +2 % | 0.612 | 14.07 | 23.86 | 0.4651 (-0.34 %) | 279 | 278 | 0.13 | 4.5 | 236 | pass | bias.sp, slow, low R and C, vbg +2 % |
| slow cold, low R and C, vbg +2 % | 0.612 | 10.01 | 25.23 | 0.4639 (-0.59 %) | 362 | 358 | 0.09 | 3.5 | 217 | pass | bias.sp, slow cold, low R and C, vbg +2 % |

The core starts at both edges everywhere, at the latest 468 ns after en. ibn comes from the constant-gm core and spans 7.0 to 14.1 uA over the crossings, which the LDO takes as its bias. icp follows vbg/R from 17.9 to 25.2 uA while the tracking ratio stays within 0.6 % of 7/15.

## DTC

The DTC deck sweeps the code with the bias block's idtc as iref. The span must be at least 500 ps, the bow over the codes in use at most 1.5 ps and the power at most 0.5 mW. The span goes as R·C/vbg, so low resistors and capacitors with vbg high are the worst case, whatever the transistors.

| Crossing | range_ps (at least 500) | lsb_ps | bow_ps (at most 1.5) | idtc_ua | power_uw (at most 500) | Result | Run |
|---|---|---|---|---|---|---|---|
| slow cold | 1115.6 | 1.091 | 0.93 | 18.22 | 344 | pass | dtc.sp, slow cold |
| fast hot | 527.0 | 0.516 | 0.87 | 22.42 | 467 | pass | dtc.sp, fast hot |
| slow, low R and C | 518.0 | 0.507 | 0.60 | 22.92 | 440 | pass | dtc.sp, slow, low R and C |
| fast, high R and C | 1114.0 | 1.090 | 0.32 | 17.88 | 423 | pass | dtc.sp, fast, high R and C |
| slow cold, vbg +2 % | 1076.4 | 1.052 | 0.91 | 18.96 | 356 | pass | dtc.sp, slow cold, vbg +2 % |
| fast hot, vbg -2 % | 547.4 | 0.536 | 0.89 | 21.54 | 452 | pass | dtc.sp, fast hot, vbg -2 % |
| slow, low R and C, vbg +2 % | 500.1 | 0.490 | 0.63 | 23.86 | 454 | pass, 0.1 ps left | dtc.sp, slow, low R and C, vbg +2 % |
| slow cold, low R and C, vbg +2 % | 532.9 | 0.521 | 1.81 | 25.23 | 448 | miss (bow) | dtc.sp, slow cold, low R and C, vbg +2 % |

The fast, hot, low-supply crossing keeps 527.0 ps. The smallest span is not at ff but on the slow process with low resistors and capacitors and vbg 2 % high, where it keeps 500.1 ps, 0.1 ps over the limit. With the same resistors and vbg the bias block gives more idtc there (23.9 uA) than at fast hot (22.4 uA), and the slow threshold stage does not make up for it.

The bow misses at slow cold with low resistors and capacitors and vbg high: 1.81 ps against 1.5 ps. The residuals from the line over the codes in use form one smooth arch (-1.81 ps at both ends, +1.07 ps in the middle), so the delay grows less than linearly with the ramp capacitance. The same arch is there at slow cold with high capacitors (0.93 ps), but there the codes in use end near code 380, while low capacitors and the larger idtc stretch them to about 790, and the arch grows about in proportion to that reach. At 85 °C on the same corner it stays at 0.63 ps, so the slow threshold stage at -40 °C is the likely source. The spur model was not run on this table. The DTC should get a threshold stage whose delay depends less on the ramp's slope at ss and -40 °C (a faster first inverter), or a larger fixed ramp capacitance so that the codes in use cover less of the curve. Either change must keep the 500 ps span at slow, low R and C, vbg +2 %.

## Charge pump

The pump current deck holds out at 0.4 V, 0.9 V and vdd - 0.4 V and reads the up and down currents with the bias block's icp at trim 4. Matching must stay within 1 % over that range. The pump bench (`benches/pump_spur.py` on `benches/pump.sp`) puts the PFD, pump and filter in lock and gives the zero-skew charge at the three levels, the bleed's reach and the margin left once the bleed has cancelled that charge (at least 0 fC), the PFD's reset pulse (150 to 250 ps) and the reference spur (at most -42 dBc).

| Crossing | up / down at 0.4 V (uA) | at 0.9 V | at vdd - 0.4 V | LSB (nA) | Result | Run |
|---|---|---|---|---|---|---|
| slow cold | 230.6 / 230.8 (-0.10 %) | 229.4 / 229.4 (+0.02 %) | 224.7 / 224.9 (-0.09 %) | 23.0 | pass | pump_current.sp, slow cold |
| fast hot | 294.7 / 295.5 (-0.25 %) | 292.4 / 293.8 (-0.49 %) | 280.6 / 282.6 (-0.69 %) | 30.2 | pass | pump_current.sp, fast hot |
| slow, low R and C | 296.4 / 296.9 (-0.18 %) | 294.8 / 295.2 (-0.14 %) | 283.1 / 284.1 (-0.38 %) | 30.5 | pass | pump_current.sp, slow, low R and C |
| fast, high R and C | 233.8 / 234.1 (-0.12 %) | 232.4 / 233.3 (-0.40 %) | 224.9 / 226.2 (-0.60 %) | 23.9 | pass | pump_current.sp, fast, high R and C |
| slow cold, vbg +2 % | 240.0 / 240.3 (-0.11 %) | 238.8 / 238.8 (-0.01 %) | 233.8 / 234.1 (-0.12 %) | 23.9 | pass | pump_current.sp, slow cold, vbg +2 % |
| fast hot, vbg -2 % | 283.4 / 284.0 (-0.23 %) | 281.1 / 282.5 (-0.47 %) | 270.3 / 272.1 (-0.68 %) | 29.1 | pass | pump_current.sp, fast hot, vbg -2 % |
| slow hot, vbg +2 % | 232.9 / 232.9 (+0.01 %) | 231.7 / 231.5 (+0.10 %) | 224.4 / 224.7 (-0.15 %) | 24.2 | pass | pump_current.sp, slow hot, vbg +2 % |

| Crossing | icp_ua | zero-skew charge, 0.4 / 0.9 / vdd - 0.4 V (fC) | reach up / down at 0.9 V (fC) | bleed_margin_fc | bleed_margin_lock_fc | bleed code | reset_pulse_ps | ref_spur_dbc | Result | Run |
|---|---|---|---|---|---|---|---|---|---|---|
| slow cold | 236.8 | -1.66 / +0.73 / +0.38 | 4.32 / 4.60 | 2.66 | 2.85 | 13 | 326 | -72.7 | miss (reset pulse) | pump bench, slow cold |
| fast hot | 291.4 | -1.89 / +1.44 / +1.23 | 5.66 / 6.04 | 3.80 | 3.75 | 12 | 206 | -75.2 | pass | pump bench, fast hot |
| slow, low R and C | 297.9 | -0.42 / +2.37 / +1.64 | 5.72 / 6.10 | 3.73 | 3.78 | 10 | 296 | -70.4 | miss (reset pulse) | pump bench, slow, low R and C |
| fast, high R and C | 232.5 | -3.52 / -1.47 / +0.69 | 4.49 / 4.79 | 0.97 | 0.94 | 21 | 184 | -76.8 | pass | pump bench, fast, high R and C |
| slow cold, vbg +2 % | 246.5 | -1.63 / +0.85 / +0.43 | 4.49 / 4.78 | 2.86 | 3.06 | 13 | 326 | -72.7 | miss (reset pulse) | pump bench, slow cold, vbg +2 % |
| fast hot, vbg -2 % | 280.0 | -1.95 / +1.32 / +1.17 | 5.45 / 5.81 | 3.52 | 3.48 | 12 | 206 | -75.8 | pass | pump bench, fast hot, vbg -2 % |

Matching holds everywhere, at worst -0.69 % at vdd - 0.4 V on the fast process, hot. The bleed covers the zero-skew charge at every crossing. The least margin is 0.94 fC at fast, high R and C, where the charge at 0.4 V (-3.52 fC) is the largest seen and icp is low (232.5 uA), so the bleed LSB is small too. The PFD's reset pulse is 326 ps at slow cold and 296 ps at slow, low R and C, against 150 to 250 ps. It is the same miss as at the ss corner (297 ps, on the pending list): the pulse is set by kit gates (an and2, a buf_1 and a nor2 into RESET_B, then the nand2 that gates each state), whose delay grows on the slow process and more so when cold. It does not stop the pump from locking or meeting the spur row, but the window of 150 to 250 ps is narrower than the spread of a kit gate's delay from ff to slow cold. A plain shortening would take ff (184 ps here) under 150 ps, so the reset path needs a delay that varies less with process and temperature, for example a current-starved stage biased from the bias block.

The window's thresholds sit at 2/9 and 7/9 of vdd, 20 mV outside 0.4 V and vdd - 0.4 V at 1.71 V (next section), so the pump must also hold its matching there. A copy of the pump current deck with out at 0.377 V and vdd - 0.377 V gave:

| Crossing | up / down at 0.377 V (uA) | at 0.9 V | at vdd - 0.377 V | Result | Run |
|---|---|---|---|---|---|
| slow cold | 230.7 / 230.9 (-0.09 %) | 229.4 / 229.4 (+0.02 %) | 223.8 / 224.0 (-0.09 %) | pass | pump_current copy, slow cold |
| fast hot | 294.8 / 295.6 (-0.27 %) | 292.4 / 293.8 (-0.49 %) | 278.1 / 280.1 (-0.70 %) | pass | pump_current copy, fast hot |
| slow, low R and C | 296.4 / 297.0 (-0.18 %) | 294.8 / 295.2 (-0.14 %) | 280.4 / 281.5 (-0.38 %) | pass | pump_current copy, slow, low R and C |

So the pump keeps its matching over the whole window, at worst -0.70 %, while its current at the top falls by up to 5 % from the middle (fast hot).

## Divider

The divider deck drives the LO buffer, prescaler and counters from a sine and checks every divider period against 4P + S. At 2440 MHz it runs channel 2440 (ratios 30 and 31). The fmax trials then run the sequence 30, 31, 32. The architecture asks the prescaler to divide correctly 5 % above the highest oscillator frequency. We took that frequency as the small-signal resonance of band 0 with vtune at vdd - 0.4 V from a copy of the start deck. At tt and at the ff corner that copy reads 2731.2 and 2790.2 MHz where the vco bench gives 2717.2 and 2779.2 MHz for the running oscillator (commit 275bbe3), so it reads about 0.5 % high, which errs on the safe side. The copy of the divider deck ran its first trial at 2920 MHz (5 % above the ff corner's 2779.2 MHz), then 3500 MHz, then one bisection, so fmax_mhz is the highest passing trial rather than the true limit.

| Crossing | ratio errors at 2440 MHz | band 0 top (MHz) | needed (MHz) | fmax_mhz | Result | Run |
|---|---|---|---|---|---|---|
| slow cold | 0 | 2727.7 | 2864 | 2920 | pass | divider copy, slow cold and start copy, slow cold |
| fast hot | 0 | 2746.6 | 2884 | 3500 | pass | divider copy, fast hot and start copy, fast hot |
| slow, low R and C | 0 | 2795.4 | 2935 | 3500 | pass | divider copy, slow, low R and C and start copy, slow, low R and C |
| fast, high R and C | 0 | 2678.0 | 2812 | 3500 | pass | divider copy, fast, high R and C and start copy, fast, high R and C |
| slow cold, low R and C | 0 | 2845.5 | 2988 | 2990 | pass, 0.1 % left | divider copy at 2990 MHz, slow cold, low R and C and start copy, slow cold, low R and C |

At slow cold the 3210 MHz trial failed, so the prescaler's limit there lies between 2920 and 3210 MHz. That is the slowest prescaler, and low capacitors raise the oscillator's top band, so we also ran the two together (last row).

Low capacitors put the top of band 0 at 2845.5 MHz on the slow process when cold, the highest of every crossing, so that copy of the divider deck ran its first trial at 2990 MHz, 1.05 times that figure rounded up. It passed, and 3245 MHz failed. The small-signal figure reads about 0.5 % high, so the running oscillator leaves about 5.6 % of margin there. Any slowing of the prescaler, or a band 0 that reaches higher, would break it there first, so a change to either should be checked at this crossing.

The LO buffer has since been rebuilt with AC-coupled lvt gain stages, and the divider deck now drives it with 0.3 V a side. On b35d07c the two copies above (first trial 2920 MHz at slow cold, 2990 MHz at slow cold with low R and C) each passed their first trial and 3500 MHz, so the new buffer's clock leaves the slow, cold prescaler more margin than the old one did. Without the antiphase pair (0c9ac45) the prescaler deck at slow cold also passes 3500 MHz.

## vtune window

The window deck ramps vtune through each threshold at 0.5 mV/us behind the filter's R2 and C2. Each output must make exactly one rise and one fall, the thresholds sit at about 0.4 V and vdd - 0.4 V with a few millivolts of hysteresis, and the block may take 0.05 mW. The error is each threshold's centre less 0.4 V or vdd - 0.4 V.

| Crossing | edges, low and high | low rise / fall (V) | high fall / rise (V) | hysteresis (mV) | error (mV) | window_ua | window_delay_ns | enable_us | Result | Run |
|---|---|---|---|---|---|---|---|---|---|---|
| slow cold | 2, 2 | 0.3775 / 0.3830 | 1.3275 / 1.3327 | 5.51, 5.21 | -19.7, +20.1 | 4.38 | 102 | 1.72 | pass | vtune_window.sp, slow cold |
| fast hot | 2, 2 | 0.3778 / 0.3831 | 1.3279 / 1.3330 | 5.34, 5.18 | -19.6, +20.5 | 6.48 | 65 | 0.78 | pass | vtune_window.sp, fast hot |
| slow, low R and C | 2, 2 | 0.3775 / 0.3829 | 1.3276 / 1.3328 | 5.38, 5.17 | -19.8, +20.2 | 6.27 | 67 | 1.00 | pass | vtune_window.sp, slow, low R and C |
| fast, high R and C | 2, 2 | 0.4174 / 0.4232 | 1.4673 / 1.4730 | 5.86, 5.69 | +20.3, -19.8 | 5.11 | 81 | 1.17 | pass | vtune_window.sp, fast, high R and C |

The thresholds follow the supply through the resistor divider and move by less than 0.5 mV with process, temperature and the resistor corner. At 1.71 V the window reaches 20 mV beyond the pump's range at each end and at 1.89 V it stops 20 mV inside it. No output chattered and the restarts raised no wrong flag (at most 0.42 mV on the clear output). The block draws at most 11 uW.

## Summary

| Block | Misses at the crossings | Likely cause |
|---|---|---|
| oscillator | none | |
| LDO | dropout 0.49 to 0.66 V and stack margin -0.11 to -0.28 V at 85 °C once vdd passes 1.64 to 1.80 V (fast hot, vbg -2 %, and the three hot, high-supply crossings), and vreg steps by 17 to 21 mV within the supply range | the start-up detector turns back on when vdd - vreg exceeds a hot pfet threshold, lifts vreg and lets go as vdd falls |
| bias | none | |
| DTC | bow 1.81 ps against 1.5 ps at slow cold, low R and C, vbg +2 %, and a span only 0.1 ps over its limit at slow, low R and C, vbg +2 % | the threshold stage's delay depends on the ramp's slope at ss and -40 °C, and the span goes as R·C/vbg |
| pump and PFD | reset pulse 326 ps (slow cold) and 296 ps (slow, low R and C) against 150 to 250 ps | untracked gate delay in the PFD's reset path on the slow process |
| divider | none, but 2990 MHz against 2988 MHz needed at slow cold, low R and C | the slowest prescaler meets the highest top band (low capacitors) |
| vtune window | none | |

The long loop bench and the sixteen-band vco deck were not run at the crossings.

## Since this record

Three of the blocks changed after these runs. The LDO's start-up detector now compares the feedback tap with vbg, and at b41fba3 its ldo deck gives 0.264 to 0.285 V of dropout at the hot, high-supply crossings and at fast hot (the row ldo_dropout_hot keeps the case). The PFD's reset now times on a core pfet into a gate capacitor (188, 233 and 166 ps at tt, ss and ff, a74d3bd), and the DTC runs at eight times iref with a clear latch (654 ps of span at ff, a2cd220). The DTC was not run at these crossings again, so its rows above stand for the earlier circuit. The PFD and the pump were run again on the pump bench, which the next section records.

## Pump bench on the core-PFET reset

These runs are of commit 176b6ef, whose PFD, pump, loop filter and bias block are those of a74d3bd, one run per crossing on one core (shared with other simulations) with one ngspice thread. The corners and the three runs at -40 °C and 1.71 V ran under signoff, each corner with a trial row at that temperature and supply, which adds the cold run:

```
signoff sim signoff/synth.toml pump --corner tt --samples 0
```

The other crossings ran `python3 -m benches.pump_spur --signoff` with a header written as in "How the runs were made" and the cells of `circuits/`. Two crossings are new here. Typical cold, low supply is tt at -40 °C and 1.71 V with typical resistors and capacitors and vbg at 0.6 V, and fast cold, low supply is ff at -40 °C and 1.71 V with low resistors and capacitors and vbg at 0.612 V.

| Crossing | icp_ua | reset_pulse_ps (150 to 250) | zero-skew charge, 0.4 / 0.9 / vdd - 0.4 V (fC) | bleed_margin_fc / lock_fc | bleed code | ref_spur_dbc | pump_power_mw (at most 0.6) | CPU (s) | Result | Run |
|---|---|---|---|---|---|---|---|---|---|---|
| tt (corner) | 260.1 | 188.3 | -1.58 / +0.34 / +1.34 | 3.49 / 3.45 | 15 | -82.9 | 0.528 | 63 | pass | pump bench, signoff sim, tt |
| ss (corner) | 224.1 | 232.7 | -0.28 / +2.06 / +2.29 | 2.33 / 2.36 | 9 | -74.0 | 0.431 | 52 | pass | pump bench, signoff sim, ss |
| ff (corner) | 309.3 | 166.0 | -3.31 / -0.84 / +0.90 | 2.60 / 2.56 | 18 | -82.9 | 0.659 | 60 | miss (power) | pump bench, signoff sim, ff |
| slow cold | 236.8 | 264.0 | -1.77 / +0.03 / +0.21 | 2.56 / 2.89 | 15 | -78.7 | 0.444 | 62 | miss (reset pulse) | pump bench, signoff sim, ss at -40 °C, 1.71 V |
| typical cold, low supply | 266.5 | 220.7 | -2.12 / -0.19 / +0.06 | 2.78 / 2.99 | 16 | -77.5 | 0.504 | 66 | pass | pump bench, signoff sim, tt at -40 °C, 1.71 V |
| fast cold, low supply | 308.2 | 196.4 | -2.50 / -0.09 / +0.14 | 3.20 / 3.15 | 16 | -82.3 | 0.587 | 60 | pass | pump bench, signoff sim, ff at -40 °C, 1.71 V |
| fast hot | 291.4 | 182.2 | -1.49 / +1.78 / +1.12 | 4.20 / 4.15 | 11 | -72.8 | 0.565 | 51 | pass | pump bench, fast hot |
| slow, low R and C | 297.9 | 232.2 | +0.86 / +2.93 / +2.46 | 3.17 / 3.21 | 8 | -68.5 | 0.569 | 40 | pass | pump bench, slow, low R and C |
| fast, high R and C | 232.5 | 172.2 | -3.59 / -1.56 / +0.50 | 0.91 / 0.87 | 21 | -79.4 | 0.499 | 39 | pass | pump bench, fast, high R and C |
| slow cold, vbg +2 % | 246.5 | 263.6 | -1.72 / +0.10 / +0.22 | 2.77 / 3.12 | 15 | -75.9 | 0.461 | 47 | miss (reset pulse) | pump bench, slow cold, vbg +2 % |
| fast hot, vbg -2 % | 280.0 | 182.2 | -1.58 / +1.66 / +1.07 | 3.89 / 3.85 | 12 | -74.5 | 0.543 | 39 | pass | pump bench, fast hot, vbg -2 % |
| slow cold, low R and C | 315.1 | 263.6 | -1.30 / +0.87 / +0.42 | 4.41 / 4.76 | 13 | -68.8 | 0.587 | 45 | miss (reset pulse) | pump bench, slow cold, low R and C |
| slow cold, low R and C, vbg +2 % | 328.0 | 263.6 | -1.22 / +1.00 / +0.43 | 4.71 / 4.86 | 12 | -66.7 | 0.610 | 46 | miss (reset pulse, power) | pump bench, slow cold, low R and C, vbg +2 % |
| fast hot, high supply | 292.7 | 160.0 | -2.53 / +0.09 / +0.40 | 3.31 / 3.27 | 16 | -81.9 | 0.633 | 41 | miss (power) | pump bench, fast hot, high supply |

The reset pulse misses only on the slow process when cold. It is 264.0 ps at slow cold and 263.6 ps with vbg 2 % high or with low resistors and capacitors, so the passives and vbg leave it alone, while it was 232.7 ps at the ss corner (85 °C). The path therefore slows by 13 % from 85 to -40 °C on the slow process at 1.71 V. The rise of bothlate through the core PFET and the kit gates around it both slow down there, because the thresholds rise at -40 °C and the overdrive at 1.71 V is small. The shortest pulse is 160.0 ps at fast hot with high supply, so the pulse spreads by 1.65 over the crossings, against the 1.67 of the 150 to 250 ps window. Shortening the delay would bring slow cold inside only with about 1 ps left at each end, so the circuit was not changed. In a deck of the PFD alone (driven as in the pump bench, with the pump's switch gates as load, outside the project), which reads the bench's pulse within 1 ps at tt and ss and 7 ps long at ff, a low-Vt delay PFET (1.5 by 0.35 um) held slow cold at 225 to 239 ps but took ff at -40 °C and 1.89 V down to 149 ps, because a low-Vt device speeds up when cold. That spread of 1.63 was no better. The reset path needs a delay whose temperature and process spread is well under the window's, and the kit gates of the path (two a21oi, an inv_4 and the gating nand2) carry about half of the pulse. The crossing stays open on the pending list. A row of the project's own at -40 °C and 1.71 V was tried and dropped again, because it would fail at the ss corner.

The bleed covers the zero-skew charge at every crossing. The least margin is again at fast, high R and C (0.91 fC, 0.87 fC at the arbiter offset), where the charge at 0.4 V is largest (-3.59 fC) and the LSB smallest. The reference spur is at most -66.7 dBc.

The pump draws more than 0.6 mW wherever Icp times vdd comes near it: 0.659 mW at the ff corner, 0.633 mW at fast hot with high supply and 0.610 mW at slow cold with low resistors and capacitors and vbg 2 % high, where icp is 328 uA at 1.71 V. That is the same cause as at ff (pump page).

A pump bench run took 39 to 66 CPU-seconds here, so a row at -40 °C and 1.71 V would add about three CPU-minutes to a CI run (one more run at each corner).

Three of the blocks changed after these runs. The LDO's start-up detector now compares the feedback tap with vbg, and at b41fba3 its ldo deck gives 0.264 to 0.285 V of dropout at the hot, high-supply crossings and at fast hot (the row ldo_dropout_hot keeps the case). The PFD's reset now times on a core pfet into a gate capacitor (188, 233 and 166 ps at tt, ss and ff, a74d3bd), and the DTC runs at eight times iref with a clear latch (654 ps of span at ff, a2cd220). The PFD was not run at these crossings again, so its rows above stand for the earlier circuit. The DTC's two crossings ran again with its gate filter (next section).

## DTC with its gate filter

The DTC's two crossings were run again once the ramp mirror's gate got its RC filter (commit 21e44d9, the DTC at eight times iref). Each row is one run of `benches/dtc.sp` on commit 172052f, through the run function of `benches/rundeck.py` with a header that kit_header wrote for the ss models with the low resistor and capacitor files, vbg 0.612 V and the crossing's temperature and supply. The last row is the same slow cold crossing on the circuit and testbench of commit 4a8501a, the last one without the filter, with the same header.

| Crossing | range_ps (at least 500) | lsb_ps | bow_ps (at most 1.5) | codes in use up to | idtc_ua | power_uw (at most 500) | Result | Run |
|---|---|---|---|---|---|---|---|---|
| slow cold, low R and C, vbg +2 % | 640.0 | 0.6255 | 1.59 | 658 | 25.23 | 385 | miss (bow) | dtc.sp, slow cold, low R and C, vbg +2 %, 172052f |
| slow, low R and C, vbg +2 % | 614.2 | 0.6015 | 0.40 | 684 | 23.86 | 389 | pass | dtc.sp, slow, low R and C, vbg +2 %, 172052f |
| slow cold, low R and C, vbg +2 %, no filter | 640.6 | 0.6261 | 1.59 | 657 | 25.23 | 385 | miss (bow) | dtc.sp, slow cold, low R and C, vbg +2 %, 4a8501a |

At eight times iref the span at slow, low R and C, vbg +2 % is 614 ps, 114 ps over its limit, where ten times iref left 0.1 ps. The bow at slow cold, low R and C, vbg +2 % falls from 1.81 to 1.59 ps but still misses 1.5 ps. Its residuals from the line over the codes in use form the same arch as before (-1.53 ps at code 0, +0.96 ps near code 341 and -1.59 ps at code 682), and the run without the filter gives the same bow to 0.01 ps. The filter is not the cause. The slow threshold stage at -40 °C is, with low capacitors and the larger idtc stretching the codes in use to about 680. The remedies named in the DTC section above still apply.
