* dtc threshold stage: delay from an ideal 200 uA ramp versus ramp capacitance, tt 27 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option num_threads=1
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt threshold vdd ramp out
xn1 sense1 ramp 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1 sense1 ramp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn2 sense2 sense1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp2 sense2 sense1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn3 sense3 sense2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp3 sense3 sense2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn4 out sense3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xp4 out sense3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
.ends

vsup vdd 0 1.8

* one ramp per capacitance, current starts at 1 ns
icharge0 vdd ramp0 pwl(0 0 1n 0 1.001n 200u)
cramp0 ramp0 0 90f
xstage0 vdd ramp0 out0 threshold
xload0 out0 vdd vdd 0 0 vdd vdd q0 sky130_fd_sc_hd__dfrtp_1
cwire0 out0 0 5f $ estimated wire load
icharge1 vdd ramp1 pwl(0 0 1n 0 1.001n 200u)
cramp1 ramp1 0 112.5f
xstage1 vdd ramp1 out1 threshold
xload1 out1 vdd vdd 0 0 vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
cwire1 out1 0 5f $ estimated wire load
icharge2 vdd ramp2 pwl(0 0 1n 0 1.001n 200u)
cramp2 ramp2 0 135f
xstage2 vdd ramp2 out2 threshold
xload2 out2 vdd vdd 0 0 vdd vdd q2 sky130_fd_sc_hd__dfrtp_1
cwire2 out2 0 5f $ estimated wire load
icharge3 vdd ramp3 pwl(0 0 1n 0 1.001n 200u)
cramp3 ramp3 0 157.5f
xstage3 vdd ramp3 out3 threshold
xload3 out3 vdd vdd 0 0 vdd vdd q3 sky130_fd_sc_hd__dfrtp_1
cwire3 out3 0 5f $ estimated wire load
icharge4 vdd ramp4 pwl(0 0 1n 0 1.001n 200u)
cramp4 ramp4 0 180f
xstage4 vdd ramp4 out4 threshold
xload4 out4 vdd vdd 0 0 vdd vdd q4 sky130_fd_sc_hd__dfrtp_1
cwire4 out4 0 5f $ estimated wire load
icharge5 vdd ramp5 pwl(0 0 1n 0 1.001n 200u)
cramp5 ramp5 0 202.5f
xstage5 vdd ramp5 out5 threshold
xload5 out5 vdd vdd 0 0 vdd vdd q5 sky130_fd_sc_hd__dfrtp_1
cwire5 out5 0 5f $ estimated wire load
icharge6 vdd ramp6 pwl(0 0 1n 0 1.001n 200u)
cramp6 ramp6 0 225f
xstage6 vdd ramp6 out6 threshold
xload6 out6 vdd vdd 0 0 vdd vdd q6 sky130_fd_sc_hd__dfrtp_1
cwire6 out6 0 5f $ estimated wire load
icharge7 vdd ramp7 pwl(0 0 1n 0 1.001n 200u)
cramp7 ramp7 0 247.5f
xstage7 vdd ramp7 out7 threshold
xload7 out7 vdd vdd 0 0 vdd vdd q7 sky130_fd_sc_hd__dfrtp_1
cwire7 out7 0 5f $ estimated wire load
icharge8 vdd ramp8 pwl(0 0 1n 0 1.001n 200u)
cramp8 ramp8 0 270f
xstage8 vdd ramp8 out8 threshold
xload8 out8 vdd vdd 0 0 vdd vdd q8 sky130_fd_sc_hd__dfrtp_1
cwire8 out8 0 5f $ estimated wire load

.options method=trap
.control
set num_threads=1
tran 1p 4n
let caps = vector(9)
let ramp_ps = vector(9)
let out_ps = vector(9)
meas tran tr0 when v(ramp0)=0.848 rise=1
meas tran to0 when v(out0)=0.9 rise=1
let caps[0] = 90
let ramp_ps[0] = (tr0 - 1n) * 1e12
let out_ps[0] = (to0 - 1n) * 1e12
meas tran tr1 when v(ramp1)=0.848 rise=1
meas tran to1 when v(out1)=0.9 rise=1
let caps[1] = 112.5
let ramp_ps[1] = (tr1 - 1n) * 1e12
let out_ps[1] = (to1 - 1n) * 1e12
meas tran tr2 when v(ramp2)=0.848 rise=1
meas tran to2 when v(out2)=0.9 rise=1
let caps[2] = 135
let ramp_ps[2] = (tr2 - 1n) * 1e12
let out_ps[2] = (to2 - 1n) * 1e12
meas tran tr3 when v(ramp3)=0.848 rise=1
meas tran to3 when v(out3)=0.9 rise=1
let caps[3] = 157.5
let ramp_ps[3] = (tr3 - 1n) * 1e12
let out_ps[3] = (to3 - 1n) * 1e12
meas tran tr4 when v(ramp4)=0.848 rise=1
meas tran to4 when v(out4)=0.9 rise=1
let caps[4] = 180
let ramp_ps[4] = (tr4 - 1n) * 1e12
let out_ps[4] = (to4 - 1n) * 1e12
meas tran tr5 when v(ramp5)=0.848 rise=1
meas tran to5 when v(out5)=0.9 rise=1
let caps[5] = 202.5
let ramp_ps[5] = (tr5 - 1n) * 1e12
let out_ps[5] = (to5 - 1n) * 1e12
meas tran tr6 when v(ramp6)=0.848 rise=1
meas tran to6 when v(out6)=0.9 rise=1
let caps[6] = 225
let ramp_ps[6] = (tr6 - 1n) * 1e12
let out_ps[6] = (to6 - 1n) * 1e12
meas tran tr7 when v(ramp7)=0.848 rise=1
meas tran to7 when v(out7)=0.9 rise=1
let caps[7] = 247.5
let ramp_ps[7] = (tr7 - 1n) * 1e12
let out_ps[7] = (to7 - 1n) * 1e12
meas tran tr8 when v(ramp8)=0.848 rise=1
meas tran to8 when v(out8)=0.9 rise=1
let caps[8] = 270
let ramp_ps[8] = (tr8 - 1n) * 1e12
let out_ps[8] = (to8 - 1n) * 1e12
let mx = mean(caps)
let my = mean(out_ps)
let slope = mean((caps - mx) * (out_ps - my)) / mean((caps - mx) * (caps - mx))
let bow = vecmax(abs(out_ps - my - slope * (caps - mx)))
echo "stage_bow_ps = $&bow"
echo "* cap_ff ramp_at_trip_ps out_ps" > build/tables/dtc_threshold.txt
let k = 0
while k < 9
  let c = caps[k]
  let r = ramp_ps[k]
  let o = out_ps[k]
  echo "$&c $&r $&o" >> build/tables/dtc_threshold.txt
  let k = k + 1
end
.endc
.end
