# LDO

The LDO makes the oscillator supply vreg = 2 vbg (1.2 V at tt) from vdd. A single PMOS pass device (3000 um by 1 um) sits between vdd and vreg, and a five-transistor error amplifier drives its gate. The amplifier compares vbg with the midpoint of a ten-unit high_po divider, and a 2 pF MIM across the upper half of the divider adds a zero near 1.5 MHz. The output carries 304 pF of MIM inside the block (268 pF at the low capacitor corner), and the gate carries 80 pF of MIM returned to vdd.

The gate node is the dominant pole of the loop. We put it there because the output pole moves from about 0.2 MHz at 0.5 mA to about 2 MHz at 5 mA, and a gate pole well below both keeps the loop stable over the whole load range. The amplifier runs on 1.25 uA, so its transconductance (about 17 uS) is small against the 80 pF gate capacitor, and the loop crosses over between 80 and 280 kHz over the loads and corners. At 10 MHz the rejection is therefore passive. Because the gate capacitor returns to vdd, the gate follows supply ripple and the pass device sees little gate-source ripple.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| vbg | in | 0.6 V reference, drives MOS gates only |
| ib | in | 10 uA from the bias block's ibn into a diode-connected NMOS |
| en | in | high enables, from a kit buffer on vdd |
| vreg | out | 1.2 V, 4 mA for the oscillator |

## Operation

With en high, the ib diode (eight units) sets a bias unit of 1.25 uA. One unit feeds the amplifier tail, one feeds the fast start-up path and about 0.5 uA feeds the start-up detector. The rest of the standing current is the divider (11 uA at tt). The amplifier's input pair is wide lvt devices in weak inversion, because vbg is only 0.588 V at ss and the tail still needs about 0.1 V at -40 C.

Start-up needs help, because a 1.25 uA amplifier would take tens of microseconds to pull the 80 pF gate from vdd down to the pass threshold. Two pull-downs act on the gate after en rises:

- A fast NMOS pulls the gate until a replica PMOS (1/75 of the pass device) carries more than one bias unit, which is about 94 uA of pass current. This removes the dead time in about 0.15 us.
- A differential pair steers 40 uA from the gate while a divider tap at 0.7 vreg is below vbg, so it fades out as vreg passes about 0.85 V. Its tail is cut once the start-up detector sees vreg above about 1.1 V, so it draws nothing in regulation.

The amplifier then settles the remainder on its own, which sets the start-up time (see the open points). Neither helper overshoots vreg at any corner.

The start-up detector is a small comparator of the 0.6 vreg divider tap against vbg, followed by an inverter (kick) that switches the boost pair's tail. Its reference side has four units against one, which moves the trip to about 70 mV above vbg at 85 C (vreg 1.09 V at ss and at ff with vbg 0.588 V, 1.13 V at ff with vbg 0.612 V, from a DC sweep of vdd at 85 C on b41fba3). In regulation the tap then sits 45 to 50 mV above the trip, and more when cold, so the boost stays off at any supply. A load step that pulls vreg more than about 6 % low brings it back. While en is low a PMOS holds the comparator output high, so the inverter draws nothing.

An earlier detector was an inverter with its gate on vreg against vdd. At 85 C and above about 1.64 to 1.80 V of vdd, vdd - vreg exceeded the hot pfet threshold, the kick node rose and the boost pair stayed partly on. It lifted vreg by 17 to 21 mV, raised the quiescent current to 56 to 64 uA and made the dropout figure read 0.49 to 0.66 V, because the lift went away as vdd fell. The comparator's trip does not move with vdd. The table gives the LDO deck at 85 C, with the header of each corner changed to that temperature and supply, on the old block (a1091b1) and on the comparator.

| Case | vreg_v (V), old / new | iq_ua, old / new | dropout_v, old / new | startup_us, old / new |
|---|---|---|---|---|
| ff, 85 C, 1.89 V, vbg 0.612 V | 1.234 / 1.217 | 64.0 / 15.5 | 0.492 / 0.264 | 2.65 / 3.18 |
| tt, 85 C, 1.89 V, vbg 0.6 V | 1.214 / 1.195 | 59.8 / 13.7 | 0.585 / 0.268 | 3.15 / 3.83 |
| ss, 85 C, 1.89 V, vbg 0.588 V | 1.192 / 1.171 | 56.2 / 12.4 | 0.655 / 0.274 | 3.76 / 4.56 |
| ff, 85 C, 1.71 V, vbg 0.588 V | 1.187 / 1.169 | 57.4 / 14.9 | 0.490 / 0.285 | 2.63 / 3.33 |

