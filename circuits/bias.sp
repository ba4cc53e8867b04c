* bias: constant-gm core and vbg/R reference currents
.subckt bias vdd vss en vbg ibn ibp icp idtc

* enable
xinv_p disable en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ drives switch gates only
xinv_n disable en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}  $ drives switch gates only
xoff_pgate pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}  $ minimum, static when off
xoff_ngate ngate disable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}  $ minimum, static when off
xoff_amp amp_out en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}  $ minimum, static when off
xoff_mgate mgate disable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}  $ minimum, static when off

* start-up
* The pull-up is two L=10 devices in series because a single L=20 pfet_01v8
* fails the BSIM4 parameter check at ss.
xkick_up1 kick_stack disable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ 0.55 uA pull-up
xkick_up2 kick disable kick_stack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  $ 0.55 uA pull-up
xkick_sense kick ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}  $ sinks about 9x the pull-up once the core runs
xkick_clear kick disable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}  $ minimum
xkick pgate kick ngate vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ microamps into both core diodes while kick is high

* constant-gm core
xcore_n1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}  $ gm/ID 17 at 5 uA, near weak inversion
xcore_n2 pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=4 mult=4 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}  $ K = 4
xcore_r degen vss vss sky130_fd_pr__res_high_po_0p35 l=11.1  $ 12 k sets 5 uA a branch
xcore_p1 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}  $ gm/ID 6, |vgs| 0.78 V leaves headroom at 1.71 V
xcore_p2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}  $ as xcore_p1

* cascode bias
xpcas_feed pcas ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}  $ half a core unit, 2.3 uA
xpcas_diode pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=4 ad={0.6*0.29} as={0.6*0.29} pd={2*(0.6+0.29)} ps={2*(0.6+0.29)}  $ |vgs| 1.2 V puts ibn_mid 0.5 V below vdd
xncas_feed ncas pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}  $ half a core unit, 2.7 uA
xncas_diode ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=4 ad={0.6*0.29} as={0.6*0.29} pd={2*(0.6+0.29)} ps={2*(0.6+0.29)}  $ 0.97 V holds the mirror drains near 0.3 V

* ibn and ibp
xibn_p ibn_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 mult=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}  $ two core units, 10 uA
xibn_c ibn pcas ibn_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=2 mult=2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}  $ gm/ID 12, L=1 for output resistance
xibp_n ibp_mid ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=2 mult=2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}  $ two core units, 10 uA
xibp_c ibp ncas ibp_mid vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=2 mult=2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}  $ gm/ID 21

* vbg amplifier
xamp_tail tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}  $ one core unit, 5 uA
xamp_inp amp_out vbg tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}  $ gm/ID 14, 2.5 mV offset sigma
xamp_inn amp_diode sense tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}  $ as xamp_inp
xamp_ld1 amp_diode amp_diode load_foot vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}  $ gm/ID 13, L=4 for gain
xamp_ld2 amp_out amp_diode load_foot vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}  $ as xamp_ld1
* The loads are switched off at their foot when disabled, because amp_out is
* then held at vdd and would otherwise feed the loads through the pair.
xamp_foot load_foot en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}  $ 2 mV drop at 5 uA
xamp_cc vdd amp_out sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF dominant pole, no peaking at any corner

* vbg/R branch
xpass sense amp_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=8 m=4 mult=4 ad={2.8*0.29} as={2.8*0.29} pd={2*(2.8+0.29)} ps={2*(2.8+0.29)}  $ gm/ID 3.6 for matching, gate 0.53 to 0.86 V over corners
xr1 sense rmid1 vss sky130_fd_pr__res_high_po_0p35 l=13.1  $ 14 k unit of the filter's R2
xr2 rmid1 rmid2 vss sky130_fd_pr__res_high_po_0p35 l=13.1  $ 14 k unit
xr3 rmid2 vss vss sky130_fd_pr__res_high_po_0p35 l=13.1  $ 14 k unit
xcopy mgate amp_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=8 m=4 mult=4 ad={2.8*0.29} as={2.8*0.29} pd={2*(2.8+0.29)} ps={2*(2.8+0.29)}  $ as xpass, vds within 0.06 V of it

* icp and idtc mirror
xmref_c mgate ncas mref_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=5 mult=5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}  $ gm/ID 20
xmref_n mref_mid mgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=5 mult=5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}  $ gm/ID 16 at 2.9 uA a unit
xicp_n icp_mid mgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=7 mult=7 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}  $ 7 units, 20 uA
xicp_c icp ncas icp_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=7 mult=7 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}  $ gm/ID 20
xidtc_n idtc_mid mgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=7 mult=7 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}  $ 7 units, 20 uA
xidtc_c idtc ncas idtc_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=7 mult=7 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}  $ gm/ID 20

* estimated wire loads
cwire_pgate pgate vss 5f
cwire_ngate ngate vss 5f
cwire_mgate mgate vss 5f
cwire_amp amp_out vss 3f
cwire_sense sense vss 3f

.ends bias
