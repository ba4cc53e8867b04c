pump currents, matching, trim and bleed with out held
.include header.spice
.include cells.spice
.option num_threads=1

vsupply vdd 0 {vdd}

* controls through kit buffers, trim 4 and bleed 16
* both switches on from 1 to 3 ns, then up alone from 3.5 ns
vstaticup staticup 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd})
vstaticdn staticdn 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
vtrimt0 trimt0 0 0
vtrimt1 trimt1 0 0
vtrimt2 trimt2 0 {vdd}
vbleedo0 bleedo0 0 0
vbleedo1 bleedo1 0 0
vbleedo2 bleedo2 0 0
vbleedo3 bleedo3 0 0
vbleedo4 bleedo4 0 {vdd}
xbufsup staticup 0 0 vdd vdd sup sky130_fd_sc_hd__buf_2
xinvsup staticup 0 0 vdd vdd supb sky130_fd_sc_hd__inv_2
xbufsdn staticdn 0 0 vdd vdd sdn sky130_fd_sc_hd__buf_2
xinvsdn staticdn 0 0 vdd vdd sdnb sky130_fd_sc_hd__inv_2
xbufst0 trimt0 0 0 vdd vdd st0 sky130_fd_sc_hd__buf_2
xbufst1 trimt1 0 0 vdd vdd st1 sky130_fd_sc_hd__buf_2
xbufst2 trimt2 0 0 vdd vdd st2 sky130_fd_sc_hd__buf_2
xbufso0 bleedo0 0 0 vdd vdd so0 sky130_fd_sc_hd__buf_2
xbufso1 bleedo1 0 0 vdd vdd so1 sky130_fd_sc_hd__buf_2
xbufso2 bleedo2 0 0 vdd vdd so2 sky130_fd_sc_hd__buf_2
xbufso3 bleedo3 0 0 vdd vdd so3 sky130_fd_sc_hd__buf_2
xbufso4 bleedo4 0 0 vdd vdd so4 sky130_fd_sc_hd__buf_2

* pump with out held, the bias block's icp as an ideal 20 uA
vforce force 0 0.9
vsense force out 0
xpump vdd 0 sup supb sdn sdnb iref st0 st1 st2 so0 so1 so2 so3 so4 out pump
irefsink iref 0 20u

.control
set num_threads=1
op
let vddnow = v(vdd)
set vddval = $&vddnow
let highnow = vddnow - 0.4
set vhigh = $&highnow

* up current and mismatch at three out levels
* The matching loop sets the sink while both switches sit on dump, and holds
* nbias through a pulse, so the mismatch is read with both switches on out
* (source less sink) and the source with up alone.
set levelnames = ( lo mid hi )
set index = 1
foreach vout 0.4 0.9 $vhigh
  set level = $levelnames[$index]
  alter vforce dc = $vout
  tran 5p 5n 0 5p
  meas tran both avg i(vsense) from=1.5n to=2n
  meas tran uponly avg i(vsense) from=4.5n to=4.95n
  let iup = -uponly * 1e6
  let idn = (both - uponly) * 1e6
  let mismatch = 200 * (iup - idn) / (iup + idn)
  echo "icp_up_ua_{$level} = $&iup"
  echo "icp_dn_ua_{$level} = $&idn"
  echo "mismatch_pct_{$level} = $&mismatch"
  let index = $index + 1
  set index = $&index
end

* trim ends, up alone at 0.9 V
alter vforce dc = 0.9
alter vtrimt2 dc = 0
tran 5p 5n 0 5p
meas tran uponly avg i(vsense) from=4.5n to=4.95n
let icp_ua_t0 = -uponly * 1e6
set icpt0 = $&icp_ua_t0
alter vtrimt0 dc = $vddval
alter vtrimt1 dc = $vddval
alter vtrimt2 dc = $vddval
tran 5p 5n 0 5p
meas tran uponly avg i(vsense) from=4.5n to=4.95n
let icp_ua_t7 = -uponly * 1e6
set icpt7 = $&icp_ua_t7
echo "icp_ua_t0 = $icpt0"
echo "icp_ua_t7 = $icpt7"
alter vtrimt0 dc = 0
alter vtrimt1 dc = 0
alter vtrimt2 dc = $vddval

* bleed at codes 0, 16 and 31 and three out levels, both switches off
alter @vstaticup[pwl] = [ 0 0 1 0 ]
alter @vstaticdn[pwl] = [ 0 0 1 0 ]
set levelnames = ( lo mid hi )
set index = 1
foreach vout 0.4 0.9 $vhigh
  set level = $levelnames[$index]
  let index = $index + 1
  set index = $&index
  alter vforce dc = $vout
  alter vbleedo4 dc = 0
  op
  let current = -i(vsense) * 1e9
  set bleed0 = $&current
  alter vbleedo4 dc = $vddval
  op
  let current = -i(vsense) * 1e9
  set bleed16 = $&current
  alter vbleedo0 dc = $vddval
  alter vbleedo1 dc = $vddval
  alter vbleedo2 dc = $vddval
  alter vbleedo3 dc = $vddval
  op
  let current = -i(vsense) * 1e9
  set bleed31 = $&current
  alter vbleedo0 dc = 0
  alter vbleedo1 dc = 0
  alter vbleedo2 dc = 0
  alter vbleedo3 dc = 0
  let lsb = ($bleed31 - $bleed0) / 31
  echo "bleed_na_code0_{$level} = $bleed0"
  echo "bleed_na_code16_{$level} = $bleed16"
  echo "bleed_na_code31_{$level} = $bleed31"
  echo "bleed_lsb_na_{$level} = $&lsb"
end
.endc
.end
