* ldo: PMOS-pass regulator for the oscillator supply, vreg = 2 vbg
.subckt ldo vdd vss vbg ib en vreg

* bias mirror
xbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 8 units of 1.25 uA take the 10 uA from ib, gm/ID 12 at L = 2 for matching
xtail tail_sw ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ one unit, 1.25 uA keeps the amplifier gm near 17 uS
xtail_on tail en tail_sw vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ under 1 mV drop at 1.25 uA

* error amplifier
* The pair runs in weak inversion because vbg is only 0.588 V at ss. A narrower pair
* leaves the tail device in triode at -40 C and starves the amplifier.
xin_fb mirror fb tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ vgs 0.47 V at ss -40 C, 0.12 V left for the tail
xin_ref gate vbg tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload_d mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ L = 2 for gm/gds near 650, mirror node near the gate level
xload_o gate mirror vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* start-up pull-down, proportional
xboost_tail boost_b ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 40 uA while vreg is below about 0.85 V
xboost_on boost_a en boost_b vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xboost_kick boost_tail kick boost_a vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xboost_tap vdd tap boost_tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ wide lvt so the pair still steers 40 uA at vbg 0.588 V
xboost_ref gate vbg boost_tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* start-up detector, 0.6 vreg against vbg
* The detector compares the 0.6 vreg tap with vbg, so its trip does not move with vdd. An inverter
* on vreg against vdd came back on at 85 C once vdd - vreg passed a pfet threshold.
xdet_tail det_sw ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ about 0.5 uA, the detector's only standing current
xdet_on det_tail en det_sw vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdet_tap det_mirror mid_1 det_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ lvt in weak inversion, as the amplifier pair, for vbg 0.588 V at -40 C
xdet_ref ready vbg det_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 4 units against 1 move the trip above vbg, to vreg about 1.1 V
xdet_load_d det_mirror det_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdet_load_o ready det_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xready_off ready en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ holds ready high while disabled, so the inverter draws nothing
xkick_p kick ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick_n kick ready vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up pull-down, fast, until the pass device conducts
xrep live gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 1/75 of the pass device, trips at 94 uA of pass current
xlive_sink live ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ one bias unit, the only standing current of this path
xdead_p dead live vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdead_n dead live vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfast gate dead fast_a vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ takes the gate from vdd to the pass threshold in 0.15 us
xfast_on fast_a en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pass device and off switch
xpass vreg gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=600 mult=600 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 3000/1: 4 mA at vsg 1.15 V, vdsat 0.22 V, gds 0.3 mS at ss 85 C
xoff gate en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* feedback divider, taps at 0.7 and 0.6 vreg for the start-up pair and its detector
xr_top1 vreg top_1 vss sky130_fd_pr__res_high_po_0p35 l=10   $ ten 10.9 k units, 11 uA at tt
xr_top2 top_1 top_2 vss sky130_fd_pr__res_high_po_0p35 l=10
xr_top3 top_2 tap vss sky130_fd_pr__res_high_po_0p35 l=10
xr_mid1 tap mid_1 vss sky130_fd_pr__res_high_po_0p35 l=10
xr_mid2 mid_1 fb vss sky130_fd_pr__res_high_po_0p35 l=10
xr_bot1 fb bot_1 vss sky130_fd_pr__res_high_po_0p35 l=10
xr_bot2 bot_1 bot_2 vss sky130_fd_pr__res_high_po_0p35 l=10
xr_bot3 bot_2 bot_3 vss sky130_fd_pr__res_high_po_0p35 l=10
xr_bot4 bot_3 bot_4 vss sky130_fd_pr__res_high_po_0p35 l=10
xr_bot5 bot_4 vss vss sky130_fd_pr__res_high_po_0p35 l=10
xcff vreg fb sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6   $ 2 pF across the upper half, zero near 1.5 MHz lifts the light-load margin by about 4 deg

* compensation and output capacitors
* The gate capacitor returns to vdd, not vss, so the gate follows supply ripple above the loop bandwidth.
xcgate gate vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=100 mult=100   $ 80 pF, dominant pole; halves the loop gain, and so the amplifier noise, at 1 MHz
xcout vreg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=240 mult=240   $ 304 pF at tt, 268 pF at the low cap corner; sets the ripple gain at 10 MHz
.ends ldo
