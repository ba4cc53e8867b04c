lune-synth pfd and pump testbench
.include header.spice
.include cells.spice
.option num_threads=1
.option method=trap

* supplies, pfd and pump on their own sources for power
vsupply vdd 0 {vdd}
vpfdsupply vddpfd 0 {vdd}
vpumpsupply vddpump 0 {vdd}

* reference and divider edges through kit inverters
vrefsource refsource 0 pulse(0 {vdd} 2n 50p 50p 6.2n 12.5n)
vdivsource divsource 0 pulse(0 {vdd} 2n 50p 50p 4n 12.5n)
xrefinv0 refsource 0 0 vdd vdd refmid sky130_fd_sc_hd__inv_2
xrefinv1 refmid 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
xdivinv0 divsource 0 0 vdd vdd divmid sky130_fd_sc_hd__inv_2
xdivinv1 divmid 0 0 vdd vdd div sky130_fd_sc_hd__inv_2

* trim 4 and bleed 16 through kit buffers
vcodehigh codehigh 0 {vdd}
vcodelow codelow 0 0
xbuft0 codelow 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
xbuft1 codelow 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
xbuft2 codehigh 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
xbufo0 codelow 0 0 vdd vdd o0 sky130_fd_sc_hd__buf_2
xbufo1 codelow 0 0 vdd vdd o1 sky130_fd_sc_hd__buf_2
xbufo2 codelow 0 0 vdd vdd o2 sky130_fd_sc_hd__buf_2
xbufo3 codelow 0 0 vdd vdd o3 sky130_fd_sc_hd__buf_2
xbufo4 codehigh 0 0 vdd vdd o4 sky130_fd_sc_hd__buf_2

* pfd and pump in the loop, the bias block replaced by its 20 uA sink
xpfd vddpfd 0 ref div up upb dn dnb sign pfd
xpump vddpump 0 up upb dn dnb iref t0 t1 t2 o0 o1 o2 o3 o4 out pump
irefsink iref 0 20u
* sign load, one kit gate
xsignload sign 0 0 vdd vdd signload sky130_fd_sc_hd__inv_1

* loop filter of kit MIM and high_po parts
* high_po 0.35 um: about 995 ohm/um plus 960 ohm of ends, so R3 is two 2 k in parallel
vsense out cp 0
xfilterc1 cp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xfilterr2 cp zero 0 sky130_fd_pr__res_high_po_0p35 l=13.1
xfilterc2 zero 0 sky130_fd_pr__cap_mim_m3_1 w=122 l=122
xfilterr3a cp vtune 0 sky130_fd_pr__res_high_po_0p35 l=1.04
xfilterr3b cp vtune 0 sky130_fd_pr__res_high_po_0p35 l=1.04
xfilterc3 vtune 0 sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6
.ic v(cp)=0.9 v(zero)=0.9 v(vtune)=0.9

* static pump for the current, trim and bleed checks, out held by vforce
vforce force 0 0.9
vstaticup staticup 0 0
vstaticdn staticdn 0 0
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
vsensestatic force outstatic 0
xpumpstatic vdd 0 sup supb sdn sdnb irefstatic st0 st1 st2 so0 so1 so2 so3 so4 outstatic pump
irefstatic irefstatic 0 20u

.control
set num_threads=1

* supply and the upper out level
op
let vddnow = v(vdd)
set vddval = $&vddnow
let highnow = vddnow - 0.4
set vhigh = $&highnow

* up and down currents at three out levels
alter vforce dc = 0.4
alter vstaticup dc = $vddval
op
let current = -i(vsensestatic) * 1e6
set iuplo = $&current
alter vstaticup dc = 0
alter vstaticdn dc = $vddval
op
let current = i(vsensestatic) * 1e6
set idnlo = $&current

alter vforce dc = 0.9
op
let current = i(vsensestatic) * 1e6
set idnmid = $&current
alter vstaticdn dc = 0
alter vstaticup dc = $vddval
op
let current = -i(vsensestatic) * 1e6
set iupmid = $&current

alter vforce dc = $vhigh
op
let current = -i(vsensestatic) * 1e6
set iuphi = $&current
alter vstaticup dc = 0
alter vstaticdn dc = $vddval
op
let current = i(vsensestatic) * 1e6
set idnhi = $&current

let icp_up_ua_lo = $iuplo
let icp_dn_ua_lo = $idnlo
let mismatch_pct_lo = 200 * ($iuplo - $idnlo) / ($iuplo + $idnlo)
let icp_up_ua_mid = $iupmid
let icp_dn_ua_mid = $idnmid
let mismatch_pct_mid = 200 * ($iupmid - $idnmid) / ($iupmid + $idnmid)
let icp_up_ua_hi = $iuphi
let icp_dn_ua_hi = $idnhi
let mismatch_pct_hi = 200 * ($iuphi - $idnhi) / ($iuphi + $idnhi)
let mismatch_pct_max = abs(mismatch_pct_lo)
if abs(mismatch_pct_mid) gt mismatch_pct_max
  let mismatch_pct_max = abs(mismatch_pct_mid)
end
if abs(mismatch_pct_hi) gt mismatch_pct_max
  let mismatch_pct_max = abs(mismatch_pct_hi)
end
print icp_up_ua_lo icp_dn_ua_lo mismatch_pct_lo
print icp_up_ua_mid icp_dn_ua_mid mismatch_pct_mid
print icp_up_ua_hi icp_dn_ua_hi mismatch_pct_hi
print mismatch_pct_max

