* pump noise in lock: output current noise with both switches on, and the pfd's on-time at zero skew
.include header.spice
.include cells.spice

.option num_threads=1 method=trap

* lock vtune, rewritten by the blocks bench from the model's lock point
.param lock_vtune=0.9

vsupply vdd 0 {vdd}

* bias block with its consumers' loads
vbgsource vbgideal 0 dc {vbg} ac 1
rbg vbgideal vbgpin 1k
venable enable 0 {vdd}
xenbuf enable 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias vdd 0 en vbgpin ibn ibp icp idtc bias
xloadibn ibn ibn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadibp ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadidtc idtc idtc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* trim 4 and bleed 16 through kit buffers
vlow low 0 0
vhigh high 0 {vdd}
xbuft0 low 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
xbuft1 low 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
xbuft2 high 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
xbufo0 low 0 0 vdd vdd o0 sky130_fd_sc_hd__buf_2
xbufo1 low 0 0 vdd vdd o1 sky130_fd_sc_hd__buf_2
xbufo2 low 0 0 vdd vdd o2 sky130_fd_sc_hd__buf_2
xbufo3 low 0 0 vdd vdd o3 sky130_fd_sc_hd__buf_2
xbufo4 high 0 0 vdd vdd o4 sky130_fd_sc_hd__buf_2

* pump with both switches held on, out held at the lock vtune
* The operating point of this pump is the state the pump is in while the pfd's pulses
* overlap, so .noise there gives the noise that the on-time gates.
xbufup high 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
xinvup high 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xbufdn high 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2
xinvdn high 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2
xpump vdd 0 up upb dn dnb icp t0 t1 t2 o0 o1 o2 o3 o4 out pump
vsense force out 0
vforce force 0 {lock_vtune}
hsense sense 0 vsense 1

* pfd at zero skew, loaded by a second pump on its own bias block
vrefsource refsource 0 pulse(0 {vdd} 1n 50p 50p 6.2n 12.5n)
vdivsource divsource 0 pulse(0 {vdd} 1n 50p 50p 6.2n 12.5n)
xrefinv0 refsource 0 0 vdd vdd refmid sky130_fd_sc_hd__inv_2
xrefinv1 refmid 0 0 vdd vdd ref sky130_fd_sc_hd__inv_4
xdivinv0 divsource 0 0 vdd vdd divmid sky130_fd_sc_hd__inv_2
xdivinv1 divmid 0 0 vdd vdd div sky130_fd_sc_hd__inv_4
xbufpre low 0 0 vdd vdd pre sky130_fd_sc_hd__buf_2
xpfd vdd 0 ref div pre pfd_up pfd_upb pfd_dn pfd_dnb sign pfd
xsignload sign 0 0 vdd vdd signload sky130_fd_sc_hd__inv_1
xbias_load vdd 0 en vbgpin ibn_load ibp_load icp_load idtc_load bias
xloadibn_load ibn_load ibn_load 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadibp_load ibp_load ibp_load vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadidtc_load idtc_load idtc_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpump_load vdd 0 pfd_up pfd_upb pfd_dn pfd_dnb icp_load t0 t1 t2 o0 o1 o2 o3 o4 out_load pump
vforce_load out_load 0 {lock_vtune}
.ic v(xpfd.resetb)=0

.control
set num_threads=1

* output current noise, one point a decade
noise v(sense) vbgsource dec 1 10k 100meg
setplot previous
foreach point 10k 100k 1m 10m 100m
  if $point = 10k
    let at = 1e4
  end
  if $point = 100k
    let at = 1e5
  end
  if $point = 1m
    let at = 1e6
  end
  if $point = 10m
    let at = 1e7
  end
  if $point = 100m
    let at = 1e8
  end
  let near = (real(frequency) ge at*0.999) * (real(frequency) le at*1.001)
  let density = -1
  let density = vecmax(onoise_spectrum * near) * 1e12
  if density le 0
    set failed
  end
  echo "pump_noise_pa_rthz_{$point} = $&density"
end

* on-time of each switch in one zero-skew cycle
tran 2p 2.5n 0 2p
let half = v(vdd)[0]/2
let uprise = -1
let upfall = -1
let dnrise = -1
let dnfall = -1
meas tran uprise when v(pfd_up)=$&half rise=1
meas tran upfall when v(pfd_up)=$&half fall=1
meas tran dnrise when v(pfd_dn)=$&half rise=1
meas tran dnfall when v(pfd_dn)=$&half fall=1
if uprise le 0 or upfall le uprise or dnrise le 0 or dnfall le dnrise
  set failed
  let on_ps = 0
else
  let on_ps = ((upfall - uprise) + (dnfall - dnrise))/2*1e12
end
echo "pfd_on_ps = $&on_ps"
if $?failed
  echo "noise_pump_failures = 1"
else
  echo "noise_pump_failures = 0"
end
.endc

.end
