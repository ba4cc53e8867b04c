* vtune_window: two comparators that flag vtune below 0.4 V or above vdd - 0.4 V
.subckt vtune_window vdd vss en vtune low high

* enable
xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ minimum, drives switch gates only
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ minimum

* threshold divider
* Each comparator's own output picks one of the two taps around its 2.5 k
* segment, which gives 5 mV of hysteresis with no current in the tap switches.
* The enable switch sits between the two thresholds. When off, the upper taps
* are held at vdd and the lower ones at vss, so that both comparators restart
* from the clear side and neither output pulses when en rises.
* The string is high_po, not xhigh_po, because the xhigh_po model's voltage
* coefficient turns its resistance negative at tens of volts across a short
* segment, and the operating point of a half string left floating landed
* hundreds of volts away.
xdiv_top1 vdd div_top_mid vss sky130_fd_pr__res_high_po_0p35 l=99.5  $ unit, 100 k
xdiv_top2 div_top_mid tap_high_up vss sky130_fd_pr__res_high_po_0p35 l=99.5  $ unit
xhys_high tap_high_up tap_high_down vss sky130_fd_pr__res_high_po_0p35 l=1.54  $ 2.5 k with its heads, 5 mV at 2 uA
xdiv_mid1 tap_high_down div_mid1 vss sky130_fd_pr__res_high_po_0p35 l=99.5  $ unit
xdiv_mid2 div_mid1 div_mid2 vss sky130_fd_pr__res_high_po_0p35 l=99.5  $ unit
xdiv_mid3 div_mid2 div_mid3 vss sky130_fd_pr__res_high_po_0p35 l=99.5  $ unit
xdiv_mid4 div_mid3 div_mid4 vss sky130_fd_pr__res_high_po_0p35 l=99.5  $ unit
xdiv_mid5 div_mid4 div_on vss sky130_fd_pr__res_high_po_0p35 l=99.5  $ unit
xdiv_on div_on en tap_low_up vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}  $ 1.3 V of drive at 0.4 V, about 1 k, 0.1 % of the string
xdiv_upper_off div_on en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ minimum, static when off
xdiv_lower_off tap_low_up en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ minimum, static when off
xhys_low tap_low_up tap_low_down vss sky130_fd_pr__res_high_po_0p35 l=1.54  $ as xhys_high
xdiv_bottom1 tap_low_down div_bottom_mid vss sky130_fd_pr__res_high_po_0p35 l=99.5  $ unit
xdiv_bottom2 div_bottom_mid vss vss sky130_fd_pr__res_high_po_0p35 l=99.5  $ unit

* bias
* This xhigh_po string has both ends driven at all times, en low included.
xbias_on bias_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ minimum, 1 uA
xbias_top_off bias_top en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ minimum, ties the string's top when off
xbias_r1 bias_top bias_r_mid1 vss sky130_fd_pr__res_xhigh_po_0p35 l=54  $ 400 k, xhigh_po for length
xbias_r2 bias_r_mid1 bias_r_mid2 vss sky130_fd_pr__res_xhigh_po_0p35 l=54  $ 400 k, xhigh_po for length
xbias_r3 bias_r_mid2 nbias vss sky130_fd_pr__res_xhigh_po_0p35 l=54  $ 1.2 M in all sets about 1 uA
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 mult=2 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ two mirror units, 0.5 uA each
xnbias_off nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ minimum, static when off
xpbias_feed pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ one unit, 0.5 uA
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}  $ lvt and wide, so the low tail keeps 0.2 V at 1.71 V and -40 C
xpbias_off pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ minimum, static when off

* ready delay
* The outputs are held clear for 1 to 2 us after the bias starts, because
* the second stages wake before the first and pulsed low or high at enable.
xready_source ready_ramp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ a quarter of a bias unit, 0.12 uA
xready_clear ready_ramp en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ minimum
xready_cap ready_ramp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ 0.25 pF, about 1 us to the inverter threshold at tt
xready_inv1_p ready_b ready_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ long, limits crowbar on the 2 us ramp
xready_inv1_n ready_b ready_ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ as xready_inv1_p
xready_inv2_p ready ready_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ minimum
xready_inv2_n ready ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ minimum

