# Bias

The bias block makes two kinds of current. A constant-gm (beta-multiplier) core sets 5 uA per branch and feeds ibn, ibp and the block's own amplifier. A second branch forces vbg across three 14 k res_high_po units in series (42 k) and copies vbg/R to icp and idtc with a 5:7 NMOS mirror, so each output sinks 20 uA at tt. The units have exactly the geometry of the loop filter's R2 (w 0.35 um, l 13.1 um), so Icp·R2/vbg is a device ratio (7/15 = 0.4667) and does not move with the resistor corner or temperature. End resistance tracks too, which it would not if we used one long resistor.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| en | in | high enables, from a kit buffer on vdd |
| vbg | in | 0.6 V reference, drives one MOS gate only |
| ibn | out | sources 10 uA into the LDO's diode-connected NMOS (port 0.5 to 0.9 V) |
| ibp | out | sinks 10 uA from a diode-connected PMOS at vdd (spare) |
| icp | out | sinks 20 uA = 1.4 vbg / 42 k from the pump's diode-connected PMOS (port vdd - 1.0 to vdd - 0.5 V) |
| idtc | out | sinks 20 uA, same as icp, from the DTC's diode-connected PMOS |

## Operation

The core is a K = 4 beta multiplier with its NMOS pair near weak inversion (gm/ID 17 to 21) and a 12 k degeneration resistor. Its PMOS side is lvt, because a regular pfet_01v8 needs more than 1.1 V of gate drive at a few microamps and would leave no headroom at 1.71 V. Two core units make ibn (PMOS, cascoded) and two make ibp (NMOS, cascoded). The ibn current stays between 9.8 and 10.0 uA over the three corners and spreads from 6.9 to 14.1 uA over the crossings below, a range the LDO must tolerate as its bias.

The vbg/R branch is a five-transistor amplifier (lvt PMOS pair, NMOS mirror load) driving the gate of a PMOS pass device whose drain is the top of the resistor string. A copy of the pass device with the same gate feeds the NMOS mirror. The pass and copy drains both sit near 0.6 V (sense at vbg, the mirror diode at about 0.65 V), so they match without a cascode. They run in strong inversion (gm/ID 3.6, 2.8 um by 8 um, four units) for matching. The NMOS mirror is a low-voltage cascode. Its reference has five units and each output has seven, which gives 7/5 of 14.3 uA. A 0.8 pF MIM from the pass gate to vdd is the dominant pole and keeps the pass gate still when vdd moves. The closed loop has no peaking at any corner.

A cascode bias voltage for each polarity comes from a narrow diode fed with half a core unit. The ibn cascode holds its bottom device 0.5 V below vdd, and the NMOS cascodes hold the mirror drains near 0.3 V. Each output moves less than 0.1 % at tt over its consumer's whole port range, against a limit of 1 %.

### Start-up and enable

A beta multiplier also has a zero-current state. The start-up node (kick) is pulled up by a 0.55 uA long PMOS and pulled down by a sense NMOS on the core's NMOS gate. While the core is off, kick is high and an NMOS from the PMOS gate to the NMOS gate pushes current into both diodes. Once the core runs, kick falls to about 10 mV and the injector is off by 0.6 V of gate drive.

With en low, switches hold the core's PMOS gate and the pass gate at vdd and the core's and mirror's NMOS gates at vss, and the kick node at vss. The amplifier's loads are opened at their common source. This is needed because the pass gate is then at vdd, and the amplifier output would otherwise feed the loads backwards through the input pair. Every output then carries about a nanoampere, and the block draws under 2 nA from vdd at tt. When en rises again, the switches release the zero state and the kick circuit starts the core exactly as at power-up.

## Results

The testbench is `benches/bias.sp`. vdd arrives through 2 ohm, vbg through 1 k, and en through a kit buffer. Each output drives a load like its consumer's: the LDO's ib diode (1 um by 2 um, eight units), the pump's iref diode (lvt 8 um by 2 um, four units) for both icp and idtc, and the top level's spare diode (pfet_01v8, 2 um by 1 um) for ibp. A 0 V source in series reads each current. en rises at 0.2 us, falls at 5 us and rises again at 6 us. A second copy of the block, on its own supply, has its ports held by ideal sources and swept over the consumer ranges (ibn 0.5 to 0.9 V, the others vdd - 1.0 to vdd - 0.5 V) for the span figures. Run it with, for example:

