# vtune window

The window block tells the logic whether vtune is inside the pump's usable range, 0.4 V to vdd - 0.4 V. It holds two continuous-time comparators on vtune. low is set while vtune is below the lower threshold and high while it is above the upper one. Both thresholds come from one resistor divider across the supply, so the upper one follows vdd and neither depends on the process corner or temperature. Each comparator has about 5 mV of hysteresis, and its output is a full-swing logic level that goes to the logic through kit gates and its synchroniser. The block draws about 5.6 uA at tt and under a nanoampere once en is low.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground |
| en | in | high enables, from a kit buffer on vdd |
| vtune | in | the loop filter's vtune node, two MOS gates only (about 17 fF) |
| low | out | high while vtune is under about 2/9 of vdd (0.4 V at 1.8 V), vss while en is low |
| high | out | high while vtune is over about 7/9 of vdd (vdd - 0.4 V at 1.8 V), vss while en is low |

## Design

### Thresholds

Nine equal units of res_high_po (0.35 um by 99.5 um, about 100 k each) run from vdd to vss with 2 uA. The lower taps sit two units above vss and the upper ones two units below vdd, so at 1.8 V they are at 0.400 V and 1.400 V. Because the thresholds are a ratio of like resistors, the process and temperature only move them through the comparators' offsets. Note that a ratio of vdd tracks vdd - 0.4 V only at 1.8 V. At 1.71 V the thresholds sit at 0.380 V and 1.330 V, so the window is 20 mV wider at each end than the pump's range, and at 1.89 V it is 20 mV narrower. A reference that holds exactly 0.4 V from each rail needs a voltage reference, and the bias block's vbg would add a port and a dependence on that block, so we kept the divider.

Each threshold is a pair of taps across a short 2.5 k segment (5 mV at 1.8 V). An NMOS switch pair (low) or PMOS pair (high) connects the comparator's reference input to the upper or lower tap according to its own output, which gives the hysteresis. The switches carry no DC current, so their resistance does not enter the thresholds. A 0.25 pF MIM holds each reference node against the charge that the reference device's gate-drain capacitance kicks back when its comparator switches.

The string is high_po rather than the denser xhigh_po. The xhigh_po model's voltage coefficient turns its resistance negative at some tens of volts across a short segment, and in an early version the operating point of a half string left floating with en low landed hundreds of volts away.

### Comparators

Each comparator is a five-transistor amplifier, a second gain stage, a Schmitt trigger and two inverters. vtune drives the device whose drain is the mirror diode, so the large swing at the amplifier output sits on the reference side and hardly couples back into vtune.

The low comparator has a PMOS pair (pfet_01v8, 4 um by 1 um, in its own well tied to the tail) over an NMOS mirror (2 um by 4 um). The pair is the regular pfet rather than the low-Vt one because the kit gives pfet_01v8_lvt about twice the threshold mismatch. The pair is wide to keep its source-gate voltage low, so that the 1 uA tail source keeps 0.2 V across it at 1.71 V and -40 C. The high comparator is its mirror image, an NMOS pair (1 um by 2 um) over a low-Vt PMOS mirror (4 um by 8 um), where the low-Vt mirror leaves the pair 0.25 V at the same crossing. The mirrors are large because they are not on vtune, and their area only costs speed on internal nodes. Each second stage runs at 0.5 uA with its gain device at the mirror's W/L, so the two stages are balanced.

The first stage after the amplifier is a Schmitt trigger. A plain inverter there chattered on the slow ramp at ss, -40 C and at ff, 85 C, both at 1.71 V, because its own output edge kicked its slow input back through the gate-drain capacitance. Its own hysteresis acts at the second-stage output, behind the gain of both stages, and the thresholds below are measured with it in place.

### Bias and enable

A 1.2 M string of xhigh_po (three 400 k units) into an NMOS diode sets about 1 uA. Both ends of that string are driven at all times, en low included, which avoids the hazard above. NMOS and low-Vt PMOS mirrors of it feed the tails (1 uA each) and the second stages (0.5 uA each). Its accuracy only moves the speed.

With en low the bias string, the mirrors and both second stages are off, and the divider is opened by an NMOS between the two thresholds. The upper half is then held at vdd and the lower half at vss. Each comparator's reference therefore restarts from the clear side when en rises, and neither output pulses while the divider charges. The second stages wake before the amplifiers, though, so the outputs are also held clear until a ready signal rises. A 0.12 uA copy of the bias charges 0.25 pF to the threshold of a long-channel inverter, which takes about 0.7 to 1.7 us after en (enable_us below). With vtune outside the window when en rises, the right output is set at that point and the other one stays clear.

## Results

The testbench is `benches/vtune_window.sp`. vtune comes from a ramp source through 14 k onto 30 pF, the loop filter's R2 and C2, and a second copy of that network without the block is the reference for the kickback figure. The ramp crosses each threshold down and up at 0.5 mV/us. The supply arrives through 2 ohm, en through a kit buffer, and each output drives a kit buffer. A second copy of the block takes 50 mV steps past each threshold through 1 k for the delay, and then goes through en low and back with vtune below and above the window. Three more copies, with vtune held at vdd/2 and at each threshold, give the input capacitance from a 1 MHz AC analysis. A threshold figure is printed only if its output made exactly one rise and one fall.

`benches/rundeck.py` does not list the block yet, so the runs below appended `circuits/vtune_window.sp` to the run's cells.spice before calling the same run function. The crossings used the kit header of the named process corner with the temperature and supply changed. All figures are from the schematic (junction areas and estimated wire loads), from one run each of `benches/vtune_window.sp` on commit 6904ea7. Later commits change only comments, documents and the sizing sweep, and a repeat tt run on the final commit gave the same figures.

