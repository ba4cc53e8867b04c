* vtune_window testbench
.include header.spice
.include cells.spice

* supplies, one meter per copy
vsupply supply 0 {vdd}
vidd supply vdd_meter 0
rsupply vdd_meter vdd_window 2
vidd_step supply vdd_step_meter 0
rsupply_step vdd_step_meter vdd_step 2

.param low_tap={2*vdd/9}
.param high_tap={7*vdd/9}
.param mid={vdd/2}

* slow ramps: on at 2 us, then 0.5 mV/us through each threshold and back
ven en_ideal 0 pwl(0 0 2u 0 2.0002u {vdd})
xen_buffer en_ideal 0 0 supply supply en sky130_fd_sc_hd__buf_2
vramp ramp 0 pwl(0 {mid} 10u {mid} 15u {low_tap+0.03} 135u {low_tap-0.03} 255u {low_tap+0.03}
+ 265u {high_tap-0.03} 385u {high_tap+0.03} 505u {high_tap-0.03} 510u {mid})

* C2 behind R2, once with the block and once bare
rsource ramp vtune 14k
cfilter vtune 0 30p
rsource_bare ramp vtune_bare 14k
cfilter_bare vtune_bare 0 30p

xwindow vdd_window 0 en vtune low high vtune_window
xlow_gate low 0 0 supply supply low_logic sky130_fd_sc_hd__buf_2
xhigh_gate high 0 0 supply supply high_logic sky130_fd_sc_hd__buf_2

* steps 50 mV past each threshold, then en low and restarts with vtune outside
ven_step en_step_ideal 0 pwl(0 0 2u 0 2.0002u {vdd} 100u {vdd} 100.0002u 0
+ 160u 0 160.0002u {vdd} 200u {vdd} 200.0002u 0 220u 0 220.0002u {vdd})
xen_step_buffer en_step_ideal 0 0 supply supply en_step sky130_fd_sc_hd__buf_2
vstep step_source 0 pwl(0 {mid} 20u {mid} 20.001u {low_tap-0.05} 40u {low_tap-0.05} 40.001u {mid}
+ 60u {mid} 60.001u {high_tap+0.05} 80u {high_tap+0.05} 80.001u {mid}
+ 110u {mid} 112u 0.2 130u 0.2 132u {vdd-0.2} 205u {vdd-0.2} 207u 0.2)
rstep step_source vtune_step 1k
xstep vdd_step 0 en_step vtune_step low_step high_step vtune_window
xlow_step_gate low_step 0 0 supply supply low_step_logic sky130_fd_sc_hd__buf_2
xhigh_step_gate high_step 0 0 supply supply high_step_logic sky130_fd_sc_hd__buf_2

* input capacitance in lock and at each threshold
vac_mid ac_mid 0 dc {mid} ac 1
vac_low ac_low 0 dc {low_tap} ac 1
vac_high ac_high 0 dc {high_tap} ac 1
xac_mid supply 0 supply ac_mid ac_mid_low ac_mid_high vtune_window
xac_low supply 0 supply ac_low ac_low_low ac_low_high vtune_window
xac_high supply 0 supply ac_high ac_high_low ac_high_high vtune_window

.control
set num_threads=1

* The kick is a few microvolts on a 0.9 V node, under the default relative
* tolerance, so both tolerances are tightened.
option reltol=1e-5 vntol=1e-8

ac lin 1 1meg 1meg
let cin_mid_ff = 1e15*abs(imag(i(vac_mid)))/(2*pi*1e6)
let cin_low_ff = 1e15*abs(imag(i(vac_low)))/(2*pi*1e6)
let cin_high_ff = 1e15*abs(imag(i(vac_high)))/(2*pi*1e6)
let cin_pair = (cin_low_ff + cin_high_ff + abs(cin_low_ff - cin_high_ff))/2
let cin_ff = (cin_mid_ff + cin_pair + abs(cin_mid_ff - cin_pair))/2
print cin_ff
print cin_mid_ff

tran 20n 510u 0 200n
meas tran vdd_value find v(supply) at=1u
let half = vdd_value/2

* thresholds, printed only if each output made exactly one rise and one fall
let low_state = v(low) gt half
let high_state = v(high) gt half
let points = length(low_state)
let low_edges = (points - 1)*mean(abs(low_state[1,points-1] - low_state[0,points-2]))
let high_edges = (points - 1)*mean(abs(high_state[1,points-1] - high_state[0,points-2]))
print low_edges
print high_edges
meas tran low_rise_v find v(vtune) when v(low)=half rise=1
meas tran low_fall_v find v(vtune) when v(low)=half fall=1
meas tran high_rise_v find v(vtune) when v(high)=half rise=1
meas tran high_fall_v find v(vtune) when v(high)=half fall=1
if low_edges = 2
  let hysteresis_low_mv = 1e3*(low_fall_v - low_rise_v)
  let low_error_mv = 1e3*((low_rise_v + low_fall_v)/2 - 0.4)
  print low_rise_v
  print low_fall_v
  print hysteresis_low_mv
  print low_error_mv
