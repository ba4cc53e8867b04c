* supply spur: 20 mV peak-to-peak at 10 MHz on vdd, through bias and LDO, into the oscillator
.include header.spice
.include cells.spice

.option num_threads=1 method=trap

.param ripple=0.02
.param vpin={2*vbg}
.param iextra=0
.param trelease=1

* supply with its wiring resistance
vsup sup 0 dc {vdd} sin({vdd} {ripple/2} 10meg)
rsup sup vdd 0.1

* bandgap behind 1 k
vbgs bg_src 0 dc {vbg}
rbg bg_src vbg 1k

* enable and band 8 through kit buffers
xbuf_en sup 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbuf_b0 0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xbuf_b1 0 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuf_b2 0 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbuf_b3 sup 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2

* bias block, its other outputs held in diodes as their consumers would
xbias vdd 0 en vbg ibn ibp icp idtc bias
xload_ibp ibp ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_icp icp icp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_idtc idtc idtc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

xldo vdd 0 vbg ibn en vreg ldo

* tuning voltage at 0.9 V through a resistor equal to the filter's R3
vtune_src filter_out 0 0.9
xr3 filter_out vtune 0 sky130_fd_pr__res_high_po w=1.41 l=3.1

* oscillator, coil and LO buffer with their loads
xvco vdd vreg 0 vtune b0 b1 b2 b3 outp outn vco
xcoil outp outn coil
xlo vdd 0 outp outn lop lon ck lo_buffer
xload_p lop 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xload_n lon 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xload_ck ck 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

* start-up kick, about 40 mV across the tank
ikick outp outn pulse(0 1m 0.1n 20p 20p 100p 1)

* start aids
* The LDO takes microseconds to follow a change in its load, so the operating point carries
* in iextra what the running oscillator draws beyond its own operating point. iextra ends
* with the kick, and vreg is held at that point through 10 mohm until trelease while the
* tank swing builds up (about 4 ns).
* The hold is a conductance that fades within about a nanosecond after trelease, smoothly and
* with no breakpoint: an ideal switch, and a ramp that started at trelease, each stopped the
* ss run there with too small a time step.
iextra vreg 0 pwl(0 {iextra} 0.1n {iextra} 0.2n 0)
vpin pin 0 dc {vpin}
bpin_control pin_control 0 v = (1 - exp(-time / 2p)) * 0.5 * (1 - tanh((time - {trelease} - 0.5n) / 0.15n))
bpin vreg pin i = 100 * v(pin_control) * v(vreg, pin)

* running levels of the tank, ptail and the coupled gates
* The tank's mean falls by about 0.2 V once the pair swings, and the varactor and pfet gates
* follow it through capacitors that their bias resistors recharge over microseconds. Each run
* therefore starts the tank and ptail at their running means and each gate at its bias plus
* the offset from which it swings about that bias. The bias nodes start off their own levels
* by what the start-up puts on them, about 1 mV at pgate_bias while the pfet gates' mean
* jumps for a few nanoseconds.
.param cm_run=0.45 ptail_run=0.9 pgate_start=0.4 var_a_start=0.6 var_c_start=1.2 var_b_start=1.66
.param pgate_bias=0.4 bias_a=0.6 bias_b=1.66
.ic v(xvco.pgate_bias)={pgate_bias} v(xvco.bias_a)={bias_a} v(xvco.bias_b)={bias_b}
.ic v(outp)={cm_run} v(outn)={cm_run} v(xvco.ptail)={ptail_run}
.ic v(xvco.pgate_p)={pgate_start} v(xvco.pgate_n)={pgate_start} v(xvco.var_ap)={var_a_start} v(xvco.var_an)={var_a_start}
.ic v(xvco.var_cp)={var_c_start} v(xvco.var_cn)={var_c_start} v(xvco.var_bp)={var_b_start} v(xvco.var_bn)={var_b_start}

.control
set num_threads=1
set failed = 0

* oscillator at rest
* The later operating points of this deck hold the .ic levels as well, so the varactor
* biases' own levels come from this first one. The pfet gates' own level is the replica's
* gate, which no .ic holds.
op
let level = (v(outp) + v(outn))/2
set hand_tank = "$&level"
let level = v(xvco.ptail)
set hand_ptail = "$&level"
let level = v(xvco.bias_a)
set rest_bias_a = "$&level"
let level = v(xvco.bias_b)
set rest_bias_b = "$&level"
echo "rest: tank $hand_tank V, ptail $hand_ptail V"
set iextra = 0
set offset_pgate = 0
set offset_var_a = 0
set offset_var_c = 0
set offset_var_b = 0
set offset_bias_pgate = 0
set offset_bias_a = 0
set offset_bias_b = 0

