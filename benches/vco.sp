* vco bench: band table, tuning gain, vtune load, supply current and pushing
.include header.spice
.include cells.spice

.option num_threads=1 method=trap

* supplies, vreg as the LDO sets it
* The ripple source is off except in the 10 MHz pushing run, where it starts at its trough
* so that vreg rises steadily through the measured quarter period.
vvdd vdd 0 {vdd}
vldo ldo_dc 0 {2*vbg}
vripple_wave ripple_wave 0 sin(0 0.02 10meg 0 0 -90)
vripple_on ripple_on 0 0
bripple ldo_out ldo_dc v = v(ripple_wave)*v(ripple_on)
rldo ldo_out vreg 1

* tuning voltage
* Each band starts at 0.9 V, where the operating point charges the varactors' coupling
* capacitors, and then rises through seven levels from 0.4 V, so that every level but the
* first follows a step of 0.2 V or less. A level is timed over four whole cycles from 1.8 ns
* after its step (3.6 ns for 0.4 V), which must end before the next step. The band nearest 2440 MHz is run again with 0.7 V and
* 1.1 V levels. The top level is vdd - 0.4 V at every corner and is printed as v1400.
vtune_src tune_src 0 pwl(0 0.9 8n 0.9 8.1n 0.4 14.1n 0.4 14.2n 0.6 18.3n 0.6 18.4n 0.8 22.5n 0.8 22.6n 0.9 26.7n 0.9
+ 26.8n 1.0 30.9n 1.0 31n 1.2 35.1n 1.2 35.2n {vdd-0.4} 39.6n {vdd-0.4})
vtune_sense tune_src filter_out 0

* The loop reaches vtune through the filter's R3, which lets vtune ripple at twice the
* oscillator frequency. That ripple raises the frequency by about 7 MHz at tt against a
* stiff source, so the bench drives vtune through the same resistor.
xr3 filter_out vtune 0 sky130_fd_pr__res_high_po w=1.41 l=3.1

* settling switch across R3
* R3 and the vtune load take more than 1 ns to settle, so 100 ohm is placed across R3 for
* the first 0.7 ns of each level. That still leaves nearly all of the ripple, since the
* load is under 30 ohm at twice the oscillator frequency. The varactors then still draw
* charge for a few nanoseconds, about 1 MHz of a 0.5 V step 1.8 ns after it.
ssettle filter_out vtune settle 0 settle_switch
vsettle settle 0 pwl(0 0 8.1n 0 8.11n 1 8.8n 1 8.81n 0 14.2n 0 14.21n 1 14.9n 1 14.91n 0 18.4n 0 18.41n 1 19.1n 1
+ 19.11n 0 22.6n 0 22.61n 1 23.3n 1 23.31n 0 26.8n 0 26.81n 1 27.5n 1 27.51n 0 31n 0 31.01n 1 31.7n 1 31.71n 0
+ 35.2n 0 35.21n 1 35.9n 1 35.91n 0)
.model settle_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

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
xvco vdd vreg 0 vtune b0 b1 b2 b3 outp outn vco
xcoil outp outn coil
xlo vdd 0 outp outn lop lon ck lo_buffer
xload_p lop 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xload_n lon 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xload_ck ck 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

* start-up kick, about 40 mV across the tank
ikick outp outn pulse(0 1m 0.1n 20p 20p 100p 1)

* running levels of the tank, the pfet sources and the coupled gates
* The tank's mean falls by about 0.2 V once the nfet pair swings, and the varactor gates,
* the pfet gates and the bank switches are coupled to it through capacitors that their
* bias resistors recharge over microseconds. Each transient therefore starts with the tank
* and ptail at their running means, so those capacitors start with their running charge.
* The tail gate sees ptail through the tail's overlap capacitance in the same way. A
* swinging gate's mean also sits above or below the level it starts at, by about 10 mV at
* the pfet gates, which is worth about 1.8 MHz once it has settled. So the pfet and varactor
* gates start that far from their bias, where they swing about their bias at once, and the
* bias nodes are held at their own levels so that the start does not drag them. Three
* calibration runs of band 8 at 0.9 V measure all of these.
.param cm_run=0.45 ptail_run=0.9 pgate_start=0.4 var_a_start=0.6 var_c_start=1.2 var_b_start=1.66
.param pgate_bias=0.4 bias_a=0.6 bias_b=1.66
.ic v(xvco.pgate_bias)={pgate_bias} v(xvco.bias_a)={bias_a} v(xvco.bias_b)={bias_b}
.ic v(outp)={cm_run} v(outn)={cm_run} v(xvco.ptail)={ptail_run}
.ic v(xvco.pgate_p)={pgate_start} v(xvco.pgate_n)={pgate_start} v(xvco.var_ap)={var_a_start} v(xvco.var_an)={var_a_start}
.ic v(xvco.var_cp)={var_c_start} v(xvco.var_cn)={var_c_start} v(xvco.var_bp)={var_b_start} v(xvco.var_bn)={var_b_start}

