* ldo: regulation, load step, supply rejection, ripple, loop margin, start-up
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
alterparam rload = 300
reset
dc vsup 1.9 1.2 -0.002
let vlimit = $vreg_nominal * 0.99
let vreg_dc = v(vreg)
let vdd_min = -1
let dropout_mv = -1
meas dc vdd_min when vreg_dc=vlimit fall=1
if vdd_min > 0
  let dropout_mv = (vdd_min - vlimit) * 1e3
else
  set failed = 1
end
print dropout_mv

* supply rejection at 10 MHz and 4 mA
ac dec 20 1k 1g
let psrr = -db(v(vreg)/v(vdd))
let psrr_10mhz_db = -1
meas ac psrr_10mhz_db find psrr at=10meg
print psrr_10mhz_db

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

* start-up from en, settled within 1 % of the regulated value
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
else
  set failed = 1
end
print startup_us vreg_peak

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
