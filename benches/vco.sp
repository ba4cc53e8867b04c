* vco bench: band table, tuning gain, vtune load, start-up gain, supply pushing and current on the LDO
.include header.spice
.include cells.spice

.option num_threads=1 method=trap

* supplies and pins, as the loop deck has them
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.2
vbandgap vbg_src 0 {vbg}
rbandgap vbg_src vbg 1k
ven en 0 {vdd}

* bias and LDO as the top level wires them
xbias vdd 0 en vbg ibn ibp icp idtc bias
xldo vdd 0 vbg ibn en ldo_out ldo
vicp icp 0 0.9
vidtc idtc 0 0.9
vibp ibp 0 {vdd - 0.9}

* vreg from the LDO
* The oscillator is fed through 1 ohm, which the loop bench takes as the bench's supply
* resistance. The ripple source is off except in the 10 MHz pushing run, where it starts
* at its trough so that vreg rises steadily through the measured quarter period.
vripple_wave ripple_wave 0 sin(0 0.02 10meg 0 0 -90)
vripple_on ripple_on 0 0
bripple ldo_out ripple_out v = v(ripple_wave)*v(ripple_on)
rfeed ripple_out sense 1
vsense sense vreg 0

* start-up load
* The LDO takes microseconds to follow a change of load, so it must start at the running
* oscillator's current and must not lose charge while the oscillation builds up. A current
* on the LDO output makes up the difference at the start and fades out within 2.5 ns, and a
* 1 ns pulse returns the charge that the build-up takes. Both are calibrated below.
vbalance_level balance_level 0 0
vbalance_shape balance_shape 0 pwl(0 1 0.5n 1 2.5n 0)
vrefill_level refill_level 0 0
vrefill_shape refill_shape 0 pwl(0 0 0.1n 1 1n 1 1.1n 0)
bbalance ldo_out 0 i = v(balance_level)*v(balance_shape) + v(refill_level)*v(refill_shape)

* tuning voltage
* Each band runs one transient at 0.9 V for 7.2 ns and then at 0.8 V, 1.0 V, 0.4 V and
* vdd - 0.4 V for 4.2 ns each. Every level is timed over four whole cycles from 1.8 ns
* after its step, when vtune is within 4 percent of the step behind R3. The band nearest
* 2440 MHz is run again at 0.9 V, 0.7 V and 1.1 V. The top level is printed as v1400 at
* every corner. The pushing runs hold 0.9 V.
vtune_steps tune_steps 0 pwl(0 0 7.2n 0 7.3n -0.1 11.4n -0.1 11.5n 0.1 15.6n 0.1 15.7n -0.5 19.8n -0.5 19.9n {vdd-1.3})
vtune_on tune_on 0 1
vlock_steps lock_steps 0 pwl(0 0 7.2n 0 7.3n -0.2 11.4n -0.2 11.5n 0.2)
vlock_on lock_on 0 0
btune tune_src 0 v = 0.9 + v(tune_steps)*v(tune_on) + v(lock_steps)*v(lock_on)
vtune_sense tune_src filter_out 0

* The loop reaches vtune through the filter's R3, which lets vtune ripple at twice the
* oscillator frequency. With the first cut that ripple raised the frequency by about 7 MHz
* at tt against a stiff source, so the bench drives vtune through the same resistor.
xr3 filter_out vtune 0 sky130_fd_pr__res_high_po w=1.41 l=3.1

* charge drawn from vtune, 1 V per pC
* The vtune load is the change in this charge from the 0.8 V level to the 1.0 V level,
* each averaged over the same four whole cycles that time the frequency.
fcharge 0 charge vtune_sense 1
ccharge charge 0 1p
rcharge charge 0 1e12

* band bits through kit buffers
vbit0 logic_b0 0 0
vbit1 logic_b1 0 0
vbit2 logic_b2 0 0
vbit3 logic_b3 0 0
xbuf0 logic_b0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xbuf1 logic_b1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuf2 logic_b2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbuf3 logic_b3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2