The start-up times at 85 C are longer than before only because the old detector's boost kept pulling the gate until regulation there. At the three corners the new detector is faster (below, against 3.51, 5.03 and 2.20 us at tt, ss and ff on a1091b1). The remaining figures of the corners are unchanged to the precision of the table, except the phase margin at ff (48.36 to 48.35 degrees). The old inverter also drew about 3 uA more at tt and 7 uA more at ff in regulation (the change in iq_ua). The signoff row ldo_dropout_hot holds the dropout to 0.35 V at 85 C and 1.89 V at every corner.

With en low, a PMOS ties the gate to vdd and the amplifier and both helpers lose their tails, so the block draws only leakage from vdd. Note that the ib diode still takes whatever the bias block sources.

## Supply rejection and noise

The oscillator turns vreg ripple and noise into frequency through its supply pushing, so the budget is set on products: |pushing at 10 MHz| times the ripple gain at 10 MHz must stay under 10 MHz/V, and |pushing| times the output noise density from 1 to 10 MHz under 8 Hz/sqrt(Hz). With the first oscillator's -428 MHz/V these ask for a ripple gain under 0.023 (-32.6 dB) and noise under 18.7 nV/sqrt(Hz).

At 10 MHz the ripple reaches vreg by two paths of about equal size, and both drive the output capacitor:

- The pass device's output conductance (0.18 mS at tt, 0.3 mS at ss).
- Its gate-drain capacitance (about 0.33 pF). It holds the gate back from vdd, so a small part of the ripple (0.5 % with 40 pF on the gate, 0.3 % with 80 pF, from a one-off AC sweep of the gate capacitor at tt) appears across the gate and source and is multiplied by the pass device's 38 mS.

The first cut had 152 pF at the output and 40 pF on the gate and gave a ripple gain of 0.037 (-28.5 dB) at tt and -27.1 dB at ff (the present ldo deck on the block of 1b79ea9). Doubling the output capacitor halves both paths, and doubling the gate capacitor halves the second one again.

Above the loop crossover the output noise is the amplifier's input noise times the open-loop gain, so at 1 MHz it falls with the gate capacitor. With 40 pF the first cut gave 30 nV/sqrt(Hz) at 1 MHz at tt (same runs). With 80 pF it is 16.9 nV/sqrt(Hz), which a .noise run at tt and 1 MHz splits into 12.4 nV/sqrt(Hz) from the input pair, 7.3 from the mirror load, 7.0 from the pass device itself and 4.8 from the divider (one-off deck on 762d39d, not kept). The worst point of the 1 to 10 MHz band is always 1 MHz. The larger output capacitor lowers the light-load output pole, so the 2 pF feedforward capacitor buys back about 4 degrees of margin at 0.5 mA.

## Results

The testbench is `benches/ldo.sp` with a 300 ohm load (4 mA), vdd behind 0.1 ohm, vbg behind 1 k and ib from an ideal 10 uA source. Run it with, for example:

```
python3 benches/rundeck.py tt benches/ldo.sp build/work/ldo/tt 2
```

The table comes from one run of that deck at each corner on commit b41fba3.