.control
set num_threads=1

* results plot
setplot new
set results = $curplot
let f400 = vector(16)
let f900 = vector(16)
let f1400 = vector(16)
let ivreg = vector(16)
let vgw_high = vector(16)
let vgw_low = vector(16)
let failures = 0
let lock_band = 0
let lock_error = 1e9
let supply = @vvdd[dc]
set supply_v = "$&supply"

* running levels from band 8 at 0.9 V
* The gates start at their bias levels from the operating point, and each pass moves their
* start by their running mean's distance from the bias. Note that reset undoes every alter.
alter vbit3 dc = $&supply
op
let bias_pgate = v(xvco.pgate_bias)
let bias_var_a = v(xvco.bias_a)
let bias_var_c = v(vreg)
let bias_var_b = v(xvco.bias_b)
set hand_pgate = "$&bias_pgate"
set hand_var_a = "$&bias_var_a"
set hand_var_c = "$&bias_var_c"
set hand_var_b = "$&bias_var_b"
set bias_pgate = "$&bias_pgate"
set bias_var_a = "$&bias_var_a"
set bias_var_c = "$&bias_var_c"
set bias_var_b = "$&bias_var_b"
setplot $results
alterparam pgate_bias = $bias_pgate
alterparam bias_a = $bias_var_a
alterparam bias_b = $bias_var_b
alterparam pgate_start = $hand_pgate
alterparam var_a_start = $hand_var_a
alterparam var_c_start = $hand_var_c
alterparam var_b_start = $hand_var_b
reset
foreach pass 1 2 3
  alter vbit3 dc = $&supply
  alter @vtune_src[pwl] = [ 0 0.9 40n 0.9 ]
  alter @vsettle[pwl] = [ 0 0 40n 0 ]
  save outp outn vreg xvco.ptail xvco.pgate_p xvco.pgate_bias xvco.var_ap xvco.bias_a xvco.var_cp xvco.var_bp xvco.bias_b
  tran 7.4p 12n 0 7.4p
  set run = $curplot
  let vd = v(outp) - v(outn)
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=1 td=9n
  meas tran tb when vd=0 rise=5 td=9n
  if ta > 0 & tb > ta
    let common = (v(outp) + v(outn))/2
    meas tran level_tank avg common from=$&ta to=$&tb
    meas tran level_ptail avg v(xvco.ptail) from=$&ta to=$&tb
    let gap_pgate = v(xvco.pgate_bias) - v(xvco.pgate_p)
    let gap_var_a = v(xvco.bias_a) - v(xvco.var_ap)
    let gap_var_c = v(vreg) - v(xvco.var_cp)
    let gap_var_b = v(xvco.bias_b) - v(xvco.var_bp)
    meas tran gap avg gap_pgate from=$&ta to=$&tb
    let next = $hand_pgate + gap
    set hand_pgate = "$&next"
    meas tran gap avg gap_var_a from=$&ta to=$&tb
    let next = $hand_var_a + gap
    set hand_var_a = "$&next"
    meas tran gap avg gap_var_c from=$&ta to=$&tb
    let next = $hand_var_c + gap
    set hand_var_c = "$&next"
    meas tran gap avg gap_var_b from=$&ta to=$&tb
    let next = $hand_var_b + gap
    set hand_var_b = "$&next"
  else
    let level_tank = 0.45
    let level_ptail = 0.9
    set lock_missed = 1
  end
  set hand_tank = "$&level_tank"
  set hand_ptail = "$&level_ptail"
  setplot $results
  destroy $run
  alterparam cm_run = $hand_tank
  alterparam ptail_run = $hand_ptail
  alterparam pgate_start = $hand_pgate
  alterparam var_a_start = $hand_var_a
  alterparam var_c_start = $hand_var_c
  alterparam var_b_start = $hand_var_b
  reset
end
echo "cm_run_v = $hand_tank"
echo "ptail_run_v = $hand_ptail"

