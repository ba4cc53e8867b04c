* lo_buffer: two AC-coupled self-biased gain stages a side, then inverters for the LO and the prescaler clock

.subckt lo_buffer vdd vss inp inn lop lon ck

* Both gain stages are AC-coupled and sit at their own trip points, so no trip-point mismatch
* is amplified at DC. Inverters are DC-coupled only after stage 2, where the swing is over
* 1.2 V peak to peak at every corner.

* input coupling
xcp inp gate_p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 75 fF, about five times the stage-1 gate
xcn inn gate_n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ as xcp

* stage 1, self-biased
* lvt on both sides: at ss, -40 C and 1.71 V a regular self-biased stage gains 0.6 at 2.4 GHz,
* an lvt one 1.5 to 2.
xn1p first_p gate_p vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 1 um gains too little into stage 2 at ss, 85 C and 3.5 GHz
xp1p first_p gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ lvt pfet minimum length, 2x nfet
xr1p first_p gate_p vss sky130_fd_pr__res_high_po_0p35 l=80 $ about 75 k, well above the gate reactance after Miller division
xn1n first_n gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xn1p
xp1n first_n gate_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as xp1p
xr1n first_n gate_n vss sky130_fd_pr__res_high_po_0p35 l=80 $ as xr1p

* stage 2, self-biased
xc2p first_p gate2_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, 0.8 of stage 1's swing reaches the gate
xc2n first_n gate2_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as xc2p
xn2p second_p gate2_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the pre-driver and the clock tap
xp2p second_p gate2_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x nfet
xr2p second_p gate2_p vss sky130_fd_pr__res_high_po_0p35 l=80 $ as xr1p
xn2n second_n gate2_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xn2p
xp2n second_n gate2_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xp2p
xr2n second_n gate2_n vss sky130_fd_pr__res_high_po_0p35 l=80 $ as xr2p

* pre-drivers
xn3p third_p second_p vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fanout about 3.5 into the driver
xp3p third_p second_p vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ 2.2x nfet centres the LO duty, 47 to 52 % over the corners
xn3n third_n second_n vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as xn3p
xp3n third_n second_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ as xp3p

* output drivers
xn4p lop third_p vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 150 fF at 1.63 V of 1.71 at 2.4 GHz, ss, -40 C, 8 um costs 0.07 mW for 0.03 V more
xp4p lop third_p vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ 3x nfet
xn4n lon third_n vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ as xn4p
xp4n lon third_n vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ as xp4p

* prescaler clock
* Tapped from second_n, so three inversions keep ck in phase with inp, and off the
* pre-driver, whose edges are too slow at 3.5 GHz and ss.
xnc1 clock_a second_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light tap on stage 2
xpc1 clock_a second_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.5x nfet, between stage 2's trip point at ss, -40 C and at ss, 85 C
xnc2 clock_b clock_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout 2
xpc2 clock_b clock_a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3x nfet
xnc3 ck clock_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ prescaler clock pins, about 30 fF
xpc3 ck clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 3x nfet

* dummy tap, loads second_p as the clock tap loads second_n
xncd clock_dummy second_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xnc1
xpcd clock_dummy second_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as xpc1

.ends lo_buffer
