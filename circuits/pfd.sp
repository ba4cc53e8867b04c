* Tri-state phase-frequency detector with sign arbiter

.subckt pfd vdd vss ref div hold up upb dn dnb sign

* state flops
* dfrtp_1: smallest Q load on the mutex inputs, clock to Q 240 ps
xflopup ref vdd resetb vss vss vdd vdd upstate sky130_fd_sc_hd__dfrtp_1
xflopdn div vdd resetb vss vss vdd vdd dnstate sky130_fd_sc_hd__dfrtp_1

* reset
* The pulse ends one inversion after resetb falls, because the states are
* gated with resetb below. Kit gates alone made it 297 ps at ss and 182 ps at
* ff, as every stage follows the NMOS corner. Here most of the pulse is the
* rise of bothlate through a single core PFET of 1 um by 0.15 um, whose
* drive moves least over the corners (ss/tt 1.15, ff/tt 1.0). The fall of
* bothlate through the 0.42 um NMOS keeps resetb low for 290 to 530 ps, so
* the flop masters have cleared before it lets go.
* a21oi pair with swapped pins keeps the upstate and dnstate loads equal, and
* hold clears both flops and both gated states, so the pump stays on dump
xresetup upstate dnstate hold vss vss vdd vdd bothb sky130_fd_sc_hd__a21oi_1
xresetdn dnstate upstate hold vss vss vdd vdd bothb sky130_fd_sc_hd__a21oi_1
xdelayp bothlate bothb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelayn bothlate bothb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* gate capacitor, 0.8 by 0.8 um: centres the pulse between its limits at ss and ff
xdelaycap vss bothlate vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.8 ad=0.23 as=0.23 pd=2.18 ps=2.18
* inv_4: sharp resetb into two RESET_B pins and both gates
xresetdrv bothlate vss vss vdd vdd resetb sky130_fd_sc_hd__inv_4

* gated states and complement pairs
* nand2_2 and inv_2: 40 ps edges into the pass gates and drivers
xupgate upstate resetb vss vss vdd vdd upinv sky130_fd_sc_hd__nand2_2
xupinv1 upinv vss vss vdd vdd uptrue sky130_fd_sc_hd__inv_2
* pass gate sized to match one inv_2 delay into a 5 fF driver gate
xuppassn upinv vdd upcomp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=1.84 ps=1.84
xuppassp upinv vss upcomp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=2.68 ps=2.68
xdngate dnstate resetb vss vss vdd vdd dninv sky130_fd_sc_hd__nand2_2
xdninv1 dninv vss vss vdd vdd dntrue sky130_fd_sc_hd__inv_2
xdnpassn dninv vdd dncomp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=1.84 ps=1.84
xdnpassp dninv vss dncomp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=2.68 ps=2.68

* skewed switch drivers
* The pump's PMOS switches get a fast fall and a slow rise, its NMOS switches
* a fast rise and a slow fall. Each pair then crosses where both switches
* conduct, so the idle source or sink never pulls its drain node off out.
* The weak devices (1.4 um PMOS, 0.5 um NMOS) were trimmed so that the up and
* down charge balance at zero skew at tt (within 0.1 fC).
* up side: 2 um NMOS falls 40 fF of switch gate in 30 ps, 1.4 um PMOS rises in 90 ps
xupbn upb uptrue vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xupbp upb uptrue vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
xupn up upcomp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xupp up upcomp vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
* down side: 4 um PMOS rises 25 fF in 30 ps, 0.5 um NMOS falls in 100 ps
xdnp dn dncomp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdnn dn dncomp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xdnbp dnb dntrue vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdnbn dnb dntrue vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* mutex on the rising state edges
* nand2_1: least load on the states, resolves in under 100 ps
xmutexup upstate grantdn vss vss vdd vdd grantup sky130_fd_sc_hd__nand2_1
xmutexdn dnstate grantup vss vss vdd vdd grantdn sky130_fd_sc_hd__nand2_1

* sign latch
* The inverters keep the latch off the grant nodes. Driven straight from the
* grants, the latch input capacitance follows the stored sign and gave the
* mutex about 4 ps of hysteresis.
xwinup grantup vss vss vdd vdd winup sky130_fd_sc_hd__inv_1
xwindn grantdn vss vss vdd vdd windn sky130_fd_sc_hd__inv_1
xlatchup windn signn vss vss vdd vdd signq sky130_fd_sc_hd__nor2_1
xlatchdn winup signq vss vss vdd vdd signn sky130_fd_sc_hd__nor2_1
* buf_2 drives the logic flop and its wire
xsignbuf signq vss vss vdd vdd sign sky130_fd_sc_hd__buf_2
* dummy buffer loads signn like sign loads signq
xsigndummy signn vss vss vdd vdd signdummy sky130_fd_sc_hd__buf_2
.ends pfd