* oscillator, coil and its buffer with their loads
xvco vreg 0 vtune b0 b1 b2 b3 outp outn vco
xcoil outp outn coil
xlo vdd 0 outp outn lop lon ck lo_buffer
xload_p lop 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xload_n lon 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xload_ck ck 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

* start-up kick, about 40 mV across the tank
ikick outp outn pulse(0 1m 0.1n 20p 20p 100p 1)

* admittance probe for the start-up gain, zero outside the ac analysis
iprobe outn outp dc 0 ac 1

* running levels of the tank and the pfet sources
* The tank's mean falls by about 0.2 V once the nfet pair swings, and the varactor gates,
* the pfet gates and the bank switches are coupled to it through capacitors that their
* bias resistors recharge over microseconds. Each transient therefore starts with the
* tank and ptail held at their running means, which the calibration runs below measure,
* so those capacitors start with their running charge. The tail gate sees ptail through the tail
* device's overlap capacitance in the same way.
.param cm_run=0.45 ptail_run=0.9
.ic v(outp)={cm_run} v(outn)={cm_run} v(xvco.ptail)={ptail_run}

.control
set num_threads=1

* results plot
setplot new
set results = $curplot
let f400 = vector(16)
let f900 = vector(16)
let f1400 = vector(16)
let ivreg = vector(16)
let gains = vector(16)
let failures = 0
let lock_band = 0
let lock_error = 1e9
let drift_worst = 0
let current_worst = 0
let supply = @vsupply[dc]
let bandgap = @vbandgap[dc]
save outp outn charge vreg ldo_out vsense#branch xvco.pgate_p xvco.pgate_n xvco.ptail

* running levels and start-up load, from band 8 at 0.9 V
* The second pass starts from the levels that the first measured and also measures the
* charge that the build-up takes. Note that reset undoes every alter.
set hand_balance = 0
set hand_refill = 0
foreach pass 1 2
  alter vbit3 dc = $&supply
  alter vbalance_level dc = $hand_balance
  tran 7.4p 7.2n 0 7.4p
  set run = $curplot
  let vd = v(outp) - v(outn)
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=1 td=4.6n
  meas tran tb when vd=0 rise=5 td=4.6n
  if ta > 0 & tb > ta
    let common = (v(outp) + v(outn))/2
    meas tran level_tank avg common from=$&ta to=$&tb
    meas tran level_ptail avg v(xvco.ptail) from=$&ta to=$&tb
    meas tran current_run avg vsense#branch from=$&ta to=$&tb
    let balance = current_run - vsense#branch[0]
    let excess = vsense#branch - current_run
    meas tran charge_core integ excess from=0 to=$&ta
    let refill = -(charge_core + balance*1.5e-9)/1e-9
  else
    let level_tank = 0.45
    let level_ptail = 0.9
    let balance = 0
    let refill = 0
    set lock_missed = 1
  end
  set hand_balance = "$&balance"
  set hand_refill = "$&refill"
  set hand_tank = "$&level_tank"
  set hand_ptail = "$&level_ptail"
  setplot $results
  destroy $run
  alterparam cm_run = $hand_tank
  alterparam ptail_run = $hand_ptail
  reset
end
let balance_ma = $hand_balance*1e3
let refill_ma = $hand_refill*1e3
echo "cm_run_v = $hand_tank"
echo "ptail_run_v = $hand_ptail"
echo "balance_ma = $&balance_ma"
echo "refill_ma = $&refill_ma"
alter vbalance_level dc = $hand_balance
alter vrefill_level dc = $hand_refill