* low comparator
* vtune drives the device whose drain is the mirror diode, so the swinging
* drain sits on the reference side and hardly couples back into vtune.
xlow_tail low_tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 mult=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}  $ 1 uA, speed on a slow ramp
xlow_in low_diode vtune low_tail low_tail sky130_fd_pr__pfet_01v8 w=4 l=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}  $ regular pfet for half the lvt mismatch, wide for a low vsg, 4 um2 for the vtune load
xlow_ref low_first low_ref low_tail low_tail sky130_fd_pr__pfet_01v8 w=4 l=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}  $ as xlow_in
xlow_load1 low_diode low_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}  $ about 0.65 V, 8 um2 for matching
xlow_load2 low_first low_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}  $ as xlow_load1
xlow_gain low_second low_first vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ the load's W/L, balanced at 0.5 uA
xlow_source low_second pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}  $ 0.5 uA
xlow_off low_second ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ holds low at vss until ready

* Schmitt trigger and output
* A plain inverter here chattered on the slow ramp at 1.71 V (ss -40 C and
* ff 85 C), because its own output edge kicked the slow input back through
* the gate-drain capacitance.
xlow_schmitt_p1 low_schmitt_p low_second vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ long, limits crowbar on the slow edge
xlow_schmitt_p2 low_b low_second low_schmitt_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ as xlow_schmitt_p1
xlow_schmitt_n1 low_schmitt_n low_second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ as xlow_schmitt_p1
xlow_schmitt_n2 low_b low_second low_schmitt_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ as xlow_schmitt_p1
xlow_schmitt_pf low_schmitt_p low_b vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ minimum, sets the trigger's own hysteresis
xlow_schmitt_nf low_schmitt_n low_b vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ minimum, as xlow_schmitt_pf
xlow_inv2_p low_set low_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ minimum
xlow_inv2_n low_set low_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ minimum
xlow_out_p low low_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}  $ drives a kit gate and its wire
xlow_out_n low low_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ minimum
xlow_up low_ref low_set tap_low_up vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ upper tap while low is set, no DC current
xlow_down low_ref low_b tap_low_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ lower tap while clear
xlow_filter low_ref vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ 0.25 pF, 40 ns with the tap, swamps the pair's gate-drain kick

* high comparator
xhigh_tail high_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 mult=2 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ 1 uA, speed on a slow ramp
xhigh_in high_diode vtune high_tail vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ 2 um2 for the vtune load
xhigh_ref high_first high_ref high_tail vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ as xhigh_in
xhigh_load1 high_diode high_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}  $ lvt leaves the pair 0.24 V at ss and -40 C, 32 um2 for matching
xhigh_load2 high_first high_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}  $ as xhigh_load1
xhigh_gain high_second high_first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ the load's W/L, balanced at 0.5 uA
xhigh_sink high_second nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ 0.5 uA
xhigh_off high_second ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ holds high at vss until ready

* Schmitt trigger and output
xhigh_schmitt_p1 high_schmitt_p high_second vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ as xlow_schmitt_p1
xhigh_schmitt_p2 high_set high_second high_schmitt_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ as xlow_schmitt_p1
xhigh_schmitt_n1 high_schmitt_n high_second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ as xlow_schmitt_p1
xhigh_schmitt_n2 high_set high_second high_schmitt_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ as xlow_schmitt_p1
xhigh_schmitt_pf high_schmitt_p high_set vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ as xlow_schmitt_pf
xhigh_schmitt_nf high_schmitt_n high_set vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ as xlow_schmitt_pf
xhigh_inv2_p high_b high_set vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ minimum
xhigh_inv2_n high_b high_set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ minimum
xhigh_out_p high high_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}  $ drives a kit gate and its wire
xhigh_out_n high high_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ minimum
xhigh_up high_ref high_set tap_high_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ upper tap while high is clear, no DC current
xhigh_down high_ref high_b tap_high_down vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ lower tap while set
xhigh_filter high_ref vdd sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ to vdd, as the tap follows vdd

* estimated wire loads
cwire_vtune vtune vss 2f
cwire_low_ref low_ref vss 1f
cwire_high_ref high_ref vss 1f
cwire_low_first low_first vss 1f
cwire_high_first high_first vss 1f
cwire_low_second low_second vss 1f
cwire_high_second high_second vss 1f
cwire_low low vss 3f
cwire_high high vss 3f

.ends vtune_window
