* bias: vbg loop response and step, run through model/rundeck.py
.include header.spice
.include cells.spice

vsupply supply 0 {vdd}
vbg_source vbg_ideal 0 dc {vbg} ac 1 pulse({vbg} {vbg+0.01} 1u 1n 1n 2u 4u)
rbg vbg_ideal vbg_pin 1k
xbias supply 0 supply vbg_pin ibn ibp icp idtc bias

* consumer loads
xload_ibn ibn ibn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=8 mult=8
xload_ibp ibp ibp supply supply sky130_fd_pr__pfet_01v8 w=2 l=1
xload_icp icp icp supply supply sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 mult=4
xload_idtc idtc idtc supply supply sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 mult=4

.control
set num_threads=1
option method=gear
op
ac dec 20 1k 1g
let gain_db = vdb(xbias.sense)
meas ac peak_db max gain_db
meas ac f3db_hz when gain_db=-3 fall=1
print peak_db f3db_hz
tran 2n 4u
meas tran sense_low find v(xbias.sense) at=0.99u
meas tran sense_high max v(xbias.sense) from=1u to=2.9u
meas tran sense_final find v(xbias.sense) at=2.9u
let overshoot_pct = 100*(sense_high - sense_final)/(sense_final - sense_low)
print overshoot_pct
.endc
.end
