* vtune_window: threshold spread from device mismatch, 20 copies in one deck
.include header.spice
.include cells.spice

* Each copy draws its own mismatch when the netlist is parsed, so one run
* gives 20 samples from the header's fixed seed.
.param MC_MM_SWITCH=1

.param low_tap={2*vdd/9}
.param high_tap={7*vdd/9}
vsupply supply 0 {vdd}

* 1 mV/us through each threshold, down and up
vtune vtune 0 pwl(0 {low_tap+0.06} 5u {low_tap+0.06} 125u {low_tap-0.06} 245u {low_tap+0.06}
+ 250u {high_tap-0.06} 370u {high_tap+0.06} 490u {high_tap-0.06})

xwindow1 supply 0 supply vtune low1 high1 vtune_window
xwindow2 supply 0 supply vtune low2 high2 vtune_window
xwindow3 supply 0 supply vtune low3 high3 vtune_window
xwindow4 supply 0 supply vtune low4 high4 vtune_window
xwindow5 supply 0 supply vtune low5 high5 vtune_window
xwindow6 supply 0 supply vtune low6 high6 vtune_window
xwindow7 supply 0 supply vtune low7 high7 vtune_window
xwindow8 supply 0 supply vtune low8 high8 vtune_window
xwindow9 supply 0 supply vtune low9 high9 vtune_window
xwindow10 supply 0 supply vtune low10 high10 vtune_window
xwindow11 supply 0 supply vtune low11 high11 vtune_window
xwindow12 supply 0 supply vtune low12 high12 vtune_window
xwindow13 supply 0 supply vtune low13 high13 vtune_window
xwindow14 supply 0 supply vtune low14 high14 vtune_window
xwindow15 supply 0 supply vtune low15 high15 vtune_window
xwindow16 supply 0 supply vtune low16 high16 vtune_window
xwindow17 supply 0 supply vtune low17 high17 vtune_window
xwindow18 supply 0 supply vtune low18 high18 vtune_window
xwindow19 supply 0 supply vtune low19 high19 vtune_window
xwindow20 supply 0 supply vtune low20 high20 vtune_window

.control
set num_threads=1
tran 50n 490u 0 500n
meas tran vdd_value find v(supply) at=1u
let edge = vdd_value/2
set half = "$&edge"

let samples = 20
let found = 0
let low_sum = 0
let low_square = 0
let high_sum = 0
let high_square = 0
let hysteresis_min = 1
let hysteresis_max = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let low_rise = -1
  let low_fall = -1
  let high_rise = -1
  let high_fall = -1
  meas tran low_rise find v(vtune) when v(low$k)=$half rise=1 td=2u
  meas tran low_fall find v(vtune) when v(low$k)=$half fall=1 td=2u
  meas tran high_rise find v(vtune) when v(high$k)=$half rise=1 td=2u
  meas tran high_fall find v(vtune) when v(high$k)=$half fall=1 td=2u
  if low_rise > 0 & low_fall > 0 & high_rise > 0 & high_fall > 0
    let low_center = (low_fall + low_rise)/2
    let high_center = (high_rise + high_fall)/2
    let low_sum = low_sum + low_center
    let low_square = low_square + low_center^2
    let high_sum = high_sum + high_center
    let high_square = high_square + high_center^2
    let hysteresis = low_fall - low_rise
    let hysteresis_min = (hysteresis_min + hysteresis - abs(hysteresis_min - hysteresis))/2
    let hysteresis_max = (hysteresis_max + hysteresis + abs(hysteresis_max - hysteresis))/2
    let hysteresis = high_rise - high_fall
    let hysteresis_min = (hysteresis_min + hysteresis - abs(hysteresis_min - hysteresis))/2
    let hysteresis_max = (hysteresis_max + hysteresis + abs(hysteresis_max - hysteresis))/2
    let found = found + 1
  end
end

* A copy that missed a crossing leaves its four values at -1 and is not
* counted, so a short count prints no figure.
print found
if found = samples
  let low_mean_v = low_sum/samples
  let low_sigma_mv = 1e3*sqrt(low_square/samples - low_mean_v^2)
  let high_mean_v = high_sum/samples
  let high_sigma_mv = 1e3*sqrt(high_square/samples - high_mean_v^2)
  let hysteresis_min_mv = 1e3*hysteresis_min
  let hysteresis_max_mv = 1e3*hysteresis_max
  print low_mean_v
  print low_sigma_mv
  print high_mean_v
  print high_sigma_mv
  print hysteresis_min_mv
  print hysteresis_max_mv
end
.endc
.end