| Figure | tt | ss | ff |
|---|---|---|---|
| vreg_v (V) | 1.196 | 1.171 | 1.221 |
| iq_ua, vdd current less the load | 14.0 | 12.4 | 16.2 |
| vreg_drop_mv, 0.5 to 5 mA | 5.1 | 5.9 | 4.2 |
| dropout_v at 4 mA | 0.278 | 0.273 | 0.284 |
| stack_margin_v | 0.098 | 0.103 | 0.092 |
| ripple_gain_10mhz | 0.0158 | 0.0150 | 0.0183 |
| ripple_gain_10mhz_db | -36.0 | -36.5 | -34.8 |
| noise_nv_rthz, worst of 1 to 10 MHz | 16.9 | 13.9 | 21.1 |
| phase_margin_deg, worst of 0.5, 4 and 5 mA | 55.2 | 60.5 | 48.3 |
| startup_us, en to within 1 % | 3.47 | 4.76 | 2.18 |
| ldo_settle_ns, en to within 1 mV | 6267 | 8431 | 3942 |
| vreg_ripple_mv_pp, 20 mV pp at 10 MHz | 0.32 | 0.30 | 0.37 |
| vreg_hi_v, vbg 0.612 V with the ripple | 1.220 | 1.219 | 1.221 |
| vreg_hi_ripple_mv_pp | 0.33 | 0.35 | 0.37 |

The dropout is the vdd - vreg at which vreg has fallen 1 % below its regulated value. The stack margin is 1.700 V (1.71 V less the 10 mV ripple trough) less 1.224 V (vreg with vbg 2 % high) less the dropout and the 0.1 V reserve, so the dropout limit of 0.35 V at ss, 85 C is met with a positive margin. The worst phase margin is always at 0.5 mA. At 4 and 5 mA it is above 83 degrees. The loop gain comes from the closed-loop response, T = H / (1 - H) where H is the feedback node over vbg. The noise figure includes the 1 k in series with vbg, but not the bandgap's own noise.

The same deck was run once at the two crossings, on commit 928c350 (the block and its deck are unchanged since).

| Figure | ss, -40 C, 1.71 V | ff, 85 C, 1.71 V |
|---|---|---|
| dropout_v | 0.298 | 0.275 |
| stack_margin_v | 0.078 | 0.101 |
| ripple_gain_10mhz_db | -36.4 | -32.8 |
| noise_nv_rthz | 15.6 | 18.0 |
| phase_margin_deg | 50.2 | 68.5 |
| startup_us | 4.88 | 2.35 |
| ldo_settle_ns | 7286 | 4586 |
| iq_ua | 12 | 35 |

With the first oscillator's -428 MHz/V (static, tt), the ripple product is 6.4 to 9.8 MHz/V over these five cases, inside the 10 MHz/V budget. The noise product is 5.9 to 7.7 Hz/sqrt(Hz), except at ff, where 21.1 nV/sqrt(Hz) gives 9.0 Hz/sqrt(Hz) against 8. Both products scale with the pushing, so a reworked oscillator with lower pushing lowers them in proportion.

## Supply spur

