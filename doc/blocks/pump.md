# Charge pump

The pump is a current-steering design. A PMOS source and an NMOS sink of 260 uA (trim code 4) run all the time. Each one is steered either to out or to a dump node that a unity-gain buffer holds at the out voltage, so the source and sink drain nodes barely move when the PFD switches them. A replica branch and an amplifier set the sink's gate so that the sink matches the source at the present out voltage. A small bleed DAC adds a static current of up to about ±0.15 uA for the offset loop in the logic.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground |
| up, upb | in | from the PFD; upb low sends the source to out, up high takes it off dump |
| dn, dnb | in | from the PFD; dn high connects the sink to out, dnb low takes it off dump |
| iref | in | diode-connected PMOS; the bias block sinks 20 uA (node near vdd - 0.7 V) |
| t2, t1, t0 | in | current trim, t2 the MSB, from kit buffers |
| o4 ... o0 | in | bleed code, offset binary, o4 the MSB, from kit buffers |
| out | out | the loop filter's cp node |

The two switches to out are named xupout (PMOS) and xdnout (NMOS), one device each (m = 13), so that a loop deck can integrate their drain currents for the pump's charge in each cycle.

## Operation

### Source, sink and switches

Everything is built from units of 5 uA. A source unit is a low-Vt PMOS of 8 um by 2 um and a sink unit a core NMOS of 2 um by 1 um, both sized for about 0.2 V of saturation voltage, so the pump keeps its current with out anywhere from 0.4 V to vdd - 0.4 V. The iref diode has 4 units, so the 20 uA from the bias block sets 5 uA a unit and puts iref near 1.1 V.

The switches are core devices at minimum length, 13 units of 1.5 um (PMOS) and 1 um (NMOS). Near the bottom of the range the PMOS pair runs as a cascode, and with out at 0.4 V the source's drain node sits near 1.05 V. With out at vdd - 0.4 V that node is 0.33 V below vdd, which the source unit just tolerates (the current falls by 3 % there). The PFD drives the pairs with skewed edges, so that both switches of a pair conduct during a transition.

### Replica loop

The replica is 4 source units, one switch unit of each kind (both held on) and 4 sink units, which is 1/13 of the pump at code 4 with the same current densities. An amplifier compares the replica's middle node with out and drives the common sink gate (nbias) until they are equal. The source and sink currents then match at whatever voltage out has, to within the systematic offset of the amplifier (3 mV at mid range and 9 mV at 0.4 V, worth a few hundredths of a percent at mid range).

The amplifier is a rail-to-rail transconductor. A low-Vt NMOS pair and a low-Vt PMOS pair fold their currents into the same two diode pairs, and the output is a mirror of those diodes. The NMOS pair works from about 0.6 V up and the PMOS pair up to about 1.1 V. In the middle both work and the gain doubles, which the loop tolerates.

The loop is compensated with 1.8 pF of MIM from nbias to the replica node (a Miller capacitor around the replica sink). nbias carries about 1 pF of sink gates and the replica node is a megohm node, so a shunt capacitor on either node leaves two slow poles. The crossover is near 3 MHz. After a 20 mV step on out the replica node settles in about 200 ns without overshoot.

### Dump buffer

The dump buffer is the same amplifier at unity gain with its output mirror tripled, which gives about 7 uA of drive each way. It carries the difference between the source and sink while both sit on dump, which is only the mismatch, plus the short imbalances when the up and down pulses differ. 1.8 pF of MIM on dump carries the pulse charge. Note that the replica loop and the dump are coupled: a 1 mV move of nbias is 2.3 uA of sink current. During the 20 mV step above, dump overshot out by 45 mV and settled in the same 200 ns. In lock, out moves by a few millivolts a cycle and dump stays within about 10 mV of it.

### Trim

The source and the sink each have 40 fixed units plus segments of 3, 6 and 12 units switched by t0, t1 and t2. A segment's gate goes to the bias (iref for the source, nbias for the sink) through a transmission gate when its bit is set and to the rail when it is clear. The replica does not change with the trim, so matching holds at every code.

| Code t | Units | Icp at tt, out 0.9 V (uA) |
|---|---|---|
| 0 | 40 | 200 |
| 4 | 52 | 260 |
| 7 | 61 | 304 |

Each step is 3 units, 5.7 % of the code 4 current.

### Bleed