| Figure | tt | ss | ff | ss, -40 C, 1.71 V | ff, 85 C, 1.71 V |
|---|---|---|---|---|---|
| low_rise_v | 0.3974 | 0.3775 | 0.4174 | 0.3775 | 0.3778 |
| low_fall_v | 0.4031 | 0.3829 | 0.4232 | 0.3830 | 0.3831 |
| high_rise_v | 1.4029 | 1.3328 | 1.4730 | 1.3327 | 1.3330 |
| high_fall_v | 1.3975 | 1.3276 | 1.4673 | 1.3275 | 1.3279 |
| hysteresis_low_mv | 5.64 | 5.45 | 5.84 | 5.51 | 5.34 |
| hysteresis_high_mv | 5.44 | 5.16 | 5.69 | 5.21 | 5.18 |
| low_error_mv, centre less 0.4 V | +0.24 | -19.79 | +20.30 | -19.72 | -19.55 |
| high_error_mv, centre less vdd - 0.4 V | +0.17 | +20.17 | -19.84 | +20.10 | +20.46 |
| window_ua, vtune at vdd/2 | 5.62 | 4.79 | 6.78 | 4.38 | 6.48 |
| window_mw | 0.0101 | 0.0082 | 0.0128 | 0.0075 | 0.0111 |
| peak_ua, at a threshold crossing | 111 | 81 | 105 | 78 | 108 |
| cin_mid_ff, vtune at vdd/2 | 16.7 | 14.8 | 17.0 | 14.5 | 14.7 |
| cin_ff, worst of vdd/2 and the thresholds | 16.7 | 16.3 | 17.0 | 16.4 | 16.7 |
| kick_uv, at the threshold crossings | 1.06 | 0.91 | 1.28 | 1.02 | 1.02 |
| kick_enable_uv, at en rising | 57 | 59 | 213 | 208 | 36 |
| window_delay_ns, 50 mV step | 75 | 78 | 67 | 102 | 65 |
| enable_us, en to a valid output | 1.11 | 1.60 | 0.75 | 1.72 | 0.78 |
| low_off_v, high_off_v, en low (uV) | 0.63, 0.64 | 2.72, 2.78 | 0.08, 0.13 | 0.08, 0.04 | 53.6, 53.5 |
| off_na, en low | 0.64 | 2.04 | 0.15 | 0.07 | 65.3 |
| start_pulse_v, en rising with vtune inside (mV) | 0.32 | 0.39 | 0.23 | 0.23 | 0.40 |
| restart_wrong_v, the clear output at restart (mV) | 0.32 | 0.39 | 0.23 | 0.23 | 0.40 |
| cpu_s | 20.2 | 24.8 | 27.3 | 22.8 | 22.6 |

The power budget is 0.05 mW, and the block takes 0.010 mW at tt. The current peaks last 100 to 200 ns at each threshold crossing while the Schmitt trigger's input passes its window. In the tt run they add at most 2.3 pC a crossing.

The block adds about 17 fF to vtune, a little under 3 % of the 605 fF that the vco bench measures on vtune in the lock band at tt. The loop's C3 should include it. The comparators are not clocked and do not switch while vtune stays inside the window, so in lock they put no charge on vtune at the reference rate. At a threshold crossing the charge moves 30 pF by about 1 uV. On the real vtune node the same charge first lands on C3 and C1 (about 1.4 pF), which we estimate at about 20 uV before it spreads into C2. Enabling the block moves 30 pF by up to 0.21 mV. We have not traced where that charge comes from, though the low pair's well charging to its tail voltage is the likely path. It does no harm as long as the sequencer enables the block with the bias, before acquisition.

The thresholds above are taken on a 0.5 mV/us ramp. The tap segments give 5.0 mV at 1.8 V (2 uA through 2.5 k), so the comparators' delay adds about 0.3 mV on each side at that rate.

### Mismatch

`sweeps/vtune_window_mismatch.sp` places 20 copies of the block in one deck with mismatch switched on. Each copy draws its own sample when the netlist is parsed, from the header's fixed seed. vtune ramps through both thresholds at 1 mV/us. It ran once at tt on commit 6904ea7 (169 s of CPU) and was not run at other corners.

| Figure | Value |
|---|---|
| lower threshold centre, mean and sigma | 0.4001 V, 4.8 mV |
| upper threshold centre, mean and sigma | 1.3994 V, 4.5 mV |
| hysteresis over the 20 copies, both comparators | 5.07 to 6.41 mV |

Three sigma is about 14 mV on each threshold, which is less than the 20 mV of supply tracking at either end of the supply range.

### Sizing

`sweeps/vtune_window_devices.sp` prints the gate voltages of the pair, mirror and bias devices at 0.5 uA, and from them the voltage left across the vtune device of each pair with vtune at its threshold and across the low comparator's tail. The devices there have their body at their source, so the high pair's figure leaves out its body effect, which only adds headroom. It ran once in each column above on commit a95866f (same circuit as 6904ea7).

| Figure (V) | tt | ss | ff | ss, -40 C, 1.71 V | ff, 85 C, 1.71 V |
|---|---|---|---|---|---|
| low pair, vtune device source-drain | 0.77 | 0.68 | 0.88 | 0.83 | 0.69 |
| low tail, source-drain | 0.40 | 0.41 | 0.36 | 0.20 | 0.44 |
| high pair, vtune device drain-source | 0.37 | 0.35 | 0.39 | 0.24 | 0.45 |

## Not done

The block is not in `circuits/synth_top.sp`, not in `benches/rundeck.py`'s block list, and not a signoff bench, so none of these figures is checked by CI. It has no layout. The mismatch sweep ran at tt only, and the supply ripple was not applied.