* band loop
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code = $band
  let bit0 = supply*(code - 2*floor(code/2))
  let bit1 = supply*(floor(code/2) - 2*floor(code/4))
  let bit2 = supply*(floor(code/4) - 2*floor(code/8))
  let bit3 = supply*floor(code/8)
  alter vbit0 dc = $&bit0
  alter vbit1 dc = $&bit1
  alter vbit2 dc = $&bit2
  alter vbit3 dc = $&bit3

  * operating point at rest, for the start-up gain
  op
  let gm_n = @m.xvco.xcore_np.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gm_p = @m.xvco.xcore_pp.msky130_fd_pr__pfet_01v8_lvt[gm]
  set hand_gm_n = "$&gm_n"
  set hand_gm_p = "$&gm_p"
  set op_plot = $curplot

  * start-up gain
  * At the frequency where the tank admittance is real, the pair's negative conductance
  * (gm_n + h gm_p)/2, with h the share of the swing that reaches the pfet gates, is
  * compared with everything that the admittance shows on top of it.
  ac lin 71 1.8g 3.2g
  set ac_plot = $curplot
  let y = 1/v(outp,outn)
  let y_imag = imag(y)
  let y_real = real(y)
  let share = real((v(xvco.pgate_p) - v(xvco.pgate_n))/v(outn,outp))
  let fres = -1
  meas ac fres when y_imag=0 cross=1
  if fres > 0
    meas ac g_net find y_real at=$&fres
    meas ac h find share at=$&fres
    let g_neg = ($hand_gm_n + h*$hand_gm_p)/2
    let startup = g_neg/(g_neg + g_net)
  else
    let startup = 0
  end
  echo "startup_gain_b{$band} = $&startup"
  set hand_startup = "$&startup"

  * tuning levels
  tran 7.4p 24.2n 0 7.4p
  set run = $curplot
  let vd = v(outp) - v(outn)
  let missed = 0
  let current_level_worst = 0

  * four whole cycles at each level
  compose starts values 4.6n 9.1n 13.3n 17.5n 21.7n
  let index = 0
  foreach level 900 800 1000 400 1400
    let start = starts[index]
    let ta = -1
    let tb = -1
    meas tran ta when vd=0 rise=1 td=$&start
    meas tran tb when vd=0 rise=5 td=$&start
    if ta > 0 & tb > ta
      let f{$level} = 4/(tb - ta)/1e6
      meas tran q{$level} avg v(charge) from=$&ta to=$&tb
      meas tran ilevel avg vsense#branch from=$&ta to=$&tb
    else
      let f{$level} = 0
      let q{$level} = 0
      let ilevel = 0
      let missed = missed + 1
    end
    let fnow = f{$level}
    let inow = ilevel*1e3
    echo "f_b{$band}_v{$level} = $&fnow"
    echo "ivreg_b{$band}_v{$level}_ma = $&inow"
    if inow > current_level_worst
      let current_level_worst = inow
    end
    if index = 0
      let ivreg_band = 0
      let amp_mv = 0
      let vreg_run = 0
      if ta > 0 & tb > ta
        meas tran iavg avg vsense#branch from=$&ta to=$&tb
        meas tran peak max vd from=$&ta to=$&tb
        meas tran vreg_run avg v(ldo_out) from=$&ta to=$&tb
        let ivreg_band = iavg*1e3
        let amp_mv = peak*1e3
      end
    end
    let index = index + 1
  end

  * LDO output against its start, the check that the LDO started settled
  let drift = (vreg_run - v(ldo_out)[0])*1e3
  if vreg_run = 0
    let drift = 1e3
  end

  * gain and vtune load at 0.9 V
  let kvco = (f1000 - f800)/0.2
  let cvtune = (q1000 - q800)/0.2*1e3
  echo "kvco_b{$band} = $&kvco"
  echo "cvtune_b{$band}_ff = $&cvtune"
  echo "amp_b{$band}_mv = $&amp_mv"
  echo "ivreg_b{$band}_ma = $&ivreg_band"
  echo "vreg_drift_b{$band}_mv = $&drift"

  * carry to the results plot
  set hand_f400 = "$&f400"
  set hand_f900 = "$&f900"
  set hand_f1400 = "$&f1400"
  set hand_ivreg = "$&ivreg_band"
  set hand_missed = "$&missed"
  set hand_drift = "$&drift"
  set hand_current = "$&current_level_worst"
  setplot $results
  let f400[$band] = $hand_f400
  let f900[$band] = $hand_f900
  let f1400[$band] = $hand_f1400
  let ivreg[$band] = $hand_ivreg
  let gains[$band] = $hand_startup
  let failures = failures + $hand_missed
  if $hand_current > current_worst
    let current_worst = $hand_current
  end
  if abs($hand_drift) > abs(drift_worst)
    let drift_worst = $hand_drift
  end
  if abs($hand_f900 - 2440) < lock_error
    let lock_error = abs($hand_f900 - 2440)
    let lock_band = $band
  end
  destroy $run
  destroy $ac_plot
  destroy $op_plot
