pump dump offset and matching-loop step response with out held
.include header.spice
.include cells.spice
.option num_threads=1

vsupply vdd 0 {vdd}
vcodehigh codehigh 0 {vdd}
vcodelow codelow 0 0
xbufup codelow 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
xinvup codelow 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xbufdn codelow 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2
xinvdn codelow 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2
xbuft0 codelow 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
xbuft1 codelow 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
xbuft2 codehigh 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
xbufo0 codelow 0 0 vdd vdd o0 sky130_fd_sc_hd__buf_2
xbufo1 codelow 0 0 vdd vdd o1 sky130_fd_sc_hd__buf_2
xbufo2 codelow 0 0 vdd vdd o2 sky130_fd_sc_hd__buf_2
xbufo3 codelow 0 0 vdd vdd o3 sky130_fd_sc_hd__buf_2
xbufo4 codehigh 0 0 vdd vdd o4 sky130_fd_sc_hd__buf_2

* out held, with a 20 mV step at 50 ns for the settling
vforce out 0 pwl(0 0.9 50n 0.9 50.1n 0.92)
xpump vdd 0 up upb dn dnb iref t0 t1 t2 o0 o1 o2 o3 o4 out pump
irefsink iref 0 20u

.control
set num_threads=1

* offsets at three out levels
op
let highnow = v(vdd) - 0.4
set vhigh = $&highnow
set levelnames = ( lo mid hi )
set index = 1
foreach vout 0.4 0.9 $vhigh
  set level = $levelnames[$index]
  alter @vforce[pwl] = [ 0 $vout 1 $vout ]
  op
  let dumpoffset = (v(xpump.dump) - $vout) * 1e3
  echo "dump_offset_mv_{$level} = $&dumpoffset"
  let index = $index + 1
  set index = $&index
end

* step at 0.9 V
alter @vforce[pwl] = [ 0 0.9 50n 0.9 50.1n 0.92 ]
tran 0.1n 600n
meas tran dumppeak max v(xpump.dump) from=50n to=600n
meas tran dumpend find v(xpump.dump) at=600n
let overshoot_mv = (dumppeak - dumpend) * 1e3
let below = 50n
let above = 50n
meas tran below when v(xpump.dump)=dumpend-1e-3 rise=last from=50n to=600n
meas tran above when v(xpump.dump)=dumpend+1e-3 fall=last from=50n to=600n
let settle_ns = (below - 50n) * 1e9
if above gt below
  let settle_ns = (above - 50n) * 1e9
end
print overshoot_mv settle_ns
.endc
.end
