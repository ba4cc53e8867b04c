* dtc unit cell, switches and first-stage trip point, tt 27 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option num_threads=1

* cell with its bit switch off and on, top plate at 0.5 V
vtop_off top_off 0 dc 0.5 ac 1
xm_off top_off plate_off sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs_off plate_off 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr_off plate_off 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
vgate gate 0 1.8
vtop_on top_on 0 dc 0.5 ac 1
xm_on top_on plate_on sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs_on plate_on gate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr_on plate_on 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* on-resistance of the bit switch and the hold switch at 10 mV
vbit bit 0 0.01
xbit bit gate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.2
vhold hold 0 0.01
xhold hold gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15

* first threshold stage, unloaded
vramp ramp 0 0.9
xn1 sense1 ramp 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15
xp1 sense1 ramp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
vsup vdd 0 1.8

.control
set num_threads=1
op
let r_bit = 0.01 / abs(i(vbit))
let r_hold = 0.01 / abs(i(vhold))
echo "r_bit_ohm = $&r_bit" > build/tables/dtc_cell.txt
echo "r_hold_ohm = $&r_hold" >> build/tables/dtc_cell.txt

ac lin 1 100meg 100meg
let c_off = abs(i(vtop_off)) / (2 * pi * 100e6) * 1e15
let c_on = abs(i(vtop_on)) / (2 * pi * 100e6) * 1e15
echo "c_off_ff = $&c_off" >> build/tables/dtc_cell.txt
echo "c_on_ff = $&c_on" >> build/tables/dtc_cell.txt

dc vramp 0.5 1.2 0.002
meas dc trip when v(sense1)=v(ramp)
echo "trip_v = $&trip" >> build/tables/dtc_cell.txt
.endc
.end