* the gates' starts against their bias, carried to the pushing runs
setplot $results
let offset_pgate = $hand_pgate - $bias_pgate
let offset_var_a = $hand_var_a - $bias_var_a
let offset_var_b = $hand_var_b - $bias_var_b
let offset_var_c = $hand_var_c - $bias_var_c
set offset_pgate = "$&offset_pgate"
set offset_var_a = "$&offset_var_a"
set offset_var_b = "$&offset_var_b"
set offset_var_c = "$&offset_var_c"
let offset_mv = offset_pgate*1e3
echo "pgate_offset_mv = $&offset_mv"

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
  save outp outn charge vldo#branch vvdd#branch vtune xvco.var_ap xvco.var_bp
  tran 7.4p 39.6n 0 7.4p
  set run = $curplot
  let vd = v(outp) - v(outn)
  let missed = 0

  * oxide stress, group B highest and group A lowest against the well
  let stress_b = v(xvco.var_bp) - v(vtune)
  let stress_a = v(xvco.var_ap) - v(vtune)
  meas tran vgw_max max stress_b from=6.8n
  meas tran vgw_min min stress_a from=6.8n

  * four whole cycles at each level
  compose starts values 11.7n 16n 20.2n 24.4n 28.6n 32.8n 37n
  let index = 0
  foreach level 400 600 800 900 1000 1200 1400
    let start = starts[index]
    let ta = -1
    let tb = -1
    meas tran ta when vd=0 rise=1 td=$&start
    meas tran tb when vd=0 rise=5 td=$&start
    if ta > 0 & tb > ta & tb < start + 2.4n
      let f{$level} = 4/(tb - ta)/1e6
      meas tran q{$level} avg v(charge) from=$&ta to=$&tb
      meas tran ilevel avg vldo#branch from=$&ta to=$&tb
      meas tran isupply avg vvdd#branch from=$&ta to=$&tb
    else
      let f{$level} = 0
      let q{$level} = 0
      let ilevel = 0
      let isupply = 0
      let missed = missed + 1
    end
    let fnow = f{$level}
    let inow = -ilevel*1e3
    let pnow = -isupply*$supply_v*1e3
    echo "f_b{$band}_v{$level} = $&fnow"
    echo "ivreg_b{$band}_v{$level}_ma = $&inow"
    echo "vdd_b{$band}_v{$level}_mw = $&pnow"
    if $level = 900
      meas tran iavg avg vldo#branch from=$&ta to=$&tb
      meas tran peak max vd from=$&ta to=$&tb
      let ivreg_band = -iavg*1e3
      let amp_mv = peak*1e3
    end
    let index = index + 1
  end

  * gain and vtune load at 0.9 V
  let kvco = (f1000 - f800)/0.2
  let cvtune = (q1000 - q800)/0.2*1e3
  echo "kvco_b{$band} = $&kvco"
  echo "cvtune_b{$band}_ff = $&cvtune"
  echo "amp_b{$band}_mv = $&amp_mv"
  echo "ivreg_b{$band}_ma = $&ivreg_band"

  * carry to the results plot
  set hand_f400 = "$&f400"
  set hand_f900 = "$&f900"
  set hand_f1400 = "$&f1400"
  set hand_ivreg = "$&ivreg_band"
  set hand_missed = "$&missed"
  set hand_vgw_max = "$&vgw_max"
  set hand_vgw_min = "$&vgw_min"
  setplot $results
  let f400[$band] = $hand_f400
  let f900[$band] = $hand_f900
  let f1400[$band] = $hand_f1400
  let ivreg[$band] = $hand_ivreg
  let vgw_high[$band] = $hand_vgw_max
  let vgw_low[$band] = $hand_vgw_min
  let failures = failures + $hand_missed
  if abs($hand_f900 - 2440) < lock_error
    let lock_error = abs($hand_f900 - 2440)
    let lock_band = $band
  end
  destroy $run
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
let vgw_max = vecmax(vgw_high)
let vgw_min = vecmin(vgw_low)
echo "band_low_mhz = $&band_low"
echo "band_high_mhz = $&band_high"
echo "band_overlap_mhz = $&band_overlap"
echo "ivreg_ma = $&ivreg_max"
echo "varactor_vgw_max_v = $&vgw_max"
echo "varactor_vgw_min_v = $&vgw_min"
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
alter @vtune_src[pwl] = [ 0 0.9 8n 0.9 8.1n 0.5 12.2n 0.5 12.3n 0.7 16.4n 0.7 16.5n 0.9 20.6n 0.9 20.7n 1.1 25n 1.1 ]
alter @vsettle[pwl] = [ 0 0 8.1n 0 8.11n 1 8.8n 1 8.81n 0 12.3n 0 12.31n 1 13n 1 13.01n 0 16.5n 0 16.51n 1 17.2n 1 17.21n 0 20.7n 0 20.71n 1 21.4n 1 21.41n 0 ]
save outp outn charge vldo#branch vreg xvco.ptail xvco.tail_gate xvco.pgate_bias xvco.pgate_p xvco.pgate_n xvco.var_ap xvco.var_an xvco.var_bp xvco.var_bn xvco.var_cp xvco.var_cn xvco.bias_a xvco.bias_b xvco.replica_gate
tran 7.4p 25n 0 7.4p
let vd = v(outp) - v(outn)

