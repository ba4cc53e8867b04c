* vco: current-biased complementary LC oscillator with a 4-bit MIM bank and three groups of hvt varactors

* One bank bit: a MIM on each side and a series nfet switch between them. The bias
* resistors go to the inverted bit, so an open switch sits at vreg with its junctions
* reverse biased and a closed one has vdd on its gate against 0 V.
.subckt vco_bank_bit vreg vss b outp outn cap_w=7.13 cap_l=6.95 sw_w=16 sw_nf=2

* bit inverter on vreg
xinv_n bit_n b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives only the bias resistors
xinv_p bit_n b vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off with vdd on its gate against vreg

* capacitors and switch
xcap_p outp switch_p sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_l} $ 0.1 pF for bit 0, scaled in width per bit
xcap_n outn switch_n sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_l} $ as xcap_p
xswitch switch_p b switch_n vss sky130_fd_pr__nfet_01v8 w={sw_w} l=0.15 nf={sw_nf} ad={0.145*sw_w} as={0.145*sw_w} pd={sw_w+0.58*sw_nf} ps={sw_w+0.58*sw_nf} $ 48 ohm at 16 um keeps the bit's Q near 27

* switch bias
xbias_p switch_p bit_n vss sky130_fd_pr__res_xhigh_po_0p35 l=5 $ about 30 k, far above the MIM's reactance
xbias_n switch_n bit_n vss sky130_fd_pr__res_xhigh_po_0p35 l=5 $ as xbias_p

.ends vco_bank_bit


.subckt vco vdd vreg vss vtune b0 b1 b2 b3 outp outn

* nfet pair
* DC cross-coupled, so the tank's common mode is one nfet gate-source voltage above vss
* and does not move with vreg.
xcore_np outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.18 nf=40 ad=58 as=58 pd=423.2 ps=423.2 $ lvt at gm/ID 20 and 1.2 mA, L = 0.18 halves the output conductance at ff, 85 C
xcore_nn outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.18 nf=40 ad=58 as=58 pd=423.2 ps=423.2 $ as xcore_np

* pfet pair
* The gates are AC-coupled and sit at pgate_bias, so the pair conducts at every corner
* although Vthn + |Vthp| can exceed vreg. The well is tied to the sources.
xcore_pp outp pgate_p ptail ptail sky130_fd_pr__pfet_01v8_lvt w=360 l=0.35 nf=36 ad=52.2 as=52.2 pd=380.9 ps=380.9 $ lvt at its minimum length, 3.3 uA/um as in xreplica
xcore_pn outn pgate_n ptail ptail sky130_fd_pr__pfet_01v8_lvt w=360 l=0.35 nf=36 ad=52.2 as=52.2 pd=380.9 ps=380.9 $ as xcore_pp
xcouple_pp outn pgate_p sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, 0.85 of the swing reaches the gate
xcouple_pn outp pgate_n sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ as xcouple_pp
xpgate_p pgate_p pgate_bias vss sky130_fd_pr__res_xhigh_po_0p35 l=35 $ 200 k, pole near 400 kHz
xpgate_n pgate_n pgate_bias vss sky130_fd_pr__res_xhigh_po_0p35 l=35 $ as xpgate_p
xptail_filter ptail vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF holds the pair's sources at the second harmonic

* tail current
* The tail gate filter returns to vreg, so the gate follows vreg ripple and the current does not.
xtail ptail tail_gate vreg vreg sky130_fd_pr__pfet_01v8_lvt w=640 l=1 nf=32 m=4 mult=4 ad=92.8 as=92.8 pd=658.6 ps=658.6 $ 2.3 mA at tt from 128 times xref_mirror, saturated at 0.18 V, L = 1 so the current hardly follows ptail
xtail_r tail_ref tail_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=35 $ 200 k, pole near 50 kHz with xtail_c and the tail's own gate capacitance
xtail_c tail_gate vreg sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 $ 4 pF to vreg, holds the tail's gate-source voltage against ripple

* constant-gm reference
* A weak-inversion pair with a 1:8 ratio sets about 20 uA through xref_r, so the current
* does not follow the thresholds and rises with temperature, as the pair's gm/ID falls.
* The n-diffusion resistor spreads 10 percent over the corners against 15 for poly, which
* keeps the start-up gain at ss and the current at ff, 85 C inside their limits together.
xref_mirror tail_ref tail_ref vreg vreg sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same length as xtail for the 1:128 copy
xref_copy ngate_ref tail_ref vreg vreg sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xref_mirror
xref_unit ngate_ref ngate_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 1 uA/um, weak inversion
xref_wide tail_ref ngate_ref ref_source vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 m=8 mult=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8 units
xref_r ref_source vss vss sky130_fd_pr__res_generic_nd w=1 l=34 $ 4.0 k at tt
* The reference also has a state with no current. About 0.5 uA through xref_start keeps
* it out of that state and raises the current by a few percent.
xref_start vreg ngate_ref vss sky130_fd_pr__res_xhigh_po_0p35 l=350 $ 2 M

* pfet gate bias
* A replica of one pfet at the pair's current density sits about 0.26 V below vreg, so its
* gate voltage puts ptail where the tail keeps that much room at every corner. The gate
* bias is filtered to vss, so at 10 MHz ptail holds still and the tail takes the ripple.
xmargin vreg replica vss sky130_fd_pr__res_high_po_0p35 l=6 $ 0.27 V at 39 uA, tt
xreplica replica_gate replica_gate replica replica sky130_fd_pr__pfet_01v8_lvt w=11.25 l=0.35 ad=3.26 as=3.26 pd=23.08 ps=23.08 $ 1/32 of xcore_pp at 1/32 of its current
xreplica_sink replica_gate ngate_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 m=2 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice xref_unit, 1/64 of the tail current
xpgate_r replica_gate pgate_bias vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5 $ 100 k with xpgate_filter, pole near 800 kHz
xpgate_filter pgate_bias vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF to vss

