lune-synth pfd, pump and loop filter in lock
.include header.spice
.include cells.spice
.option num_threads=1
.option method=trap

* supplies, pfd and pump on their own sources for power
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
* The source edges set the skew (divider minus reference); the two paths are
* equal, so the skew reaches the pfd unchanged.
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

* pfd, pump and filter
* the pfd's hold is the buffered preset, as at the top level, so it is low here
xpfd vddpfd 0 ref div pre up upb dn dnb sign pfd
xpump vddpump 0 up upb dn dnb iref t0 t1 t2 o0 o1 o2 o3 o4 out pump
vsense out cp 0
xfilter cp vtune 0 vdd pre loop_filter
xsignload sign 0 0 vdd vdd signload sky130_fd_sc_hd__inv_1

* oscillator's vtune load
* 16.5 um square of MIM is 0.56 pF, the smallest varactor load of the lock
* band over the corners, which gives the largest ripple
xvaractors vtune 0 sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5

* holding source for the charge runs
* rhold is 1 ohm while out is held and 1e15 ohm in lock. The filter's zero node
* and the pfd's reset start at their idle values in every operating point.
vhold hold 0 0.9
rhold cp hold 1
.ic v(xfilter.mid)=0.9 v(xpfd.resetb)=0

.control
set num_threads=1

* supply, bias current and the upper out level
op
let vddnow = v(vdd)
set vddval = $&vddnow
let highnow = vddnow - 0.4
set vhigh = $&highnow
let icp_ua = 13e6 * i(viref)
set icpnow = $&icp_ua
print icp_ua

* bleed at codes 0, 16 and 31 with out held, both switches off
* The reach is the charge that the bleed moves in one cycle from code 16 to
* either end.
set levelnames = ( lo mid hi )
set index = 1
foreach vout 0.4 0.9 $vhigh
  set level = $levelnames[$index]
  alter vhold dc = $vout
  alter vbleedo4 dc = 0
  op
  let current = i(vsense)
  set bleed0 = $&current
  alter vbleedo4 dc = $vddval
  op
  let current = i(vsense)
  set bleed16 = $&current
  alter vbleedo0 dc = $vddval
  alter vbleedo1 dc = $vddval
  alter vbleedo2 dc = $vddval
  alter vbleedo3 dc = $vddval
  op
  let current = i(vsense)
  set bleed31 = $&current
  alter vbleedo0 dc = 0
  alter vbleedo1 dc = 0
  alter vbleedo2 dc = 0
  alter vbleedo3 dc = 0
  let reachup = ($bleed31 - $bleed16) * 12.5e-9 * 1e15
  let reachdown = ($bleed16 - $bleed0) * 12.5e-9 * 1e15
  let lsb = ($bleed31 - $bleed0) / 31
  let lsbna = lsb * 1e9
  echo "bleed_reach_up_fc_{$level} = $&reachup"
  echo "bleed_reach_down_fc_{$level} = $&reachdown"
  echo "bleed_lsb_na_{$level} = $&lsbna"
  if $index = 2
    set lsbcurrent = $&lsb
  end
  let index = $index + 1
  set index = $&index
end

* zero-skew charge at three out levels, code 16, and the pfd's reset pulse
* One cycle from the idle operating point. The pulses are over by 2 ns, so the
* run stops at 4 ns and the rest of the period is charged at the current left
* then. A maximum step of 5 ps moved this charge by 0.2 fC, 2 ps by 2 aF.
set index = 1
foreach vout 0.4 0.9 $vhigh
  set level = $levelnames[$index]
  alter vhold dc = $vout
  tran 1p 4n 0 2p
  let pulses = 1e99
  let after = 1e99
  meas tran pulses integ i(vsense) from=0.5n to=4n
  meas tran after find i(vsense) at=4n
  if pulses gt 1 or after gt 1
    echo "zero-skew charge at $level: measure failed"
    quit 1
  end
  let charge = (pulses + after * 9e-9) * 1e15
  echo "charge_fc_{$level} = $&charge"
  if $index = 2
    set chargemid = $&charge
    let half = $vddval / 2
    set halfval = $&half
    let upset = 1e99
    let dnset = 1e99
    let upclear = 1e99
    let dnclear = 1e99
    meas tran upset when v(xpfd.upinv)=$halfval fall=1
    meas tran dnset when v(xpfd.dninv)=$halfval fall=1
    meas tran upclear when v(xpfd.upinv)=$halfval rise=1
    meas tran dnclear when v(xpfd.dninv)=$halfval rise=1
    if upset gt 1 or dnset gt 1 or upclear gt 1 or dnclear gt 1
      echo "reset pulse: measure failed"
      quit 1
    end
    let firstclear = upclear
    if dnclear lt upclear
      let firstclear = dnclear
    end
    let lastset = upset
    if dnset gt upset
      let lastset = dnset
    end
    let reset_pulse_ps = (firstclear - lastset) * 1e12
    print reset_pulse_ps
  end
  let index = $index + 1
  set index = $&index
