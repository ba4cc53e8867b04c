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
* A running oscillator draws about 1.3 mA more than one at rest, and the LDO takes
* microseconds to follow. So the operating point carries that difference in iextra, which
* ends with the kick, and vreg is held at that point through 10 mohm until trelease while
* the tank swing builds up (about 4 ns).
iextra vreg 0 pwl(0 {iextra} 0.1n {iextra} 0.2n 0)
vpin pin 0 dc {vpin}
spin vreg pin pin_control 0 pin_switch
vpin_control pin_control 0 pwl(0 0 10p 1 {trelease} 1 {trelease+1n} 0)
.model pin_switch sw vt=0.5 vh=0.1 ron=0.01 roff=1e13

.control
set num_threads=1
set failed = 0

* oscillator at rest
op
let vreg_rest = v(vreg)
set vreg_rest = "$&vreg_rest"

* running current over 20 whole cycles, vreg held at rest
* Part of a cycle in the average moves the current by several microamperes, which the LDO
* would then correct only over microseconds.
alterparam vpin = $vreg_rest
reset
save vreg vpin#branch outp outn
tran 8p 14n 0 8p
let vd = v(outp) - v(outn)
let cycle_start = -1
let cycle_end = -1
meas tran cycle_start when vd=0 rise=1 td=4n
meas tran cycle_end when vd=0 rise=21 td=4n
if cycle_start > 0 & cycle_end > cycle_start
  meas tran pin_current avg vpin#branch from=$&cycle_start to=$&cycle_end
  meas tran swing max vd from=$&cycle_start to=$&cycle_end
  if swing < 0.3
    echo "oscillator not running by 4 ns"
    set failed = 1
  end
  set cycle_start = "$&cycle_start"
  set cycle_end = "$&cycle_end"
else
  set failed = 1
  let pin_current = 0
end
let iextra_a = -pin_current
let iextra_ma = iextra_a * 1e3
set iextra = "$&iextra_a"
print iextra_ma

* LDO point under the running oscillator
alterparam iextra = $iextra
reset
op
let vreg_start = v(vreg)
set vreg_start = "$&vreg_start"
print vreg_start

* run: held to 30 ns, free from 31 ns, two ripple periods from 40 ns
alterparam vpin = $vreg_start
alterparam trelease = 30n
reset
save vreg outp outn vpin#branch
tran 8p 240n 0 8p
meas tran pin_residual avg vpin#branch from=$cycle_start to=$cycle_end
meas tran vreg_first avg v(vreg) from=40n to=140n
meas tran vreg_last avg v(vreg) from=140n to=240n
let vreg_sin = v(vreg) * sin(2 * pi * 10meg * time)
let vreg_cos = v(vreg) * cos(2 * pi * 10meg * time)
meas tran ripple_sin integ vreg_sin from=140n to=240n
meas tran ripple_cos integ vreg_cos from=140n to=240n
let pin_residual_ua = -pin_residual * 1e6
let vreg_drift_mv = (vreg_last - vreg_first) * 1e3
let vreg_offset_mv = (vreg_first - $vreg_start) * 1e3
let vreg_ripple_10mhz_mv_pp = 4 * sqrt(ripple_sin^2 + ripple_cos^2) / 100n * 1e3
print pin_residual_ua vreg_offset_mv vreg_drift_mv vreg_ripple_10mhz_mv_pp
let vd = v(outp) - v(outn)
wrdata spur_wave.txt vd
echo "failed_measures = $failed"
.endc
.end
