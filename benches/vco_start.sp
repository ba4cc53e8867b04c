* vco start: small-signal start-up gain in every band and running current in the worst band, on the LDO
.include header.spice
.include cells.spice

.option num_threads=1 method=trap

.param vpin={2*vbg}

* supply, bandgap behind 1 k and enable
vsup vdd 0 {vdd}
vbgs bg_src 0 dc {vbg}
rbg bg_src vbg 1k
xbuf_en vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* bias block, its other outputs held in diodes as their consumers would
xbias vdd 0 en vbg ibn ibp icp idtc bias
xload_ibp ibp ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_icp icp icp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_idtc idtc idtc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* LDO, with the oscillator's own current sensed
xldo vdd 0 vbg ibn en ldo_out ldo
vsense ldo_out vreg 0

* vreg hold
* The LDO follows a change of load over microseconds, and a running oscillator draws a
* different current than one at rest. In the transient vreg is therefore held at the LDO's
* operating point through 10 mohm, and the current is read at the oscillator.
vpin pin 0 dc {vpin}
spin ldo_out pin pin_control 0 pin_switch
vpin_control pin_control 0 pwl(0 0 10p 1)
.model pin_switch sw vt=0.5 vh=0.1 ron=0.01 roff=1e13

* tuning voltage through a resistor equal to the filter's R3
vtune_src filter_out 0 0.9
xr3 filter_out vtune 0 sky130_fd_pr__res_high_po w=1.41 l=3.1

* band bits through kit buffers
vbit0 logic_b0 0 0
vbit1 logic_b1 0 0
vbit2 logic_b2 0 0
vbit3 logic_b3 0 0
xbuf0 logic_b0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xbuf1 logic_b1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuf2 logic_b2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbuf3 logic_b3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2

* oscillator, coil and LO buffer with their loads
xvco vdd vreg 0 vtune b0 b1 b2 b3 outp outn vco
xcoil outp outn coil
xlo vdd 0 outp outn lop lon ck lo_buffer
xload_p lop 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xload_n lon 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xload_ck ck 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

* start-up kick, about 40 mV across the tank
ikick outp outn pulse(0 1m 0.1n 20p 20p 100p 1)

* admittance probe, zero outside the ac analysis
iprobe outn outp dc 0 ac 1

.control
set num_threads=1
setplot new
set results = $curplot
let gains = vector(16)
let failures = 0
let supply = @vsup[dc]

* start-up gain at vtune 0.9 V in every band
* At the frequency where the tank admittance Y is real, the pair's negative conductance is
* (gm_n + h gm_p)/2, with h the share of the tank swing at the pfet gates. Everything else
* that Re(Y) shows on top of it is loss: the coil, the pair's output conductance, the bank,
* the varactors and the buffer. The gain is their ratio.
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
  op
  let gm_n = @m.xvco.xcore_np.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gm_p = @m.xvco.xcore_pp.msky130_fd_pr__pfet_01v8_lvt[gm]
  set hand_gm_n = "$&gm_n"
  set hand_gm_p = "$&gm_p"
  set op_plot = $curplot
  ac lin 81 1.8g 3.4g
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
    let gain = g_neg/(g_neg + g_net)
    let fres_mhz = fres/1e6
  else
    let gain = 0
    let fres_mhz = 0
    set hand_missed = 1
  end
  echo "start_gain_b{$band} = $&gain"
  echo "fres_b{$band}_mhz = $&fres_mhz"
  set hand_gain = "$&gain"
  setplot $results
  let gains[$band] = $hand_gain
  destroy $ac_plot
  destroy $op_plot
end
setplot $results
let start_gain = vecmin(gains)
let worst_band = 0
let index = 0
while index < 16
  if gains[index] = start_gain
    let worst_band = index
  end
  let index = index + 1
end
echo "start_gain = $&start_gain"
echo "start_band = $&worst_band"
if $?hand_missed
  let failures = failures + 1
end

* running current in band 15 at vtune 0.4 V, the lowest frequency and the largest tank loss
set level_high = "$&supply"
alter vbit0 dc = $level_high
alter vbit1 dc = $level_high
alter vbit2 dc = $level_high
alter vbit3 dc = $level_high
alter vtune_src dc = 0.4
op
let vreg_rest = v(ldo_out)
let irest = i(vsense)*1e3
set vreg_rest = "$&vreg_rest"
echo "vreg_v = $&vreg_rest"
echo "ivreg_rest_ma = $&irest"
alterparam vpin = $vreg_rest
reset
alter vbit0 dc = $level_high
alter vbit1 dc = $level_high
alter vbit2 dc = $level_high
alter vbit3 dc = $level_high
alter vtune_src dc = 0.4
save outp outn vsense#branch
tran 8p 16n 0 8p
set run = $curplot
let vd = v(outp) - v(outn)
let ta = -1
let tb = -1
meas tran ta when vd=0 rise=1 td=8n
meas tran tb when vd=0 rise=17 td=8n
meas tran swing max vd from=8n to=16n
if ta > 0 & tb > ta & swing > 0.2
  meas tran iavg avg vsense#branch from=$&ta to=$&tb
  let running = 1
  let f_run = 16/(tb - ta)/1e6
else
  * no oscillation: the current at the end of the run
  meas tran iavg avg vsense#branch from=14n to=16n
  let running = 0
  let f_run = 0
end
let ivreg_ma = iavg*1e3
let amp_mv = swing*1e3
echo "ivreg_ma = $&ivreg_ma"
echo "running = $&running"
echo "f_run_mhz = $&f_run"
echo "amp_run_mv = $&amp_mv"
setplot $results
echo "meas_failures = $&failures"
.endc

.end
