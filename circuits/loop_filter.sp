* loop_filter: third-order passive filter, varactors as C3, preset gate
.subckt loop_filter cp vtune vss vdd pre

* zero and poles
xc1 cp vss sky130_fd_pr__cap_mim_m3_1 w=19.8 l=19.8   $ C1 0.8 pF shunt, F1 value
xr2 cp mid vss sky130_fd_pr__res_high_po w=0.35 l=13.1  $ R2 14 k, same type as the pump's vbg/R branch
xc2 mid vss sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 m=20 mult=20   $ C2 30 pF in 20 units of 1.5 pF
xr3 cp vtune vss sky130_fd_pr__res_high_po w=1.41 l=3.1  $ R3 1 k with its two heads; varactors and wiring are C3

* preset divider, on only while pre is high
xrtop vdd half vss sky130_fd_pr__res_high_po w=0.35 l=90   $ 90 k each side, 10 uA while presetting
xrbot half foot vss sky130_fd_pr__res_high_po w=0.35 l=90
xfoot foot pre vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ divider off when idle

* transmission gate to vtune
xinvp preb pre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn preb pre vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtgn half pre vtune vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ long channel keeps off-leakage on vtune near 1 pA
xtgp half preb vtune vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends loop_filter