end

* band set
setplot $results
let band_low = vecmin(f400)
let band_high = vecmax(f1400)
* A band overlaps the next lower one from its 0.4 V bottom to that band's top.
let band_overlap = 1e9
let index = 0
while index < 15
  let overlap = f1400[index + 1] - f400[index]
  if overlap < band_overlap
    let band_overlap = overlap
  end
  let index = index + 1
end
let ivreg_max = vecmax(ivreg)
let startup_worst = vecmin(gains)
echo "band_low_mhz = $&band_low"
echo "band_high_mhz = $&band_high"
echo "band_overlap_mhz = $&band_overlap"
echo "ivreg_ma = $&ivreg_max"
echo "startup_gain = $&startup_worst"
echo "vreg_drift_mv = $&drift_worst"
echo "lock_band = $&lock_band"

* lock band at 0.7 V and 1.1 V
let lock_code = lock_band
set lock = "$&lock_band"
let bit0 = supply*(lock_code - 2*floor(lock_code/2))
let bit1 = supply*(floor(lock_code/2) - 2*floor(lock_code/4))
let bit2 = supply*(floor(lock_code/4) - 2*floor(lock_code/8))
let bit3 = supply*floor(lock_code/8)
alter vbit0 dc = $&bit0
alter vbit1 dc = $&bit1
alter vbit2 dc = $&bit2
alter vbit3 dc = $&bit3
alter vtune_on dc = 0
alter vlock_on dc = 1
tran 7.4p 15.8n 0 7.4p
set run = $curplot
let vd = v(outp) - v(outn)
compose starts values 4.6n 9.1n 13.3n
let index = 0
foreach level 900 700 1100
  let start = starts[index]
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=1 td=$&start
  meas tran tb when vd=0 rise=5 td=$&start
  if ta > 0 & tb > ta
    let fnow = 4/(tb - ta)/1e6
    meas tran ilevel avg vsense#branch from=$&ta to=$&tb
    meas tran vsupply_side avg v(ldo_out) from=$&ta to=$&tb
  else
    let fnow = 0
    let ilevel = 0
    let vsupply_side = 0
    set lock_missed = 1
  end
  let inow = ilevel*1e3
  if index = 0
    set vreg_nominal = "$&vsupply_side"
  else
    echo "f_b{$lock}_v{$level} = $&fnow"
    echo "ivreg_b{$lock}_v{$level}_ma = $&inow"
    set hand_current = "$&inow"
    setplot $results
    if $hand_current > current_worst
      let current_worst = $hand_current
    end
    setplot $run
  end
  let index = index + 1
end
destroy $run
alter vlock_on dc = 0
setplot $results
echo "ivreg_max_ma = $&current_worst"

