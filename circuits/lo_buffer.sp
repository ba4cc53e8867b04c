* lo_buffer: AC-coupled self-biased inverter chains for the LO and the prescaler clock

.subckt lo_buffer vdd vss inp inn lop lon ck

* coupling capacitors
xcp inp gate_p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 75 fF, about 4x the stage-1 gate so 0.87 of the swing reaches it
xcn inn gate_n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ as xcp

* self-biased first stage
* Every pfet in the block is 3x its nfet (150 vs 450 uA/um at full gate drive), so all stages share this trip point.
xn1p first_p gate_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ smallest that still gains at 2.84 GHz, ss
xp1p first_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3x nfet
xr1p first_p gate_p vss sky130_fd_pr__res_high_po_0p35 l=80 $ about 75 k, well above the gate reactance after Miller division
xn1n first_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xn1p
xp1n first_n gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xp1p
xr1n first_n gate_n vss sky130_fd_pr__res_high_po_0p35 l=80 $ as xr1p

* second stage
xn2p second_p first_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout 2 from stage 1
xp2p second_p first_p vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 3x nfet
xn2n second_n first_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xn2p
xp2n second_n first_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xp2p

* cross-coupled duty correction
xnxp second_n second_p vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ a sixth of stage 2, pulls the pair into antiphase without latching
xpxp second_n second_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3x nfet
xnxn second_p second_n vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as xnxp
xpxn second_p second_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpxp

* output drivers
* Each side inverts three times, so lop is driven from the inn chain and lon from the inp chain.
xn3p lon second_p vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 150 fF at fanout 5, rail to rail at 2.84 GHz, tt
xp3p lon second_p vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 3x nfet
xn3n lop second_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xn3p
xp3n lop second_n vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as xp3p

* prescaler clock chain
xnc1 clock_a first_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light tap on stage 1
xpc1 clock_a first_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3x nfet
xnc2 clock_b clock_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout 2
xpc2 clock_b clock_a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3x nfet
xnc3 ck clock_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ prescaler clock pins, about 25 fF at fanout 2
xpc3 ck clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 3x nfet

* dummy tap on the n side
* It loads first_n exactly as the clock tap loads first_p, to keep the two chains matched.
xncd clock_dummy first_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xnc1
xpcd clock_dummy first_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xpc1

.ends lo_buffer
