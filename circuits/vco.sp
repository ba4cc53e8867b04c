* vco: complementary cross-coupled LC oscillator with a 4-bit MIM bank and hvt varactors

* One bank bit: a MIM on each side and a series nfet switch between them. The bias
* resistors go to the inverted bit, so an open switch sits at vreg with its junctions
* reverse biased and a closed one has vdd on its gate against 0 V.
.subckt vco_bank_bit vreg vss b outp outn cap_w=7.13 cap_l=6.95 sw_w=16 sw_nf=2

* bit inverter on vreg
xinv_n bit_n b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives only the bias resistors
xinv_p bit_n b vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off with vdd on its gate against vreg

* capacitors and switch
xcap_p outp switch_p sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_l}
xcap_n outn switch_n sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_l}
xswitch switch_p b switch_n vss sky130_fd_pr__nfet_01v8 w={sw_w} l=0.15 nf={sw_nf} ad={0.145*sw_w} as={0.145*sw_w} pd={sw_w+0.58*sw_nf} ps={sw_w+0.58*sw_nf}

* switch bias
xbias_p switch_p bit_n vss sky130_fd_pr__res_xhigh_po_0p35 l=5
xbias_n switch_n bit_n vss sky130_fd_pr__res_xhigh_po_0p35 l=5

.ends vco_bank_bit


.subckt vco vdd vreg vss vtune b0 b1 b2 b3 outp outn

* cross-coupled pairs
xcore_np outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=40 ad=58 as=58 pd=423.2 ps=423.2 $ lvt near gm/ID 20, 1.5 mA at rest gives start-up margin 2.2 or more at ss
xcore_nn outn outp tail vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=40 ad=58 as=58 pd=423.2 ps=423.2 $ as xcore_np
xcore_pp outp outn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 nf=40 ad=58 as=58 pd=423.2 ps=423.2 $ lvt at its minimum length, as wide as the nfet for an output common mode near 0.71 V
xcore_pn outn outp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 nf=40 ad=58 as=58 pd=423.2 ps=423.2 $ as xcore_pp

* tail
xtail_a tail vss vss sky130_fd_pr__res_high_po_5p73 l=1.65 $ 166 ohm, two in parallel hold vreg current to 2.5 to 3.5 mA over the corners
xtail_b tail vss vss sky130_fd_pr__res_high_po_5p73 l=1.65 $ as xtail_a
xtail_c tail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, under 20 ohm at the second harmonic

* varactor bias
* Group A is biased from vreg and group B from vdd, 0.8 V apart, so that their C-V slopes
* together cover the vtune range. Group B follows vdd, as the top of that range does.
xdivider_top vreg bias_a vss sky130_fd_pr__res_xhigh_po_0p35 l=11 $ 0.76 V from 1.2 V, 5 uA with xdivider_bottom
xdivider_bottom bias_a vss vss sky130_fd_pr__res_xhigh_po_0p35 l=19 $ 19 of 30 um to vss for 0.63 vreg
xbias_filter bias_a vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, pole near 1.7 MHz for divider noise
xdivider_b_top vdd bias_b vss sky130_fd_pr__res_xhigh_po_0p35 l=8 $ 0.88 vdd, 1.59 V at tt, 4 uA with xdivider_b_bottom
xdivider_b_bottom bias_b vss vss sky130_fd_pr__res_xhigh_po_0p35 l=59 $ 59 of 67 um to vss for 0.88 vdd
xbias_b_filter bias_b vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, pole near 1.7 MHz ahead of the gate poles for vdd ripple

* varactors, group A
xcouple_ap outp var_ap sky130_fd_pr__cap_mim_m3_1 w=50.2 l=50.2 $ 5.1 pF, 20x the varactor so vtune moves the gate by only 5 percent
xcouple_an outn var_an sky130_fd_pr__cap_mim_m3_1 w=50.2 l=50.2 $ as xcouple_ap
xvar_ap var_ap vtune vss sky130_fd_pr__cap_var_hvt w=5 l=0.5 vm=19 $ with group B, 80 MHz/V near 2.44 GHz from 0.4 V to vdd - 0.4 V
xvar_an var_an vtune vss sky130_fd_pr__cap_var_hvt w=5 l=0.5 vm=19 $ as xvar_ap
xgate_ap var_ap bias_a vss sky130_fd_pr__res_xhigh_po_0p35 l=105 $ 600 k, gate pole near 50 kHz, far below the loop bandwidth
xgate_an var_an bias_a vss sky130_fd_pr__res_xhigh_po_0p35 l=105 $ as xgate_ap

* varactors, group B
xcouple_bp outp var_bp sky130_fd_pr__cap_mim_m3_1 w=51.5 l=51.5 $ 5.3 pF, as xcouple_ap
xcouple_bn outn var_bn sky130_fd_pr__cap_mim_m3_1 w=51.5 l=51.5 $ as xcouple_bp
xvar_bp var_bp vtune vss sky130_fd_pr__cap_var_hvt w=5 l=0.5 vm=20 $ slightly more than group A, lifts the top of the range at ss
xvar_bn var_bn vtune vss sky130_fd_pr__cap_var_hvt w=5 l=0.5 vm=20 $ as xvar_bp
xgate_bp var_bp bias_b vss sky130_fd_pr__res_xhigh_po_0p35 l=105 $ as xgate_ap
xgate_bn var_bn bias_b vss sky130_fd_pr__res_xhigh_po_0p35 l=105 $ as xgate_ap

* varactor well
* The varactor model leaves out the junction between its n-well and the substrate, which
* loads vtune. A substrate diode of the common well's estimated size stands in for it.
xwell vss vtune sky130_fd_pr__model__parasitic__diode_ps2dn area=1008 perim=128 $ one well for all 78 varactors, about 28 x 36 um

* fixed tank capacitor
xfixed outp outn sky130_fd_pr__cap_mim_m3_1 w=14.24 l=14.24 $ 0.41 pF across the tank puts band 8 near 2.45 GHz at 0.9 V

* band bank, binary from b0
xbit0 vreg vss b0 outp outn vco_bank_bit cap_w=7.13 sw_w=16 sw_nf=2 $ 0.1 pF a side, 24 MHz a step near 2.44 GHz; switch 48 ohm, Q near 27
xbit1 vreg vss b1 outp outn vco_bank_bit cap_w=14.41 sw_w=32 sw_nf=4 $ twice bit 0 in area and width
xbit2 vreg vss b2 outp outn vco_bank_bit cap_w=28.97 sw_w=64 sw_nf=8 $ four times bit 0
xbit3 vreg vss b3 outp outn vco_bank_bit cap_w=58.09 sw_w=128 sw_nf=16 $ eight times bit 0

* estimated wire loads
cwire_p outp vss 10f $ estimated wire to the coil and buffer
cwire_n outn vss 10f $ estimated wire to the coil and buffer

.ends vco
