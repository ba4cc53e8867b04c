lune-synth pump charge against pfd skew at 0.9 V
.include header.spice
.include cells.spice
.option num_threads=1
.option method=trap

* supplies
vsupply vdd 0 {vdd}
vpfdsupply vddpfd 0 {vdd}
vpumpsupply vddpump 0 {vdd}

* bias block with its consumers' loads
vbgsource vbgideal 0 {vbg}
rbg vbgideal vbgpin 1k
venable enable 0 {vdd}
xenbuf enable 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias vdd 0 en vbgpin ibn ibp icp idtc bias
xloadibn ibn ibn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadibp ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadidtc idtc idtc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
viref iref icp 0

* reference and divider edges, each through the top level's inverter pair
* skew is the divider edge minus the reference edge, so a positive skew is a late divider
vrefsource refsource 0 pulse(0 {vdd} 1n 50p 50p 6.2n 12.5n)
vdivsource divsource 0 pulse(0 {vdd} 1n 50p 50p 6.2n 12.5n)
xrefinv0 refsource 0 0 vdd vdd refmid sky130_fd_sc_hd__inv_2
xrefinv1 refmid 0 0 vdd vdd ref sky130_fd_sc_hd__inv_4
xdivinv0 divsource 0 0 vdd vdd divmid sky130_fd_sc_hd__inv_2
xdivinv1 divmid 0 0 vdd vdd div sky130_fd_sc_hd__inv_4

* trim 4, bleed 16 and the preset off, through kit buffers
vtrimt0 trimt0 0 0
vtrimt1 trimt1 0 0
vtrimt2 trimt2 0 {vdd}
vbleedo0 bleedo0 0 0
vbleedo1 bleedo1 0 0
vbleedo2 bleedo2 0 0
vbleedo3 bleedo3 0 0
vbleedo4 bleedo4 0 {vdd}
vpreset preset 0 0
xbuft0 trimt0 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
xbuft1 trimt1 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
xbuft2 trimt2 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
xbufo0 bleedo0 0 0 vdd vdd o0 sky130_fd_sc_hd__buf_2
xbufo1 bleedo1 0 0 vdd vdd o1 sky130_fd_sc_hd__buf_2
xbufo2 bleedo2 0 0 vdd vdd o2 sky130_fd_sc_hd__buf_2
xbufo3 bleedo3 0 0 vdd vdd o3 sky130_fd_sc_hd__buf_2
xbufo4 bleedo4 0 0 vdd vdd o4 sky130_fd_sc_hd__buf_2
xbufpre preset 0 0 vdd vdd pre sky130_fd_sc_hd__buf_2

* pfd, pump and filter, out held at 0.9 V through 1 ohm
* the pfd's hold is the buffered preset, as at the top level, so it is low here
xpfd vddpfd 0 ref div pre up upb dn dnb sign pfd
xpump vddpump 0 up upb dn dnb iref t0 t1 t2 o0 o1 o2 o3 o4 out pump
vsense out cp 0
xfilter cp vtune 0 vdd pre loop_filter
xsignload sign 0 0 vdd vdd signload sky130_fd_sc_hd__inv_1
xvaractors vtune 0 sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
vhold hold 0 0.9
rhold cp hold 1
.ic v(xfilter.mid)=0.9 v(xpfd.resetb)=0

.control
set num_threads=1
op
let vddnow = v(vdd)
set vddval = $&vddnow

* charge of one cycle at each skew, and the arbiter's sign
* Each run starts from the idle operating point, as the pump bench's zero-skew run
* does, and charges the rest of the period at the current left at 4 ns. The loop
* state lives in variables, because every tran opens a new plot.
set names = ( m100 m10 0 p10 p100 )
set index = 1
set lastsign = -1
set lastskew = 0
set rising = 0
set falling = 0
foreach skew -100 -10 0 10 100
  set name = $names[$index]
  let delay = 1e-9 + $skew * 1e-12
  alter @vdivsource[pulse] = [ 0 $vddval $&delay 50p 50p 6.2n 12.5n ]
  tran 1p 4n 0 2p
  let pulses = 1e99
  let after = 1e99
  let signlevel = 1e99
  meas tran pulses integ i(vsense) from=0.5n to=4n
  meas tran after find i(vsense) at=4n
  meas tran signlevel find v(sign) at=2.15n
  if pulses gt 1 or after gt 1 or signlevel gt 10
    echo "pump charge at $skew ps: measure failed"
    quit 1
  end
  let charge = (pulses + after * 9e-9) * 1e15
  echo "charge_fc_{$name} = $&charge"
  let signbit = signlevel gt $vddval / 2
  if $lastsign = 0 and signbit = 1
    set low = $lastskew
    set high = $skew
    let count = $rising + 1
    set rising = $&count
  end
  if $lastsign = 1 and signbit = 0
    let count = $falling + 1
    set falling = $&count
  end
  set lastsign = $&signbit
  set lastskew = $skew
  let count = $index + 1
  set index = $&count
end
if $rising ne 1 or $falling ne 0
  echo "arbiter sign does not rise once over +-100 ps"
  quit 1
end

* arbiter offset, bisected inside the sweep's bracket to under 0.2 ps
repeat 9
  let width = $high - $low
  if width gt 0.2
    let middle = ($low + $high) / 2
    let delay = 1e-9 + middle * 1e-12
    set middle = $&middle
    alter @vdivsource[pulse] = [ 0 $vddval $&delay 50p 50p 6.2n 12.5n ]
    tran 1p 2.2n 0 10p
    let signlevel = 1e99
    meas tran signlevel find v(sign) at=2.15n
    if signlevel gt 10
      echo "arbiter sign: measure failed"
      quit 1
    end
    if signlevel gt $vddval / 2
      set high = $middle
    else
      set low = $middle
    end
  end
end
let arbiter_offset_ps = ($low + $high) / 2
echo "arbiter_offset_ps = $&arbiter_offset_ps"
.endc
.end
