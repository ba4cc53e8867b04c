# DTC

The DTC delays each divider edge by d0 + code · LSB. A rising edge on in lets a constant current charge a node (ramp) whose capacitance is a fixed part plus a binary bank of MIM cells selected by c0 to c9. A four-inverter threshold stage fires out when the ramp crosses about 0.85 V, so the delay grows with the capacitance switched in. The ramp current is 10 × iref (200 uA at tt), mirrored from the bias block's vbg/R current. For example, at tt code 0 gives 681 ps, code 512 about 1066 ps and code 1023 1446 ps.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| in | in | divider output, high 2 to 6 ns every 12.5 ns |
| c0 to c9 | in | code, c9 is the MSB, from kit buffers, stable from 6 ns before to 6 ns after the rising edge of in |
| iref | in | 20 uA sunk by the bias block from our diode-connected lvt PMOS, port at vdd - 0.73 V (tt) and vdd - 0.70 V (ss) |
| out | out | rises d0 + code · LSB after in rises, falls after in falls, drives the PFD's div input |

## Operation

### Ramp current

The iref diode (two lvt units, 5 um by 1 um) feeds a mirror of twenty units, so the ramp current is ten times iref. The mirror drain (src) goes through one of two regular PMOS switches, either to the ramp (feed switch) or to ground (dump switch). Both switches run in saturation at 200 uA, so src stays at 1.26 V whichever path the current takes, and the feed switch acts as a cascode while the ramp rises towards the trip point.

The current feeds the ramp at all times except between out rising and in falling. We stop it once out has fired so the mirror never collapses against vdd, because the recovery of its gate would otherwise carry one edge's code into the next. While in is low the current flows through the hold switch, which holds the ramp at about 40 mV.

### Capacitor bank

Every bit is built from the same unit cell: a 1.6 um by 1.6 um MIM (6.1 fF at tt), a bit switch (0.42 um by 0.3 um) from its bottom plate to vss, and a minimum plate-clear switch. A cell adds 5.4 fF to the ramp when its bit is set. The five upper bits use 1, 2, 4, 8 and 16 cells with their top plates on the ramp. The five lower bits would need cells smaller than the smallest useful MIM, so each is a group of n = 2, 4, 8, 16 or 32 cells with one shared bottom plate. One cell of the group faces the ramp and the other n - 1 face vss, which makes the group weigh 1/n of a cell. Because the group also carries n switches, the switch parasitics scale the same way and the weights stay binary at every corner. The bank holds 93 cells in all.

The bottom plate of a cell whose bit is off floats. Charge injected when a bit turns off would stay on that plate and shift the next delays by about 1 ps, so the clear switches ground every plate while in is low. They open as in rises, and that kicks the ramp by up to 40 mV through the off cells. The hold switch (190 ohm) opens 140 ps after the clear switches, once the ramp has settled back, because otherwise the start voltage would depend on the code.

### Threshold and bow

The first stage (3 um over 6 um) trips at 0.85 V and drives a minimum inverter, so it stays fast. An inverter fires later on a slow ramp than on a fast one, which bends the delay curve downwards at high codes. Alone it would bow by 1.7 ps over the ramp capacitance range (see `sweeps/dtc_threshold.sp`). The bit switch resistance bends the curve the other way, because the on cells lag the ramp by about 22 ps. The switch length sets the balance. At l = 0.3 um the two effects cancel to within 1.3 ps at every corner, while l = 0.4 um gives 0.8 ps at tt but 4.0 ps at ss.

### Current setting and span

The span scales as C · Vtrip / I with I = 10 vbg / R, that is as R · C / vbg. The MIM (a 1.6 um cell loses 20 % at ff through edge shrink) and the high_po resistor move the same way at a corner, so the span runs from 526 ps at ff to 1079 ps at ss. A switched-capacitor current reference, which would make the span a capacitor ratio, is not built yet, so the block takes its current from iref. The tt span is set to 764 ps so that at least 500 ps remains at ff and at the fast, hot, low-supply crossing.

## Results

The testbench is `benches/dtc.sp`. in comes from a pulse source through two kit inverters, high for 2 ns, which is the shortest the counters give. The codes come from PWL sources through kit buffers and change 6 ns before each edge. iref is a copy of vbg through a res_high_po resistor (20 uA at tt), so it follows the resistor corner. out drives a kit dfrtp_1 clock pin and 5 fF of wire. The run steps through a code-0 warm-up edge, an even grid of 33 codes from 0 to 1023, the ten single bits, and then 0, 1023, 0, 1023 again. It prints the figures below, the single-bit increments (bit_ps_0 to bit_ps_9), the grid delays for the model (delay_ps_at_code_N) and failed_meas, which must be 0. One corner takes about 45 s of CPU.

```
python3 benches/rundeck.py tt benches/dtc.sp build/work/dtc/tt 6
```

| Figure | tt | ss | ff | ff, 85 C, 1.71 V |
|---|---|---|---|---|
| range_ps (code 0 to 1023) | 764.4 | 1078.7 | 525.9 | 523.4 |
| lsb_ps | 0.748 | 1.057 | 0.514 | |
| d0_ps | 681.5 | 882.3 | 523.8 | 589.4 |
| bow_ps | 1.30 | 1.21 | 0.92 | 0.86 |
| code 1023 delay, ps | 1445.9 | 1960.9 | 1049.7 | |
| code 0 repeats, ps | 681.48 / 681.47 | 882.25 / 882.25 | 523.78 / 523.78 | |
| code 1023 repeats, ps | 1445.92 / 1445.92 | 1961.02 / 1961.02 | 1049.72 / 1049.72 | |
| power_uw | 428 | 349 | 534 | 466 |

The crossing was run once from a header written with the ff models at 85 C and 1.71 V. With in high for 6 ns instead of 2 ns the tt delays move by less than 0.05 ps, so the block is ready for the next edge. Random jitter has not been estimated yet.

## Limits

- At ss, code 1023 fires 1.96 ns after in rises, so the 2 ns minimum high time of in leaves only the 140 ps of the reset path as margin. A shorter d0 or a switched-capacitor reference, which would cut the ss span to about the tt span, is the fix.
- At ff the block draws 534 uW, above the 0.5 mW budget, because iref rises by 19 % there. The budget is met at tt (428 uW).
- The bow cancellation depends on two different device effects. It holds at the three corners and the crossing, but a mismatch or extraction run may move it.