* varactor bias
* Each group's C-V slope spans about 0.6 V of vtune, and with this core's tank swing one
* group leaves a dip between its neighbours. Three groups, with gate biases 0.5 vreg, vreg
* and 0.92 vdd, keep the gain within about 15 percent from 0.4 V to vdd - 0.4 V. Group B
* follows vdd, as the top of that range does.
xdivider_top vreg bias_a vss sky130_fd_pr__res_xhigh_po_0p35 l=15 $ 0.6 V from 1.2 V, 5 uA with xdivider_bottom
xdivider_bottom bias_a vss vss sky130_fd_pr__res_xhigh_po_0p35 l=15 $ half of vreg
xbias_filter bias_a vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, pole near 1.8 MHz for divider noise
xdivider_b_top vdd bias_b vss sky130_fd_pr__res_xhigh_po_0p35 l=6 $ 0.92 vdd, 1.66 V at tt, about 4 uA with xdivider_b_bottom
xdivider_b_bottom bias_b vss vss sky130_fd_pr__res_xhigh_po_0p35 l=69 $ 69 of 75 um to vss for 0.92 vdd
xbias_b_filter bias_b vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, pole near 2.4 MHz ahead of the gate poles for vdd ripple

* varactors, group A
xcouple_ap outp var_ap sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 $ 4.0 pF, 20x the varactor so vtune moves the gate by only 5 percent
xcouple_an outn var_an sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 $ as xcouple_ap
xvar_ap var_ap vtune vss sky130_fd_pr__cap_var_hvt w=5 l=0.5 vm=15 $ carries the bottom of the range, where the tank is near its highest frequency
xvar_an var_an vtune vss sky130_fd_pr__cap_var_hvt w=5 l=0.5 vm=15 $ as xvar_ap
xgate_ap var_ap bias_a vss sky130_fd_pr__res_xhigh_po_0p35 l=105 $ 600 k, gate pole near 60 kHz, far below the loop bandwidth
xgate_an var_an bias_a vss sky130_fd_pr__res_xhigh_po_0p35 l=105 $ as xgate_ap

* varactors, group C
xcouple_cp outp var_cp sky130_fd_pr__cap_mim_m3_1 w=39.9 l=39.9 $ 3.2 pF, as xcouple_ap
xcouple_cn outn var_cn sky130_fd_pr__cap_mim_m3_1 w=39.9 l=39.9 $ as xcouple_cp
xvar_cp var_cp vtune vss sky130_fd_pr__cap_var_hvt w=5 l=0.5 vm=12 $ fills the middle of the range
xvar_cn var_cn vtune vss sky130_fd_pr__cap_var_hvt w=5 l=0.5 vm=12 $ as xvar_cp
xgate_cp var_cp vreg vss sky130_fd_pr__res_xhigh_po_0p35 l=105 $ as xgate_ap
xgate_cn var_cn vreg vss sky130_fd_pr__res_xhigh_po_0p35 l=105 $ as xgate_ap

* varactors, group B
xcouple_bp outp var_bp sky130_fd_pr__cap_mim_m3_1 w=41.5 l=41.5 $ 3.5 pF, as xcouple_ap
xcouple_bn outn var_bn sky130_fd_pr__cap_mim_m3_1 w=41.5 l=41.5 $ as xcouple_bp
xvar_bp var_bp vtune vss sky130_fd_pr__cap_var_hvt w=5 l=0.5 vm=13 $ carries the top of the range
xvar_bn var_bn vtune vss sky130_fd_pr__cap_var_hvt w=5 l=0.5 vm=13 $ as xvar_bp
xgate_bp var_bp bias_b vss sky130_fd_pr__res_xhigh_po_0p35 l=105 $ as xgate_ap
xgate_bn var_bn bias_b vss sky130_fd_pr__res_xhigh_po_0p35 l=105 $ as xgate_ap

* varactor well
* The varactor model leaves out the junction between its n-well and the substrate, which
* loads vtune. A substrate diode of the common well's estimated size stands in for it.
xwell vss vtune sky130_fd_pr__model__parasitic__diode_ps2dn area=1008 perim=128 $ one well for all 80 varactors, about 28 x 36 um

* fixed tank capacitor
xfixed outp outn sky130_fd_pr__cap_mim_m3_1 w=16.55 l=16.55 $ 0.55 pF across the tank puts band 8 near 2.45 GHz at 0.9 V

* band bank, binary from b0
xbit0 vreg vss b0 outp outn vco_bank_bit cap_w=7.13 sw_w=16 sw_nf=2 $ 0.1 pF a side, 24 MHz a step near 2.44 GHz; switch 48 ohm, Q near 27
xbit1 vreg vss b1 outp outn vco_bank_bit cap_w=14.41 sw_w=32 sw_nf=4 $ twice bit 0 in area and width
xbit2 vreg vss b2 outp outn vco_bank_bit cap_w=28.97 sw_w=64 sw_nf=8 $ four times bit 0
xbit3 vreg vss b3 outp outn vco_bank_bit cap_w=58.09 sw_w=128 sw_nf=16 $ eight times bit 0

* estimated wire loads
cwire_p outp vss 10f $ estimated wire to the coil and buffer
cwire_n outn vss 10f $ estimated wire to the coil and buffer

.ends vco
