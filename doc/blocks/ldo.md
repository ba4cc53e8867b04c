# LDO

The LDO makes the oscillator supply vreg = 2 vbg (1.2 V at tt) from vdd. A single PMOS pass device (3000 um by 1 um) sits between vdd and vreg, and a five-transistor error amplifier drives its gate. The amplifier compares vbg with the midpoint of a ten-unit high_po divider. The output carries 152 pF of MIM inside the block (134 pF at the low capacitor corner), and the gate carries 40 pF of MIM returned to vdd.

The gate node is the dominant pole of the loop. We put it there because the output pole moves from about 0.5 MHz at 0.5 mA to several MHz at 5 mA, and a gate pole well below both keeps the loop stable over the whole load range. The amplifier runs on 1.25 uA, so its transconductance (about 17 uS) is small enough for a 40 pF gate capacitor. The loop crosses over between 140 and 480 kHz, so at 10 MHz the rejection is passive. Because the gate capacitor returns to vdd, the gate follows supply ripple and the pass device sees almost no gate-source ripple. What remains is the pass device's output conductance against the output capacitor, and that is why the pass device is 1 um long.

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

With en high, the ib diode (eight units) sets a bias unit of 1.25 uA. One unit feeds the amplifier tail and one feeds the start-up detector, and the rest of the standing current is the divider (11 uA at tt). The amplifier's input pair is wide lvt devices in weak inversion, because vbg is only 0.588 V at ss and the tail still needs about 0.1 V at -40 C.

Start-up needs help, because a 1.25 uA amplifier would take over 10 us to pull the 40 pF gate from vdd down to the pass threshold. Two pull-downs act on the gate after en rises:

- A fast NMOS pulls the gate until a replica PMOS (1/75 of the pass device) carries more than one bias unit, which is about 94 uA of pass current. This removes the dead time in about 0.15 us.
- A differential pair steers 40 uA from the gate while a divider tap at 0.7 vreg is below vbg, so it fades out as vreg passes about 0.85 V. Its tail is cut by an inverter on vreg once vreg is above about 1.07 V, so it draws nothing in regulation.

The amplifier then settles the last few percent. Neither helper overshoots vreg at any corner.

With en low, a PMOS ties the gate to vdd and the amplifier and both helpers lose their tails, so the block draws only leakage from vdd (1.2 nA at tt). Note that the ib diode still takes whatever the bias block sources.

## Results

The testbench is `benches/ldo.sp` with a 300 ohm load (4 mA), vdd behind 0.1 ohm, vbg behind 1 k and ib from an ideal 10 uA source. Run it with, for example:

```
python3 benches/rundeck.py tt benches/ldo.sp build/work/ldo/tt 2
```

| Figure | tt | ss | ff |
|---|---|---|---|
| vreg_v (V) | 1.196 | 1.171 | 1.221 |
| vreg_drop_mv, 0.5 to 5 mA | 5.1 | 5.9 | 4.2 |
| dropout_mv at 4 mA | 278 | 273 | 284 |
| psrr_10mhz_db | 28.5 | 29.2 | 27.1 |
| vreg_ripple_mv_pp, 20 mV pp at 10 MHz | 0.75 | 0.69 | 0.89 |
| vreg_hi_v, vbg 0.612 V with the ripple | 1.220 | 1.219 | 1.221 |
| vreg_hi_ripple_mv_pp | 0.78 | 0.80 | 0.89 |
| phase_margin_deg, worst of 0.5, 4 and 5 mA | 54.7 | 59.8 | 47.9 |
| startup_us, en to within 1 % | 1.74 | 2.55 | 1.07 |
| iq_ua, vdd current less the load | 17 | 14 | 23 |

The worst phase margin is always at 0.5 mA. At 4 and 5 mA it is above 83 degrees. The dropout is the vdd - vreg at which vreg has fallen 1 % below its regulated value. The ss column is the dropout case of the design review (vdd 1.71 V, 85 C), and vreg_hi_v shows that with vbg 2 % high and a 10 mV ripple trough the regulator still holds 1.219 V against a 1.224 V target.

The loop gain comes from the closed-loop response, T = H / (1 - H) where H is the feedback node over vbg. A copy of the block, kept outside the testbench, with the loop broken at the feedback node by a large inductor and capacitor gave the same margin within 0.4 degrees at tt and ff.

We also ran the testbench once at three crossings of the corners. Every figure stayed within the limits above.

| Figure | ss, -40 C, 1.71 V | ff, 85 C, 1.71 V | tt, 85 C, 1.71 V |
|---|---|---|---|
| dropout_mv | 298 | 275 | 267 |
| psrr_10mhz_db | 28.8 | 25.5 | 27.5 |
| phase_margin_deg | 48.4 | 69.8 | 60.1 |
| startup_us | 2.59 | 1.20 | 1.94 |

## Limits and open points

- The phase margin at ff and at slow and cold is under 49 degrees, only a few degrees above the 45 degree limit. A larger gate capacitor buys margin but slows the last part of start-up, which is already 2.6 us at slow and cold against the 3 us given to bias and LDO together.
- The output is 3 to 5 mV below 2 vbg because of the amplifier's systematic offset.
- Power with the oscillator at 3.5 mA is 6.33 mW at tt, inside the 6.7 mW shared budget. The ib current is counted in the bias block.
- The noise of the LDO has not been simulated yet. The random-jitter estimate needs .noise of vreg at the 4 mA bias point.