* steady gaps under the replica's gate
* Over microseconds the pfet gates' mean sinks under the replica's gate and stays there, with
* pgate_bias about halfway between them (11.5 and 5.9 mV in a hold of the oscillator at tt),
* so the passes aim at those gaps rather than at the replica's gate itself.
set steady_pgate = -0.0115
set steady_bias_pgate = -0.0059

* calibration without ripple, vreg held
* Each pass starts from the LDO's point under the current found so far and measures the
* running levels over 20 whole cycles. The first pass only finds the tank's mean, because
* the rest level it starts from drags every coupled node. From then on the offsets move by
* each node's gap between its own level and its mean, and ptail by the pfet gates' gap as
* well, since it sits one source-gate voltage above their mean. The last pass keeps the
* starts of the one before, so that the extra draw it gives through the held vreg belongs
* to the run's own starts. Part of a cycle in the average moves that current by several
* microamperes, which the LDO would correct only over microseconds.
alterparam ripple = 0
reset
foreach pass 1 2 3 4 5 6 7
  op
  let level = v(vreg)
  set hand_vreg = "$&level"
  let level = v(xvco.replica_gate)
  set own_pgate = "$&level"
  let level = $own_pgate + ($offset_bias_pgate)
  set hand_bias_pgate = "$&level"
  let level = $rest_bias_a + ($offset_bias_a)
  set hand_bias_a = "$&level"
  let level = $rest_bias_b + ($offset_bias_b)
  set hand_bias_b = "$&level"
  let level = $own_pgate + ($offset_pgate)
  set hand_pgate = "$&level"
  let level = $rest_bias_a + ($offset_var_a)
  set hand_var_a = "$&level"
  let level = $hand_vreg + ($offset_var_c)
  set hand_var_c = "$&level"
  let level = $rest_bias_b + ($offset_var_b)
  set hand_var_b = "$&level"
  alterparam vpin = $hand_vreg
  alterparam pgate_bias = $hand_bias_pgate
  alterparam bias_a = $hand_bias_a
  alterparam bias_b = $hand_bias_b
  alterparam cm_run = $hand_tank
  alterparam ptail_run = $hand_ptail
  alterparam pgate_start = $hand_pgate
  alterparam var_a_start = $hand_var_a
  alterparam var_c_start = $hand_var_c
  alterparam var_b_start = $hand_var_b
  reset
  save outp outn vreg vpin#branch xvco.ptail xvco.pgate_bias xvco.pgate_p xvco.pgate_n xvco.bias_a xvco.bias_b xvco.var_ap xvco.var_an xvco.var_cp xvco.var_cn xvco.var_bp xvco.var_bn
  tran 8p 16n 0 8p
  let vd = v(outp) - v(outn)
  let cycle_start = -1
  let cycle_end = -1
  meas tran cycle_start when vd=0 rise=1 td=6n
  meas tran cycle_end when vd=0 rise=21 td=6n
  if cycle_start > 0 & cycle_end > cycle_start
    meas tran swing max vd from=$&cycle_start to=$&cycle_end
    if swing < 0.3
      echo "oscillator not running by 6 ns"
      set failed = 1
    end
    let common = (v(outp) + v(outn))/2
    let diff_pgate = $own_pgate + ($steady_pgate) - (v(xvco.pgate_p) + v(xvco.pgate_n))/2
    let diff_var_a = $rest_bias_a - (v(xvco.var_ap) + v(xvco.var_an))/2
    let diff_var_c = v(vreg) - (v(xvco.var_cp) + v(xvco.var_cn))/2
    let diff_var_b = $rest_bias_b - (v(xvco.var_bp) + v(xvco.var_bn))/2
    let diff_bias_pgate = $own_pgate + ($steady_bias_pgate) - v(xvco.pgate_bias)
    let diff_bias_a = $rest_bias_a - v(xvco.bias_a)
    let diff_bias_b = $rest_bias_b - v(xvco.bias_b)
    meas tran level_tank avg common from=$&cycle_start to=$&cycle_end
    meas tran level_ptail avg v(xvco.ptail) from=$&cycle_start to=$&cycle_end
    meas tran pin_current avg vpin#branch from=$&cycle_start to=$&cycle_end
    meas tran gap_pgate avg diff_pgate from=$&cycle_start to=$&cycle_end
    meas tran gap_var_a avg diff_var_a from=$&cycle_start to=$&cycle_end
    meas tran gap_var_c avg diff_var_c from=$&cycle_start to=$&cycle_end
    meas tran gap_var_b avg diff_var_b from=$&cycle_start to=$&cycle_end
    meas tran gap_bias_pgate avg diff_bias_pgate from=$&cycle_start to=$&cycle_end
    meas tran gap_bias_a avg diff_bias_a from=$&cycle_start to=$&cycle_end
    meas tran gap_bias_b avg diff_bias_b from=$&cycle_start to=$&cycle_end
    let pin_ua = -pin_current*1e6
    let gate_mv = gap_pgate*1e3
    let bias_mv = gap_bias_pgate*1e3
    echo "pass $pass: pin $&pin_ua uA, tank $&level_tank V, ptail $&level_ptail V, pfet gate gap $&gate_mv mV, its bias $&bias_mv mV"
    if $pass < 7
      set hand_tank = "$&level_tank"
    end
    if $pass > 1 & $pass < 7
      let level = level_ptail + gap_pgate
      set hand_ptail = "$&level"
      let level = $offset_pgate + gap_pgate
      set offset_pgate = "$&level"
      let level = $offset_var_a + gap_var_a
      set offset_var_a = "$&level"
      let level = $offset_var_c + gap_var_c
      set offset_var_c = "$&level"
      let level = $offset_var_b + gap_var_b
      set offset_var_b = "$&level"
      let level = $offset_bias_pgate + gap_bias_pgate
      set offset_bias_pgate = "$&level"
      let level = $offset_bias_a + gap_bias_a
      set offset_bias_a = "$&level"
      let level = $offset_bias_b + gap_bias_b
      set offset_bias_b = "$&level"
    end
    let level = $iextra - pin_current
    set iextra = "$&level"
    set cycle_start = "$&cycle_start"
    set cycle_end = "$&cycle_end"
  else
    echo "pass $pass: no oscillation over the calibration window"
    set failed = 1
  end
  alterparam iextra = $iextra
  reset