* slow nodes at 0.9 V, their levels over four whole cycles
* The loop's transistor run starts the tank and ptail at their running levels and the
* coupled gates at their starts, corrected here by the lock band's own gaps.
let ta = -1
let tb = -1
meas tran ta when vd=0 rise=1 td=18.3n
meas tran tb when vd=0 rise=5 td=18.3n
if ta > 0 & tb > ta & tb < 20.7n
  let common = (v(outp) + v(outn))/2
  meas tran slow_tank avg common from=$&ta to=$&tb
  echo "slow_tank_v = $&slow_tank"
  foreach node ptail tail_gate pgate_bias pgate_p pgate_n var_ap var_an var_bp var_bn var_cp var_cn bias_a bias_b replica_gate
    meas tran slow_level avg v(xvco.$node) from=$&ta to=$&tb
    echo "slow_{$node}_v = $&slow_level"
  end
  let gap_pgate = v(xvco.pgate_bias) - (v(xvco.pgate_p) + v(xvco.pgate_n))/2
  let gap_var_a = v(xvco.bias_a) - (v(xvco.var_ap) + v(xvco.var_an))/2
  let gap_var_c = v(vreg) - (v(xvco.var_cp) + v(xvco.var_cn))/2
  let gap_var_b = v(xvco.bias_b) - (v(xvco.var_bp) + v(xvco.var_bn))/2
  meas tran gap avg gap_pgate from=$&ta to=$&tb
  let start_level = $hand_pgate + gap
  echo "start_pgate_v = $&start_level"
  meas tran gap avg gap_var_a from=$&ta to=$&tb
  let start_level = $hand_var_a + gap
  echo "start_var_a_v = $&start_level"
  meas tran gap avg gap_var_c from=$&ta to=$&tb
  let start_level = $hand_var_c + gap
  echo "start_var_c_v = $&start_level"
  meas tran gap avg gap_var_b from=$&ta to=$&tb
  let start_level = $hand_var_b + gap
  echo "start_var_b_v = $&start_level"
else
  set lock_missed = 1
end
compose starts values 14.1n 22.5n
let index = 0
foreach level 700 1100
  let start = starts[index]
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=1 td=$&start
  meas tran tb when vd=0 rise=5 td=$&start
  if ta > 0 & tb > ta & tb < start + 2.4n
    let f{$level} = 4/(tb - ta)/1e6
    meas tran ilevel avg vldo#branch from=$&ta to=$&tb
  else
    let f{$level} = 0
    let ilevel = 0
    set lock_missed = 1
  end
  let fnow = f{$level}
  let inow = -ilevel*1e3
  echo "f_b{$lock}_v{$level} = $&fnow"
  echo "ivreg_b{$lock}_v{$level}_ma = $&inow"
  let index = index + 1
end

