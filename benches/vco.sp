* vco bench: band table, tuning gain, vtune load and supply current
.include header.spice
.include cells.spice

.option num_threads=1 method=trap

* supplies, vreg as the LDO sets it
vvdd vdd 0 {vdd}
vldo ldo_out 0 {2*vbg}
rldo ldo_out vreg 1

* tuning voltage
* Each band runs one transient through seven levels, 4.2 ns each after a 10 ns start-up at 0.9 V.
* The band nearest 2440 MHz is run again with 0.7 V and 1.1 V as its first two levels.
* The top level is vdd - 0.4 V at every corner and is printed as v1400.
vtune_src tune_src 0 pwl(0 0.9 10n 0.9 10.1n 0.8 14.2n 0.8 14.3n 1.0 18.4n 1.0 18.5n 0.4 22.6n 0.4 22.7n 0.6 26.8n 0.6
+ 26.9n 1.2 31n 1.2 31.1n {vdd-0.4} 35.2n {vdd-0.4})
vtune_sense tune_src filter_out 0

* The loop reaches vtune through the filter's R3, which lets vtune ripple at twice the
* oscillator frequency. That ripple raises the frequency by about 7 MHz at tt against a
* stiff source, so the bench drives vtune through the same resistor.
xr3 filter_out vtune 0 sky130_fd_pr__res_high_po w=1.41 l=3.1

* settling switch across R3
* R3 and the vtune load take more than 1 ns to settle, which is a third of a level, so
* 100 ohm is placed across R3 for the first 0.7 ns of each level. That still leaves nearly
* all of the ripple, since the load is under 30 ohm at twice the oscillator frequency.
ssettle filter_out vtune settle 0 settle_switch
vsettle settle 0 pwl(0 0 10n 0 10.01n 1 10.7n 1 10.71n 0 14.2n 0 14.21n 1 14.9n 1 14.91n 0 18.4n 0 18.41n 1 19.1n 1
+ 19.11n 0 22.6n 0 22.61n 1 23.3n 1 23.31n 0 26.8n 0 26.81n 1 27.5n 1 27.51n 0 31n 0 31.01n 1 31.7n 1 31.71n 0)
.model settle_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

* charge drawn from vtune, 1 V per pC
* The vtune load is the change in this charge from the 0.8 V level to the 1.0 V level,
* each averaged over the same six whole cycles that time the frequency.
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
  save outp outn charge vldo#branch vtune xvco.var_ap xvco.var_bp
  tran 7.4p 35.2n 0 7.4p
  set run = $curplot
  let vd = v(outp) - v(outn)
  let missed = 0

  * oxide stress, group B highest and group A lowest against the well
  let stress_b = v(xvco.var_bp) - v(vtune)
  let stress_a = v(xvco.var_ap) - v(vtune)
  meas tran vgw_max max stress_b from=6.8n
  meas tran vgw_min min stress_a from=6.8n

  * six whole cycles at each level
  compose starts values 6.8n 11n 15.2n 19.4n 23.6n 27.8n 32n
  let index = 0
  foreach level 900 800 1000 400 600 1200 1400
    let start = starts[index]
    let ta = -1
    let tb = -1
    meas tran ta when vd=0 rise=1 td=$&start
    meas tran tb when vd=0 rise=7 td=$&start
    if ta > 0 & tb > ta
      let f{$level} = 6/(tb - ta)/1e6
      meas tran q{$level} avg v(charge) from=$&ta to=$&tb
      meas tran ilevel avg vldo#branch from=$&ta to=$&tb
    else
      let f{$level} = 0
      let q{$level} = 0
      let ilevel = 0
      let missed = missed + 1
    end
    let fnow = f{$level}
    let inow = -ilevel*1e3
    echo "f_b{$band}_v{$level} = $&fnow"
    echo "ivreg_b{$band}_v{$level}_ma = $&inow"
    if index = 0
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
alter @vtune_src[pwl] = [ 0 0.9 10n 0.9 10.1n 0.7 14.2n 0.7 14.3n 1.1 ]
save outp outn charge vldo#branch
tran 7.4p 18.4n 0 7.4p
let vd = v(outp) - v(outn)
compose starts values 11n 15.2n
let index = 0
foreach level 700 1100
  let start = starts[index]
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=1 td=$&start
  meas tran tb when vd=0 rise=7 td=$&start
  if ta > 0 & tb > ta
    let f{$level} = 6/(tb - ta)/1e6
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
  if index = 0
    alter vldo dc = $vreg_low
  else
    alter vldo dc = $vreg_high
  end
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
alter vldo dc = $vreg_nominal
let pushing = ($hand_f_high - $hand_f_low)/0.1
let conductance = ($hand_i_high - $hand_i_low)/0.1
echo "pushing_mhz_per_v = $&pushing"
echo "ivreg_slope_ma_per_v = $&conductance"
echo "vreg_v = $vreg_nominal"

if $?lock_missed
  setplot $results
  let failures = failures + 1
end
setplot $results
echo "meas_failures = $&failures"
echo "step_ps = 7.4"
.endc

.end