end
let level = $iextra*1e3
echo "iextra_ma = $&level"
echo "cm_run_v = $hand_tank"
echo "ptail_run_v = $hand_ptail"
let level = $offset_pgate*1e3
echo "pgate_offset_mv = $&level"
let level = $offset_bias_pgate*1e3
echo "pgate_bias_offset_mv = $&level"

* LDO point under the running oscillator
op
let vreg_start = v(vreg)
set vreg_start = "$&vreg_start"
print vreg_start

* run with ripple: held to 30 ns, free from 31 ns, two ripple periods from 40 ns
* The starts are those of the last pass.
alterparam ripple = 0.02
alterparam vpin = $vreg_start
alterparam trelease = 30n
reset
save vreg outp outn vpin#branch xvco.replica_gate xvco.pgate_p xvco.pgate_n xvco.var_ap xvco.var_an xvco.ptail xvco.tail_gate
tran 8p 240n 0 8p
meas tran pin_residual avg vpin#branch from=$cycle_start to=$cycle_end
meas tran vreg_first avg v(vreg) from=40n to=140n
meas tran vreg_last avg v(vreg) from=140n to=240n
let vreg_sin = v(vreg) * sin(2 * pi * 10meg * time)
let vreg_cos = v(vreg) * cos(2 * pi * 10meg * time)
meas tran ripple_sin integ vreg_sin from=140n to=240n
meas tran ripple_cos integ vreg_cos from=140n to=240n
let gap_pgate = v(xvco.replica_gate) - (v(xvco.pgate_p) + v(xvco.pgate_n))/2
let gap_var_a = $rest_bias_a - (v(xvco.var_ap) + v(xvco.var_an))/2
meas tran pgate_gap avg gap_pgate from=140n to=240n
meas tran var_a_gap avg gap_var_a from=140n to=240n
meas tran ptail_first avg v(xvco.ptail) from=40n to=140n
meas tran ptail_last avg v(xvco.ptail) from=140n to=240n
meas tran tail_gate_first avg v(xvco.tail_gate) from=40n to=140n
meas tran tail_gate_last avg v(xvco.tail_gate) from=140n to=240n
let pin_residual_ua = -pin_residual * 1e6
let vreg_drift_mv = (vreg_last - vreg_first) * 1e3
let vreg_offset_mv = (vreg_first - $vreg_start) * 1e3
let vreg_ripple_10mhz_mv_pp = 4 * sqrt(ripple_sin^2 + ripple_cos^2) / 100n * 1e3
let pgate_gap_mv = pgate_gap * 1e3
let var_a_gap_mv = var_a_gap * 1e3
let ptail_drift_mv = (ptail_last - ptail_first) * 1e3
let tail_gate_drift_mv = (tail_gate_last - tail_gate_first) * 1e3
print pin_residual_ua vreg_offset_mv vreg_drift_mv vreg_ripple_10mhz_mv_pp pgate_gap_mv var_a_gap_mv ptail_drift_mv tail_gate_drift_mv
let vd = v(outp) - v(outn)
wrdata spur_wave.txt vd
echo "failed_measures = $failed"
.endc
.end