```
python3 benches/rundeck.py tt benches/bias.sp build/work/bias/tt 3
```

| Figure | tt | ss | ff |
|---|---|---|---|
| ibn_ua | 9.92 | 9.96 | 9.78 |
| ibp_ua | 9.90 | 9.94 | 9.69 |
| icp_ua, idtc_ua | 20.01 | 17.24 | 23.79 |
| icp_r2_ratio (ideal 0.4667) | 0.4668 | 0.4662 | 0.4674 |
| idd_ua, block supply | 59.2 | 54.9 | 64.7 |
| power_uw | 197 | 170 | 231 |
| startup_ns, en to all outputs within 1 % | 250 | 320 | 189 |
| restart_ns, second en edge | 249 | 319 | 188 |
| off_na, sum of outputs with en low | 3.9 | 4.7 | 3.2 |
| ibn_span_pct | 0.07 | 0.08 | 0.08 |
| ibp_span_pct | 0.05 | 0.05 | 0.07 |
| icp_span_pct, idtc_span_pct | 0.05 | 0.04 | 0.07 |

power_uw counts the block's own supply current plus the 50 uA that ibp, icp and idtc sink, because those are drawn from vdd by the consumers on our behalf. The budget is 300 uW at tt. icp follows 1/R on purpose. For example, at ss the resistors are 13.6 % high, so icp drops to 17.2 uA, while Icp·R2/vbg stays within 0.2 % of the tt value.

The bench uses Gear integration. With trap, the meter currents drifted by a few percent over microseconds while every node voltage stood still, which would corrupt the settling times.

We ran the testbench once at the crossings of the corners. Every figure stayed within its limit, and Icp·R2/vbg stayed within 0.5 % of 7/15.

| Figure | ss -40 C 1.71 V | ff 85 C 1.71 V | ss, low R | ff, high R | ss 85 C 1.89 V | ff 85 C 1.89 V |
|---|---|---|---|---|---|---|
| ibn_ua | 7.06 | 13.26 | 14.07 | 6.97 | 10.16 | 13.51 |
| icp_ua | 18.22 | 22.42 | 22.92 | 17.88 | 17.30 | 22.51 |
| icp_r2_ratio | 0.4646 | 0.4670 | 0.4650 | 0.4683 | 0.4678 | 0.4690 |
| power_uw | 156 | 223 | 231 | 171 | 190 | 250 |
| startup_ns | 457 | 192 | 274 | 228 | 235 | 131 |
| worst span (%) | 0.11 | 0.14 | 0.13 | 0.10 | 0.05 | 0.06 |

vbg is 0.588 V in the ss columns and 0.612 V in the ff columns. The "low R" and "high R" columns swap the resistor corner against the transistors at the ss and ff temperatures and supplies. We also ramped vdd from zero in 2 us with en tied high (not kept as a deck), and the core started at tt, ss and ff.

### Sweeps

`sweeps/bias_loop.sp` applies a 10 mV step and an AC source on vbg and reports the closed-loop response at the sense node. Run it through `benches/rundeck.py` like the testbench.

| Figure | tt | ss | ff |
|---|---|---|---|
| peak_db | 0.00 | 0.00 | 0.00 |
| f3db_hz | 9.6 M | 7.4 M | 13.8 M |
| overshoot_pct | 0.4 | 0.1 | 1.9 |

`sweeps/bias_mismatch.sp` runs 40 mismatch samples at tt with a fixed seed (11) and writes `build/tables/bias_mismatch.txt`. Run it from the repository root with `ngspice -b sweeps/bias_mismatch.sp`.

| Output | Mean | Sigma |
|---|---|---|
| ibn | 9.97 uA | 4.4 % |
| ibp | 9.94 uA | 5.6 % |
| icp | 20.05 uA | 1.3 % |
| idtc | 20.01 uA | 1.4 % |
| amplifier offset | 1.0 mV | 2.3 mV |

The icp spread comes mostly from the NMOS mirror and the pass and copy pair. It is a fixed error per die, so the pump's 3-bit trim absorbs it and it does not enter the Icp·R2 tracking. Note that the units are modelled with m and mult together, so each unit counts toward the mismatch area.