end

* arbiter offset by bisection
* One cycle a step. sign goes high once the divider edge trails far enough.
alter vhold dc = 0.9
set low = -20e-12
set high = 20e-12
set bracketed = 0
foreach wide 0 1
  if $bracketed = 0
    if $wide = 1
      set low = -100e-12
      set high = 100e-12
    end
    let delay = 1e-9 + $low
    alter @vdivsource[pulse] = [ 0 $vddval $&delay 50p 50p 6.2n 12.5n ]
    tran 1p 2.2n 0 10p
    let signlevel = 1e99
    meas tran signlevel find v(sign) at=2.15n
    set signlow = $&signlevel
    let delay = 1e-9 + $high
    alter @vdivsource[pulse] = [ 0 $vddval $&delay 50p 50p 6.2n 12.5n ]
    tran 1p 2.2n 0 10p
    let signlevel = 1e99
    meas tran signlevel find v(sign) at=2.15n
    set signhigh = $&signlevel
    if $signlow lt $vddval / 2
      if $signhigh gt $vddval / 2
        if $signhigh lt 10
          set bracketed = 1
        end
      end
    end
  end
end
if $bracketed = 0
  echo "arbiter sign does not change over +-100 ps"
  quit 1
end
repeat 7
  let middle = ($low + $high) / 2
  set middle = $&middle
  let delay = 1e-9 + $middle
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
let arbiter_offset_ps = ($low + $high) / 2 * 1e12
set arbiter = $&arbiter_offset_ps
print arbiter_offset_ps

* bleed code that the offset loop settles on at 0.9 V
* The loop balances the sign, so the divider edge sits at the arbiter offset
* and the bleed takes up the charge that the pump leaves there.
let charge = $chargemid * 1e-15 + $icpnow * 1e-6 * $arbiter * 1e-12
set chargearbiter = $&charge
let code = floor(16 - charge / ($lsbcurrent * 12.5e-9) + 0.5)
if code lt 0
  let code = 0
end
if code gt 31
  let code = 31
end
let bleed_code = code
print bleed_code
set codenow = $&code
op
let current = i(vsense)
set bleed16 = $&current
set weight = 1
foreach bit 0 1 2 3 4
  let level = (floor($codenow / $weight) - 2 * floor($codenow / $weight / 2)) * $vddval
  alter vbleedo$bit dc = $&level
  let weight = $weight * 2
  set weight = $&weight
end
op
let current = i(vsense)
set bleedcode = $&current

* divider edge for zero net charge with that code
let residual = $chargearbiter + ($bleedcode - $bleed16) * 12.5e-9
let lockskew = $arbiter * 1e-12 - residual / ($icpnow * 1e-6)
let lock_skew_ps = lockskew * 1e12
print lock_skew_ps
set lockdelay = $&lockskew

* lock at 0.9 V, three cycles with the filter free
* The ripple is read from the last cycle. A maximum step of 20 ps moved it by
* 0.3 dB against 5 ps.
alter rhold = 1e15
let delay = 1e-9 + $lockdelay
alter @vdivsource[pulse] = [ 0 $vddval $&delay 50p 50p 6.2n 12.5n ]
tran 1p 38n 0 20p
let vtunestart = 1e99
let vtuneend = 1e99
meas tran vtunestart find v(vtune) at=25.5n
meas tran vtuneend find v(vtune) at=38n
meas tran pfdcurrent avg i(vpfdsupply) from=25.5n to=38n
meas tran pumpcurrent avg i(vpumpsupply) from=25.5n to=38n
if vtunestart gt 10 or vtuneend gt 10
  echo "lock run: measure failed"
  quit 1
end
let vtune_v = vtuneend
let vtune_drift_mv = (vtuneend - vtunestart) * 1e3
let pump_power_mw = -pumpcurrent * $vddval * 1e3
let pfd_power_mw = -pfdcurrent * $vddval * 1e3
print vtune_v vtune_drift_mv pump_power_mw pfd_power_mw
wrdata pump_lock.txt v(vtune) v(cp)
.endc
.end