* static pushing in the lock band at 0.9 V
* vbg moves by 25 mV either way, so vreg moves by about 50 mV, and each run starts from
* its own operating point with the varactor and bias filters settled at that vreg.
setplot $results
let index = 0
foreach side low high
  if index = 0
    let bandgap_side = bandgap - 0.025
  else
    let bandgap_side = bandgap + 0.025
  end
  * ptail moves with vreg, so its starting level moves with it
  let ptail_side = $hand_ptail + 2*(bandgap_side - bandgap)
  set hand_ptail_side = "$&ptail_side"
  alterparam ptail_run = $hand_ptail_side
  reset
  alter vbit0 dc = $&bit0
  alter vbit1 dc = $&bit1
  alter vbit2 dc = $&bit2
  alter vbit3 dc = $&bit3
  alter vtune_on dc = 0
  alter vbalance_level dc = $hand_balance
  alter vbandgap dc = $&bandgap_side
  alter vrefill_level dc = $hand_refill
  tran 7.4p 7.2n 0 7.4p
  set run = $curplot
  let vd = v(outp) - v(outn)
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=1 td=4.6n
  meas tran tb when vd=0 rise=5 td=4.6n
  if ta > 0 & tb > ta
    let f_side = 4/(tb - ta)/1e6
    meas tran iavg avg vsense#branch from=$&ta to=$&tb
    meas tran v_side avg v(vreg) from=$&ta to=$&tb
    let i_side = iavg*1e3
  else
    let f_side = 0
    let i_side = 0
    let v_side = 0
    set lock_missed = 1
  end
  echo "f_b{$lock}_vreg_{$side} = $&f_side"
  echo "ivreg_b{$lock}_vreg_{$side}_ma = $&i_side"
  echo "vreg_{$side}_v = $&v_side"
  set hand_f_{$side} = "$&f_side"
  set hand_i_{$side} = "$&i_side"
  set hand_v_{$side} = "$&v_side"
  setplot $results
  destroy $run
  let index = 1
end
alterparam ptail_run = $hand_ptail
reset
alter vbit0 dc = $&bit0
alter vbit1 dc = $&bit1
alter vbit2 dc = $&bit2
alter vbit3 dc = $&bit3
alter vtune_on dc = 0
alter vbalance_level dc = $hand_balance
alter vrefill_level dc = $hand_refill
let span = $hand_v_high - $hand_v_low
if span < 0.05
  let span = 1e-9
  set lock_missed = 1
end
let pushing = ($hand_f_high - $hand_f_low)/span
let conductance = ($hand_i_high - $hand_i_low)/span
echo "pushing_mhz_per_v = $&pushing"
echo "ivreg_slope_ma_per_v = $&conductance"
echo "vreg_v = $vreg_nominal"

* pushing at 10 MHz in the lock band
* 20 mV of 10 MHz ripple rides on vreg behind the LDO, rising from its trough at t = 0.
* The frequency and vreg are averaged over five windows of nine cycles from 4.6 ns to the
* ripple's zero crossing at 25 ns, and the pushing is the slope of one against the other. The
* varactor and bias filters pass none of it, and the core's own paths settle within a
* nanosecond or so, which keeps the frequency in phase with vreg.
alter vripple_on dc = 1
tran 7.4p 27.6n 0 7.4p
set run = $curplot
let vd = v(outp) - v(outn)
let window_f = vector(5)
let window_v = vector(5)
let found = 0
let index = 0
while index < 5
  let start = 4.6n + index*4.5n
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=1 td=$&start
  meas tran tb when vd=0 rise=10 td=$&start
  if ta > 0 & tb > ta
    meas tran v_window avg v(vreg) from=$&ta to=$&tb
    let window_f[index] = 9/(tb - ta)
    let window_v[index] = v_window
    let found = found + 1
  end
  let index = index + 1
end
let push_fast = 0
if found = 5
  let df = window_f - mean(window_f)
  let dv = window_v - mean(window_v)
  let push_fast = mean(df*dv)/mean(dv*dv)/1e6
else
  set lock_missed = 1
end
set hand_push = "$&push_fast"
setplot $results
destroy $run
alter vripple_on dc = 0
echo "pushing_10mhz_b{$lock}_mhz_per_v = $hand_push"
echo "pushing_10mhz_mhz_per_v = $hand_push"

if $?lock_missed
  let failures = failures + 1
end
echo "meas_failures = $&failures"
echo "step_ps = 7.4"
.endc

.end