end
if high_edges = 2
  let hysteresis_high_mv = 1e3*(high_rise_v - high_fall_v)
  let high_error_mv = 1e3*((high_rise_v + high_fall_v)/2 - (vdd_value - 0.4))
  print high_rise_v
  print high_fall_v
  print hysteresis_high_mv
  print high_error_mv
end

* supply in lock and at the edges
meas tran idd_lock avg i(vidd) from=8u to=10u
let window_ua = 1e6*idd_lock
let window_mw = 1e-3*vdd_value*window_ua
meas tran idd_peak max i(vidd) from=10u to=510u
let peak_ua = 1e6*idd_peak
print window_ua
print window_mw
print peak_ua

* kick on the 30 pF node during the slow ramps and at enable
let kick = v(vtune) - v(vtune_bare)
meas tran low_kick_max max kick from=20u to=250u
meas tran low_kick_min min kick from=20u to=250u
meas tran high_kick_max max kick from=270u to=500u
meas tran high_kick_min min kick from=270u to=500u
let kick_max = (low_kick_max + high_kick_max + abs(low_kick_max - high_kick_max))/2
let kick_min = (low_kick_min + high_kick_min - abs(low_kick_min - high_kick_min))/2
let kick_uv = 1e6*(abs(kick_max) + abs(kick_min) + abs(abs(kick_max) - abs(kick_min)))/2
meas tran enable_max max kick from=1u to=10u
meas tran enable_min min kick from=1u to=10u
let kick_enable_uv = 1e6*(abs(enable_max) + abs(enable_min) + abs(abs(enable_max) - abs(enable_min)))/2
print kick_uv
print kick_enable_uv

* delay to a 50 mV step
let low_level = (2*vdd_value/9 + half)/2
let high_level = (7*vdd_value/9 + half)/2
meas tran low_set_s trig v(step_source) val=$&low_level fall=1 targ v(low_step) val=half rise=1
meas tran low_clear_s trig v(step_source) val=$&low_level rise=1 targ v(low_step) val=half fall=1
meas tran high_set_s trig v(step_source) val=$&high_level rise=1 targ v(high_step) val=half rise=1
meas tran high_clear_s trig v(step_source) val=$&high_level fall=1 targ v(high_step) val=half fall=1
let low_delay = (low_set_s + low_clear_s + abs(low_set_s - low_clear_s))/2
let high_delay = (high_set_s + high_clear_s + abs(high_set_s - high_clear_s))/2
let window_delay_ns = 1e9*(low_delay + high_delay + abs(low_delay - high_delay))/2
print window_delay_ns

* en low: vtune inside, below and above the window
meas tran low_off_mid max v(low) from=1u to=2u
meas tran high_off_mid max v(high) from=1u to=2u
meas tran low_off_out max v(low_step) from=105u to=160u
meas tran high_off_out max v(high_step) from=105u to=160u
meas tran idd_off_mid avg i(vidd) from=1u to=2u
meas tran idd_off_below avg i(vidd_step) from=120u to=130u
meas tran idd_off_above avg i(vidd_step) from=150u to=160u
let low_off_v = (low_off_mid + low_off_out + abs(low_off_mid - low_off_out))/2
let high_off_v = (high_off_mid + high_off_out + abs(high_off_mid - high_off_out))/2
let off_outside = (idd_off_below + idd_off_above + abs(idd_off_below - idd_off_above))/2
let off_na = 1e9*(idd_off_mid + off_outside + abs(idd_off_mid - off_outside))/2
print low_off_v
print high_off_v
print off_na

* enable: no pulse with vtune inside, and the right flag with vtune outside
meas tran start_low_max max v(low) from=2u to=10u
meas tran start_high_max max v(high) from=2u to=10u
let start_pulse_v = (start_low_max + start_high_max + abs(start_low_max - start_high_max))/2
meas tran restart_high_v find v(high_step) at=195u
meas tran restart_low_v find v(low_step) at=240u
meas tran restart_wrong_high max v(high_step) from=220u to=240u
meas tran restart_wrong_low max v(low_step) from=160u to=195u
let restart_wrong_v = (restart_wrong_high + restart_wrong_low + abs(restart_wrong_high - restart_wrong_low))/2
meas tran enable_high_s trig v(en_step) val=$&half rise=2 targ v(high_step) val=$&half rise=2
meas tran enable_low_s trig v(en_step) val=$&half rise=3 targ v(low_step) val=$&half rise=2
let enable_us = 1e6*(enable_high_s + enable_low_s + abs(enable_high_s - enable_low_s))/2
print start_pulse_v
print enable_us
print restart_low_v
print restart_high_v
print restart_wrong_v
.endc
.end
