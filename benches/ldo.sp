* ldo: regulation, dropout, supply rejection, noise, loop margin, start-up
.include header.spice
.include cells.spice

.param rload=300
.param ripple=0
.param vsupply={vdd}
.param vref={vbg}
.param ton=1u
.param en_start=1

* supply with its wiring resistance
vsup sup 0 dc {vsupply} ac 1 sin({vsupply} {ripple/2} 10meg)
rsup sup vdd 0.1

* bandgap behind 1 k and the bias block's 10 uA
vbgs bg_src 0 dc {vref} ac 0
rbg bg_src vbg 1k
ibias 0 ib dc 10u

* enable through the logic's buffer
ven en_src 0 dc {vdd} pwl(0 {en_start*vdd} {ton} {en_start*vdd} {ton+0.2n} {vdd})
xen en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

xldo vdd 0 vbg ib en vreg ldo
rl vreg 0 {rload}

.options method=trap
.control
set num_threads=1
set failed = 0

* regulation at 4 mA
* The 10 uA into ib has its own source, so iq_ua is vdd current minus the load.
alterparam rload = 300
reset
op
let vreg_v = v(vreg)
let iq_ua = (-i(vsup) - v(vreg)/300) * 1e6
print vreg_v iq_ua
set vreg_nominal = "$&vreg_v"

* load regulation, 0.5 to 5 mA
alterparam rload = 2400
reset
op
let vreg_light = v(vreg)
set vreg_light = "$&vreg_light"
alterparam rload = 240
reset
op
let vreg_drop_mv = ($vreg_light - v(vreg)) * 1e3
print vreg_drop_mv

* dropout at 4 mA, taken where vreg sits 1 % under its regulated value
* The stack is 1.700 V (1.71 V less the ripple trough) over 1.224 V (vreg with vbg 2 % high),
* and it must exceed the dropout by 0.1 V.
alterparam rload = 300
reset
dc vsup 1.9 1.2 -0.002
let vlimit = $vreg_nominal * 0.99
let vreg_dc = v(vreg)
let vdd_min = -1
meas dc vdd_min when vreg_dc=vlimit fall=1
if vdd_min > 0
  let dropout_v = vdd_min - vlimit
  let stack_margin_v = 1.700 - 1.224 - 0.1 - dropout_v
  print dropout_v stack_margin_v
else
  set failed = 1
end

* ripple gain at 10 MHz and 4 mA
ac dec 20 1k 1g
let ripple = mag(v(vreg)/v(vdd))
let ripple_gain_10mhz = -1
meas ac ripple_gain_10mhz find ripple at=10meg
if ripple_gain_10mhz > 0
  let ripple_gain_10mhz_db = db(ripple_gain_10mhz)
  print ripple_gain_10mhz ripple_gain_10mhz_db
else
  set failed = 1
end

* output noise at 4 mA, worst from 1 to 10 MHz
* The 1 k in series with vbg is part of the bench and is counted.
noise v(vreg) vbgs dec 20 100k 100meg
setplot previous
let band = (real(frequency) ge 0.9999e6) * (real(frequency) le 1.0001e7)
let noise_nv_rthz = vecmax(onoise_spectrum * band) * 1e9
if noise_nv_rthz > 0
  print noise_nv_rthz
else
  set failed = 1
end

* loop gain from the closed-loop response, T = H / (1 - H) with H = fb / vbg
set pm_min = 1000
foreach load 2400 300 240
  alterparam rload = $load
  reset
  alter @vsup[acmag] = 0
  alter @vbgs[acmag] = 1
  ac dec 40 1k 1g
  let closed = v(xldo.fb) / v(vbg)
  let loop = closed / (1 - closed)
  let loop_mag = mag(loop)
  let loop_phase = 180 / pi * cph(loop)
  let ugb = -1
  let phase_ugb = -1000
  meas ac ugb when loop_mag=1 fall=1
  meas ac phase_ugb find loop_phase at=ugb
  let pm = 180 + phase_ugb
  if ugb < 0
    set failed = 1
    let pm = -1
  end
  let ugb_khz = ugb / 1e3
  echo "load $load ohm"
  print ugb_khz pm
  if pm < $pm_min
    set pm_min = "$&pm"
  end
end
let phase_margin_deg = $pm_min
print phase_margin_deg

* start-up from en, within 1 % of the regulated value and within 1 mV of the final value
alterparam rload = 300
alterparam en_start = 0
reset
tran 2n 12u
let band_low = $vreg_nominal * 0.99
let band_high = $vreg_nominal * 1.01
let t_en = -1
let t_low = -1
let t_high = -1
let startup_us = -1
meas tran t_en when v(en)=0.9 rise=1
meas tran t_low when v(vreg)=band_low cross=last
meas tran vreg_peak max v(vreg) from=1u to=12u
if vreg_peak > band_high
  meas tran t_high when v(vreg)=band_high cross=last
end
let t_last = t_low
if t_high > t_low
  let t_last = t_high
end
if t_en > 0 & t_low > t_en
  let startup_us = (t_last - t_en) * 1e6
  print startup_us vreg_peak
else
  set failed = 1
end

meas tran vreg_final avg v(vreg) from=11.5u to=12u
let settle_low = vreg_final - 1m
let settle_high = vreg_final + 1m
let t_below = -1
let t_above = 0
meas tran t_below when v(vreg)=settle_low cross=last
if vreg_peak > settle_high
  meas tran t_above when v(vreg)=settle_high cross=last
end
let t_settled = t_below
if t_above > t_below
  let t_settled = t_above
end
if t_en > 0 & t_below > t_en & t_settled < 11u
  let ldo_settle_ns = (t_settled - t_en) * 1e9
  print ldo_settle_ns
else
  set failed = 1
end

* ripple, 20 mV peak-to-peak at 10 MHz
alterparam en_start = 1
alterparam ripple = 0.02
reset
tran 0.5n 3u 1u
meas tran vreg_max max v(vreg) from=2u to=3u
meas tran vreg_min min v(vreg) from=2u to=3u
let vreg_ripple_mv_pp = (vreg_max - vreg_min) * 1e3
print vreg_ripple_mv_pp

* same ripple with the reference 2 % high, the dropout case at ss
alterparam vref = 0.612
reset
tran 0.5n 3u 1u
meas tran hi_max max v(vreg) from=2u to=3u
meas tran hi_min min v(vreg) from=2u to=3u
let vreg_hi_v = (hi_max + hi_min) / 2
let vreg_hi_ripple_mv_pp = (hi_max - hi_min) * 1e3
print vreg_hi_v vreg_hi_ripple_mv_pp

echo "failed_measures = $failed"
.endc
.end