* trim ends, up on at 0.9 V
alter vstaticdn dc = 0
alter vstaticup dc = $vddval
alter vforce dc = 0.9
alter vtrimt2 dc = 0
op
let current = -i(vsensestatic) * 1e6
set icpt0 = $&current
alter vtrimt0 dc = $vddval
alter vtrimt1 dc = $vddval
alter vtrimt2 dc = $vddval
op
let icp_ua_t0 = $icpt0
let icp_ua_t7 = -i(vsensestatic) * 1e6
let trim_step_pct = 100 * (icp_ua_t7 - icp_ua_t0) / 7 / $iupmid
print icp_ua_t0 icp_ua_t7 trim_step_pct
alter vtrimt0 dc = 0
alter vtrimt1 dc = 0

* bleed at codes 0, 16 and 31, both switches off
alter vstaticup dc = 0
alter vbleedo4 dc = 0
op
let current = -i(vsensestatic) * 1e9
set bleed0 = $&current
alter vbleedo4 dc = $vddval
op
let current = -i(vsensestatic) * 1e9
set bleed16 = $&current
alter vbleedo0 dc = $vddval
alter vbleedo1 dc = $vddval
alter vbleedo2 dc = $vddval
alter vbleedo3 dc = $vddval
op
let bleed_na_code0 = $bleed0
let bleed_na_code16 = $bleed16
let bleed_na_code31 = -i(vsensestatic) * 1e9
let bleed_lsb_na = (bleed_na_code31 - bleed_na_code0) / 31
print bleed_na_code0 bleed_na_code16 bleed_na_code31 bleed_lsb_na

* skew sweep, skew = divider edge minus reference edge
* Each run covers two reference cycles, and the second gives charge and sign.
* A run that stops short (ngspice now and then fails on a source breakpoint
* with a timestep of 1e-23 s) is repeated once with a finer print step. Keep
* tstep at 1p or below: a maximum step of 2p to 4p moved the charge by 1 fC.
* A measure that misses its event leaves the 1e99 marker in place.
foreach skew -100 -10 0 10 100
  let delay = 2e-9 + $skew * 1e-12
  alter @vdivsource[pulse] = [ 0 $vddval $&delay 50p 50p 4n 12.5n ]
  tran 1p 24.5n 0 5p
  let finish = vecmax(time)
  if finish lt 24.4e-9
    tran 0.5p 24.5n 0 5p
  end
  let charge = 1e99
  let signlevel = 1e99
  meas tran charge integ i(vsense) from=13.5n to=24.5n
  meas tran signlevel find v(sign) at=21n
  let charge_fc = charge * 1e15
  let sign_bit = signlevel gt $vddval / 2
  set charge_{$skew} = $&charge_fc
  set sign_{$skew} = $&sign_bit
  if $skew = 0
    let upset = 1e99
    let dnset = 1e99
    let upclear = 1e99
    let dnclear = 1e99
    meas tran upset when v(xpfd.upinv)=$vddval/2 fall=2
    meas tran dnset when v(xpfd.dninv)=$vddval/2 fall=2
    meas tran upclear when v(xpfd.upinv)=$vddval/2 rise=2
    meas tran dnclear when v(xpfd.dninv)=$vddval/2 rise=2
    meas tran pfdcurrent avg i(vpfdsupply) from=13.5n to=24.5n
    meas tran pumpcurrent avg i(vpumpsupply) from=13.5n to=24.5n
    let firstclear = upclear
    if dnclear lt upclear
      let firstclear = dnclear
    end
    let lastset = upset
    if dnset gt upset
      let lastset = dnset
    end
    let reset_pulse_ps = (firstclear - lastset) * 1e12
    let pump_power_mw = -pumpcurrent * $vddval * 1e3
    let pfd_power_mw = -pfdcurrent * $vddval * 1e3
    print reset_pulse_ps pump_power_mw pfd_power_mw
  end
end
echo "charge_fc_m100 = $charge_-100"
echo "charge_fc_m10 = $charge_-10"
echo "charge_fc_0 = $charge_0"
echo "charge_fc_p10 = $charge_10"
echo "charge_fc_p100 = $charge_100"
echo "sign_m100 = $sign_-100"
echo "sign_m10 = $sign_-10"
echo "sign_0 = $sign_0"
echo "sign_p10 = $sign_10"
echo "sign_p100 = $sign_100"

* arbiter offset by bisection, on a 5 ns period to keep the runs short
* sign goes high once the divider edge trails far enough
set low = -10e-12
set high = 10e-12
set bracketed = 0
if $sign_-10 = 0
  if $sign_10 = 1
    set bracketed = 1
  end
end
if $bracketed = 0
  set low = -100e-12
  set high = 100e-12
  if $sign_-100 = 0
    if $sign_100 = 1
      set bracketed = 1
    end
  end
end
if $bracketed = 1
  alter @vrefsource[pulse] = [ 0 $vddval 2n 50p 50p 2.5n 5n ]
  repeat 8
    let middle = ($low + $high) / 2
    set middle = $&middle
    let delay = 2e-9 + $middle
    alter @vdivsource[pulse] = [ 0 $vddval $&delay 50p 50p 2.5n 5n ]
    tran 1p 9.5n 0 5p
    let finish = vecmax(time)
    if finish lt 9.4e-9
      tran 0.5p 9.5n 0 5p
    end
    let signlevel = 1e99
    meas tran signlevel find v(sign) at=9.4n
    if signlevel gt $vddval / 2
      set high = $middle
    else
      set low = $middle
    end
  end
  let arbiter_offset_ps = ($low + $high) / 2 * 1e12
else
  let arbiter_offset_ps = 1000
  echo "arbiter sign did not change over +-100 ps"
end
print arbiter_offset_ps
.endc
.end