A long low-Vt PMOS (0.42 um by 4.3 um) on iref gives 150 nA, which is 16 LSB. It feeds an NMOS diode, and an NMOS copy of that diode sinks 16 LSB from out all the time. A second NMOS copy feeds a PMOS diode of 16 units, from which a binary DAC of 1, 2, 4, 8 and 16 units is steered between out and dump by o0 to o4. The net current into out is therefore (code - 16) LSB. For example, code 20 sources 4 LSB (about 37 nA at tt) and code 12 sinks the same. The units keep flowing when their bit changes, so a code change puts no extra charge on out.

## Results

Testbench `benches/pump.sp`. The reference and the divider edge come from pulse sources through two kit inverters each and drive the PFD, whose outputs drive the pump. The bias block is replaced by an ideal 20 uA sink at iref. The controls (trim 4, bleed 16) come through kit buffers. out drives the loop filter: C1 0.8 pF, R2 14 k with C2 30 pF, R3 1 k to vtune with 0.7 pF, all of kit MIM and res_high_po parts. The filter starts at 0.9 V.

A second pump, with its controls on kit buffers from DC sources and out held by a voltage source, gives the static figures: the up current (up on), the down current (dn on) and the bleed (both off) at out = 0.4 V, 0.9 V and vdd - 0.4 V. Then the skew between the divider and the reference edge is set to -100, -10, 0, +10 and +100 ps. Each run covers two reference cycles, and the second one gives the net charge into the filter (the integral of the current in a 0 V source in series with out) and the sign. The arbiter offset comes from an eight-step bisection on a 5 ns period.

```
python3 benches/rundeck.py tt benches/pump.sp build/work/pump/tt 7
```

A corner takes about 2.5 minutes on one core.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| icp_up_ua_lo / icp_dn_ua_lo (out 0.4 V) | 260.7 / 261.1 | 259.7 / 260.0 | 261.4 / 262.0 | |
| icp_up_ua_mid / icp_dn_ua_mid (0.9 V) | 259.6 / 259.6 | 258.6 / 258.6 | 260.1 / 260.2 | 260 at code 4 |
| icp_up_ua_hi / icp_dn_ua_hi (vdd - 0.4 V) | 251.0 / 251.0 | 249.5 / 249.5 | 251.5 / 251.5 | |
| mismatch_pct_max | 0.16 | 0.12 | 0.23 | 1 |
| trim_step_pct | 5.73 | 5.72 | 5.73 | about 6 |
| bleed_lsb_na | 9.27 | 7.72 | 10.81 | 9.4 |
| bleed_na_code0 / bleed_na_code31 | -148 / 139 | -123 / 116 | -173 / 162 | about ±150 |
| bleed_na_code16 | 0.30 | 0.25 | 0.21 | 0 |
| charge_fc_m100 | -27.5 | -25.7 | -28.8 | |
| charge_fc_m10 | -2.83 | -1.40 | -4.21 | |
| charge_fc_0 | -0.30 | 1.04 | -1.60 | |
| charge_fc_p10 | 2.24 | 3.50 | 1.11 | |
| charge_fc_p100 | 27.4 | 27.8 | 26.3 | |
| pump_power_mw | 0.587 | 0.553 | 0.621 | 0.6 at tt |

The currents are those of an ideal 20 uA at iref. In the real loop Icp follows the bias block's vbg/R, for example about 224 uA at ss. pump_power_mw is the pump's whole supply current in lock at zero skew, the 20 uA that leaves through iref included.

## Limits of this cut

The charge at zero skew is not zero, and the bleed must absorb it together with the arbiter offset. The bleed range is ±1.9 fC a cycle at tt (±148 nA over 12.5 ns), ±1.5 fC at ss and ±2.2 fC at ff, and charge_fc_0 takes 16 %, 68 % and 74 % of it at 0.9 V. The balance also moves with the out voltage. With out at 0.4 V it was -2.6, -2.5 and -2.7 fC (tt, ss, ff), and at vdd - 0.4 V it was +0.7, +1.0 and +0.7 fC. A lock point near the bottom of the tuning range therefore falls outside what the bleed can cancel. The cause is that the up and down pulses are shaped by different switch types and skewed drivers, and the switch thresholds move with out and with the corner. Faster or slower driver edges only traded the out dependence against the corner spread. A bleed LSB of about 20 nA, or a drive that sets both pulse edges with matched devices, would remove the problem.

The bleed LSB follows the ratio of a narrow long device to the wide source units and moves by -17 % at ss and +16 % at ff.

The pump draws 0.62 mW at ff against the 0.6 mW that the budget sets at tt.