The testbench `benches/supply_spur.sp` puts 20 mV peak-to-peak at 10 MHz on vdd (behind 0.1 ohm) and runs the bias block, the LDO, the oscillator with its coil, and the LO buffer with the loads of the vco bench. The bias block feeds the LDO's ib as the top level does, and its other outputs go into diodes like their consumers'. The deck drives band 8 and vtune 0.9 V (through a resistor equal to the filter's R3). The blocks bench runs a copy that drives the band which its vco deck finds nearest 2440 MHz at 0.9 V (8, 6 and 11 at tt, ss and ff), because band 8 runs 22 MHz below the channel at ss and its ones reach the band switches with the ripple (below). The deck uses only the oscillator's ports, so it runs unchanged on a reworked oscillator.

A running oscillator draws 1.2 to 1.3 mA more than one at rest, the LDO needs microseconds to follow, and the current-biased oscillator's coupled gates recharge through their bias resistors over microseconds. The deck therefore starts every slow node at its running level, found in seven short held runs (16 ns each, vreg held through 10 mohm, no ripple, each read over 20 whole cycles). The first finds the tank's mean. The next five move the start of ptail, the pfet and varactor gates, pgate_bias, bias_a and bias_b by the gap between each node's mean and its own level (the replica gate for the pfet gates, the first operating point for the varactor biases), and ptail by the pfet gates' gap as well. The seventh measures the held vreg's current with those starts, which sets the LDO's extra load, so its operating point matches the running oscillator. The ripple run then holds vreg until 30 ns, lets the hold's conductance fade smoothly over the next nanosecond, and reads from 40 to 240 ns.

The deck prints how far vreg moves after the release (vreg_offset_mv, the mean from 40 to 140 ns less the start, and vreg_drift_mv, the mean from 140 to 240 ns less that from 40 to 140 ns). With the steady start vreg_drift_mv reads -0.10, -0.37 and -0.56 mV at ss, tt and ff, where the deck's earlier start from rest gave 2.9 to 4.3 mV with the current-biased oscillator (commits 115073d and e6f19d8 of the deck against bda0fd7). The oscillator still drifts by -0.27 to -0.46 MHz over 100 ns as its pfet gates' mean falls at about 18 mV/µs, with or without ripple, for a cause not found; the fit's quadratic takes it out of the spur. The script `benches/supply_spur.py` runs the deck, takes the frequency of every period from the rising zero crossings of outp - outn between 40 and 240 ns (two ripple periods), and fits a quadratic drift and a 10 MHz tone to it. The tone's amplitude is the peak deviation, and the narrow-band FM sideband is supply_spur_dbc = 20 log10(deviation / (2 x 10 MHz)). For example, 200 kHz of deviation gives -40 dBc. Run it with:

```
python3 benches/supply_spur.py tt build/work/supply_spur/tt 2
```

It also takes --temp, --vdd and --vbg for the crossings and the reference offset. With the current-biased oscillator and the steady start (one run a corner, deck of 115073d, ff of e6f19d8) the deck gives:

| Case | supply_spur_dbc | Deviation (kHz) | Carrier (MHz) | vreg ripple at 10 MHz (mV pp) | cpu_s |
|---|---|---|---|---|---|
| tt | -57.9 | 25.4 | 2435.9 | 0.42 | 237 |
| ss | -53.0 | 45.0 | 2371.4 | 0.25 | 289 |
| ff | -57.1 | 28.0 | 2500.3 | 0.56 | 299 |

The table below comes from one run at each case on commit a9e01c1, with the first oscillator and the earlier start from rest.

| Case | supply_spur_dbc | Deviation (kHz) | Carrier (MHz) | vreg ripple at 10 MHz (mV pp) | cpu_s |
|---|---|---|---|---|---|
| tt | -48.3 | 76.7 | 2443.1 | 0.26 | 82 |
| ss | -46.1 | 98.8 | 2417.9 | 0.22 | 74 |
| ff | -47.4 | 85.1 | 2456.5 | 0.31 | 95 |
| ss, vbg 0.612 V | -46.0 | 100.6 | 2401.1 | 0.26 | 94 |
| ff, 85 C, 1.71 V | -47.0 | 89.7 | 2370.5 | 0.46 | 95 |

The row limit is -40 dBc. With the first-cut LDO (152 pF and 40 pF) in its place, the same deck gave -43.1 dBc (140.5 kHz) at tt (the deck of 928c350 with the block of 1b79ea9). At ss, -40 C, 1.71 V and vbg 0.612 V the first oscillator does not start within the deck's 14 ns, so the deck fails there (the oscillator's start-up finding of the design review of the first loop, G9). The CPU time of a run varies by about a third with the load on its core (64 to 95 s for the same ff crossing).

Not all of the spur comes through the LDO. In a copy of the deck that holds vreg for the whole run, ss still gives -49.5 dBc (67 kHz). With the band buffers moved to a quiet supply as well it falls to -75 dBc (3.5 kHz), and with only the LO buffer on a quiet supply it stays at -49.3 dBc. So the second path is the band switches, whose gates the kit buffers drive from vdd (one-off copies of the deck at ss on a9e01c1).

## Limits and open points

- Start-up is slower than in the first cut, because the amplifier alone settles the last part against a gate capacitor twice as large. Within 1 % it takes 4.8 us at ss against 2.6 us before, and within 1 mV 8.4 us. The cold-start budget gives 4 us to bias, LDO and oscillator together. If the reworked oscillator's pushing is far below -428 MHz/V, the gate capacitor can go back towards 40 pF and win most of that time back.
- The noise product exceeds its budget at ff with the first oscillator (above).
- The phase margin at ff is 48 degrees at 0.5 mA, a few degrees above the 45 degree limit.
- The output is 3 to 5 mV below 2 vbg because of the amplifier's systematic offset.
- The ib current is counted in the bias block.
