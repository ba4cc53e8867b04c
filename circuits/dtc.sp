* dtc: variable-slope digital-to-time converter, 10-bit binary MIM bank on a current-charged ramp

.subckt dtc vdd vss in c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 iref out

* ramp current, 10 x iref
* lvt at l = 1 keeps the mirror saturated with 0.48 V across it at ss (src sits at 1.23 V)
xpref iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpsrc src iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* current steering
* Both switches are regular pfets with the body at vdd, so at 200 uA they sit in saturation with
* src at 1.26 V. The feed switch then acts as a cascode up to the trip point, and src does not
* move when the current changes path.
xpfeed ramp feed_b src vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdump vss feed src vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The current feeds the ramp at all times except between out rising and in falling. While in is
* low it flows through the hold switch, so the ramp starts from a settled state.
xnfa feed in feedn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnfb feedn out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfa feed in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfb feed out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnfi feed_b feed vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpfi feed_b feed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* plate clear
* clear drives 93 plate switches (39 um of gate), 46 ps fall at tt
xncl clear in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcl clear in vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ramp hold
* hold is released four gate delays (140 ps) after clear. Releasing the plates kicks the ramp by
* up to 40 mV, and the hold switch must pull it back before the ramp starts, otherwise the start
* voltage depends on the code.
xnh1 hold1 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xph1 hold1 clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnh2 hold2 hold1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xph2 hold2 hold1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnh3 hold3 hold2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xph3 hold3 hold2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnh4 hold hold3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph4 hold hold3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 190 ohm, a 60 ps time constant with the full bank on
xnhold ramp hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* unit cell
* Every bit is built from one cell: a 1.6 x 1.6 um MIM (6.1 fF at tt), a bit switch and a plate
* clear switch. A cell adds 5.4 fF when its bit is set. The bit switch is 0.42/0.3 on purpose:
* its 22 ps plate time constant (3.6 kohm) bends the curve the opposite way to the threshold
* stage. With l = 0.4 tt bows 0.8 ps but ss bows 4.0 ps, because the switch slows faster than
* the stage.

* c5 to c9, 1 to 16 cells with their top plates on the ramp
xm5 ramp plate5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=1
xs5 plate5 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr5 plate5 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm6 ramp plate6 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=2
xs6 plate6 c6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr6 plate6 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm7 ramp plate7 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=4
xs7 plate7 c7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr7 plate7 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm8 ramp plate8 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=8
xs8 plate8 c8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr8 plate8 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm9 ramp plate9 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=16
xs9 plate9 c9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr9 plate9 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42

* c0 to c4, groups of n = 32 to 2 cells with shared plates
* One cell of each group faces the ramp and the other n - 1 face vss, so the group weighs 1/n
* of a cell, including the switch parasitics, at every corner.
xm0 ramp plate0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=1
xg0 vss plate0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=31
xs0 plate0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 m=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr0 plate0 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm1 ramp plate1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=1
xg1 vss plate1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=15
xs1 plate1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr1 plate1 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm2 ramp plate2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=1
xg2 vss plate2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=7
xs2 plate2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr2 plate2 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm3 ramp plate3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=1
xg3 vss plate3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=3
xs3 plate3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr3 plate3 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm4 ramp plate4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=1
xg4 vss plate4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=1
xs4 plate4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr4 plate4 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* threshold stage
* trips at 0.85 V, and alone bows 1.7 ps over the ramp capacitance range at 200 uA
xn1 sense1 ramp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1 sense1 ramp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* light load on sense1 keeps the first stage fast
xn2 sense2 sense1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2 sense2 sense1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn3 sense3 sense2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 sense3 sense2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives a flop clock pin, 5 fF of wire and the feed gate
xn4 out sense3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4 out sense3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends dtc
