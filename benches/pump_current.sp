* pump current: up and down currents from the bias block's icp, out held at three levels
.include header.spice
.include cells.spice

vsupply vdd 0 {vdd}

* bias block with its consumers' loads
vbgsource vbgideal 0 {vbg}
rbg vbgideal vbgpin 1k
venable enable 0 {vdd}
xenbuf enable 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias vdd 0 en vbgpin ibn ibp icp idtc bias
xloadibn ibn ibn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadibp ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadidtc idtc idtc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* both switches on from 1 to 3 ns, then up alone from 3.05 ns; trim 4 and bleed 16 but in the bleed's own runs
* The matching loop sets the sink while both switches sit on dump and holds nbias
* through a pulse, so a static down switch is not a state the pump works in.
vup upsource 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd})
vdn dnsource 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
vlow low 0 0
vhigh high 0 {vdd}
xbufup upsource 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
xinvup upsource 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xbufdn dnsource 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2
xinvdn dnsource 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2
xbuft0 low 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
xbuft1 low 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
xbuft2 high 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
vbleed0 bleed0 0 0
vbleed1 bleed1 0 0
vbleed2 bleed2 0 0
vbleed3 bleed3 0 0
vbleed4 bleed4 0 {vdd}
xbufo0 bleed0 0 0 vdd vdd o0 sky130_fd_sc_hd__buf_2
xbufo1 bleed1 0 0 vdd vdd o1 sky130_fd_sc_hd__buf_2
xbufo2 bleed2 0 0 vdd vdd o2 sky130_fd_sc_hd__buf_2
xbufo3 bleed3 0 0 vdd vdd o3 sky130_fd_sc_hd__buf_2
xbufo4 bleed4 0 0 vdd vdd o4 sky130_fd_sc_hd__buf_2

* out held by vforce
xpump vdd 0 up upb dn dnb icp t0 t1 t2 o0 o1 o2 o3 o4 out pump
vsense force out 0
vforce force 0 0.9

.control
set num_threads=1
op
let supply = v(vdd)
let top = supply - 0.4
set top = "$&top"
set vddval = "$&supply"

alter vforce dc = 0.4
tran 5p 5n 0 5p
meas tran both avg i(vsense) from=1.5n to=2n
meas tran uponly avg i(vsense) from=4.5n to=4.95n
let up = -uponly * 1e6
let down = (both - uponly) * 1e6
echo "icp_up_ua_lo = $&up"
echo "icp_dn_ua_lo = $&down"

alter vforce dc = 0.9
tran 5p 5n 0 5p
meas tran both avg i(vsense) from=1.5n to=2n
meas tran uponly avg i(vsense) from=4.5n to=4.95n
let up = -uponly * 1e6
let down = (both - uponly) * 1e6
echo "icp_up_ua_mid = $&up"
echo "icp_dn_ua_mid = $&down"

alter vforce dc = $top
tran 5p 5n 0 5p
meas tran both avg i(vsense) from=1.5n to=2n
meas tran uponly avg i(vsense) from=4.5n to=4.95n
let up = -uponly * 1e6
let down = (both - uponly) * 1e6
echo "icp_up_ua_hi = $&up"
echo "icp_dn_ua_hi = $&down"

* bleed LSB at the three out levels, both switches off
* One code is (I(31) - I(0)) / 31, as the pump bench takes it. The current into out
* through vsense falls as the bleed sources more.
set levelnames = ( lo mid hi )
set index = 1
foreach vout 0.4 0.9 $top
  set level = $levelnames[$index]
  alter vforce dc = $vout
  alter vbleed4 dc = 0
  op
  let current = i(vsense)
  set bleedlow = $&current
  alter vbleed0 dc = $vddval
  alter vbleed1 dc = $vddval
  alter vbleed2 dc = $vddval
  alter vbleed3 dc = $vddval
  alter vbleed4 dc = $vddval
  op
  let current = i(vsense)
  set bleedhigh = $&current
  alter vbleed0 dc = 0
  alter vbleed1 dc = 0
  alter vbleed2 dc = 0
  alter vbleed3 dc = 0
  let lsb = ($bleedlow - $bleedhigh) / 31 * 1e9
  echo "bleed_lsb_na_{$level} = $&lsb"
  let index = $index + 1
  set index = $&index
end
alter vforce dc = 0.9
.endc
.end