* lock band at 0.9 V with vreg 50 mV either side: static pushing and the current's slope
setplot $results
let index = 0
let vreg_nominal = @vldo[dc]
let vreg_low = vreg_nominal - 0.05
let vreg_high = vreg_nominal + 0.05
set vreg_nominal = "$&vreg_nominal"
set vreg_low = "$&vreg_low"
set vreg_high = "$&vreg_high"
foreach side low high
  * ptail and the gates' biases follow vreg, so their starts move with them, each gate
  * keeping its offset from its bias; reset undoes the alters
  if index = 0
    set vreg_side = $vreg_low
    let ptail_side = $hand_ptail - 0.05
  else
    set vreg_side = $vreg_high
    let ptail_side = $hand_ptail + 0.05
  end
  set hand_ptail_side = "$&ptail_side"
  alter vbit0 dc = $&bit0
  alter vbit1 dc = $&bit1
  alter vbit2 dc = $&bit2
  alter vbit3 dc = $&bit3
  alter vldo dc = $vreg_side
  alter @vtune_src[pwl] = [ 0 0.9 40n 0.9 ]
  save all
  op
  let side_pgate = v(xvco.pgate_bias) + ($offset_pgate)
  let side_var_a = v(xvco.bias_a) + ($offset_var_a)
  let side_var_c = v(vreg) + ($offset_var_c)
  let side_var_b = v(xvco.bias_b) + ($offset_var_b)
  let side_bias_pgate = v(xvco.pgate_bias)
  let side_bias_a = v(xvco.bias_a)
  let side_bias_b = v(xvco.bias_b)
  set side_pgate = "$&side_pgate"
  set side_var_a = "$&side_var_a"
  set side_var_c = "$&side_var_c"
  set side_var_b = "$&side_var_b"
  set side_bias_pgate = "$&side_bias_pgate"
  set side_bias_a = "$&side_bias_a"
  set side_bias_b = "$&side_bias_b"
  setplot $results
  alterparam pgate_bias = $side_bias_pgate
  alterparam bias_a = $side_bias_a
  alterparam bias_b = $side_bias_b
  alterparam ptail_run = $hand_ptail_side
  alterparam pgate_start = $side_pgate
  alterparam var_a_start = $side_var_a
  alterparam var_c_start = $side_var_c
  alterparam var_b_start = $side_var_b
  reset
  alter vbit0 dc = $&bit0
  alter vbit1 dc = $&bit1
  alter vbit2 dc = $&bit2
  alter vbit3 dc = $&bit3
  alter vldo dc = $vreg_side
  alter @vtune_src[pwl] = [ 0 0.9 40n 0.9 ]
  alter @vsettle[pwl] = [ 0 0 40n 0 ]
  save outp outn vldo#branch
  tran 7.4p 13.2n 0 7.4p
  let vd = v(outp) - v(outn)
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=1 td=6.8n
  meas tran tb when vd=0 rise=7 td=6.8n
  if ta > 0 & tb > ta
    let f_side = 6/(tb - ta)/1e6
    meas tran iavg avg vldo#branch from=$&ta to=$&tb
    let i_side = -iavg*1e3
  else
    let f_side = 0
    let i_side = 0
    set lock_missed = 1
  end
  echo "f_b{$lock}_vreg_{$side} = $&f_side"
  echo "ivreg_b{$lock}_vreg_{$side}_ma = $&i_side"
  set hand_f_{$side} = "$&f_side"
  set hand_i_{$side} = "$&i_side"
  setplot $results
  let index = 1
end
alterparam ptail_run = $hand_ptail
alterparam pgate_start = $hand_pgate
alterparam var_a_start = $hand_var_a
alterparam var_c_start = $hand_var_c
alterparam var_b_start = $hand_var_b
alterparam pgate_bias = $bias_pgate
alterparam bias_a = $bias_var_a
alterparam bias_b = $bias_var_b
reset
alter vbit0 dc = $&bit0
alter vbit1 dc = $&bit1
alter vbit2 dc = $&bit2
alter vbit3 dc = $&bit3
let pushing = ($hand_f_high - $hand_f_low)/0.1
let conductance = ($hand_i_high - $hand_i_low)/0.1
echo "pushing_mhz_per_v = $&pushing"
echo "ivreg_slope_ma_per_v = $&conductance"
echo "vreg_v = $vreg_nominal"

* pushing at 10 MHz in the lock band at 0.9 V
* 20 mV of 10 MHz ripple rides on vreg, rising from its trough at t = 0. The frequency
* and vreg are averaged over five windows of nine cycles from 4.6 ns to the ripple's zero
* crossing at 25 ns, and the pushing is the slope of one against the other. The varactor
* and bias filters pass none of it, and the core's own paths settle within a nanosecond.
alter vripple_on dc = 1
alter @vtune_src[pwl] = [ 0 0.9 30n 0.9 ]
alter @vsettle[pwl] = [ 0 0 30n 0 ]
save outp outn vreg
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
echo "pushing_10mhz_mhz_per_v = $hand_push"

if $?lock_missed
  setplot $results
  let failures = failures + 1
end
setplot $results
echo "meas_failures = $&failures"
echo "step_ps = 7.4"
.endc

.end
