* vco impulse sensitivity: 20 charge kicks at stepping phases in one steady run at the lock point
.include header.spice
.include cells.spice

.option num_threads=1 method=trap

* lock point and running levels
* The blocks bench rewrites these three lines from the vco deck's lock band, the model's
* lock vtune and the vco deck's running levels of that band. The defaults are band 8 at
* 0.9 V with the vco deck's own starting guesses.
.param lock_code=8 lock_vtune=0.9
.param cm_run=0.45 ptail_run=0.9 pgate_start=0.4 var_a_start=0.6 var_c_start=1.2 var_b_start=1.66
.param pgate_bias=0.4 bias_a=0.6 bias_b=1.66

* kicks
* 5 fC (0.3 % of the tank's peak charge near 1.7 pC) in a 20 ps trapezoid, one every
* 5 + 1/20 cycles of 2440 MHz, so the 20 kicks from 5 ns step once through the cycle.
* The run ends before a 21st kick. The control block repeats this timing, which it cannot
* read from the parameters.
.param kick_current=0.3333m kick_start=5n kick_period=2.069672n

* supplies, vreg as the LDO sets it
vvdd vdd 0 {vdd}
vldo ldo_out 0 {2*vbg}
rldo ldo_out vreg 1

* tuning voltage through the filter's R3
vtune_src filter_out 0 {lock_vtune}
xr3 filter_out vtune 0 sky130_fd_pr__res_high_po w=1.41 l=3.1

* band bits through kit buffers
vbit0 logic_b0 0 {vdd*(lock_code - 2*floor(lock_code/2))}
vbit1 logic_b1 0 {vdd*(floor(lock_code/2) - 2*floor(lock_code/4))}
vbit2 logic_b2 0 {vdd*(floor(lock_code/4) - 2*floor(lock_code/8))}
vbit3 logic_b3 0 {vdd*floor(lock_code/8)}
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

* start-up kick, about 40 mV across the tank, then the sensitivity kicks
* iisf draws its charge from outp into outn, so each kick is -5 fC on the tank voltage.
ikick outp outn pulse(0 1m 0.1n 20p 20p 100p 1)
iisf outp outn pulse(0 {kick_current} {kick_start} 5p 5p 10p {kick_period})

* test source for .noise, which refers the core's noise to a current across the tank
itest outp outn dc 0 ac 1

.ic v(xvco.pgate_bias)={pgate_bias} v(xvco.bias_a)={bias_a} v(xvco.bias_b)={bias_b}
.ic v(outp)={cm_run} v(outn)={cm_run} v(xvco.ptail)={ptail_run}
.ic v(xvco.pgate_p)={pgate_start} v(xvco.pgate_n)={pgate_start} v(xvco.var_ap)={var_a_start} v(xvco.var_an)={var_a_start}
.ic v(xvco.var_cp)={var_c_start} v(xvco.var_cn)={var_c_start} v(xvco.var_bp)={var_b_start} v(xvco.var_bn)={var_b_start}

.control
set num_threads=1

* tank noise current at the bias point, 2.34 to 2.54 GHz
* The default sparse solver is kept, because KLU breaks .noise.
noise v(outp,outn) itest lin 5 2.34g 2.54g
setplot previous
let density = -1
let density = sqrt(mean(inoise_spectrum*inoise_spectrum))*1e12
if density le 0
  set failed
end
echo "vco_noise_pa_rthz = $&density"

* 200 steps a cycle, as for jitter
save outp outn vldo#branch vvdd#branch
tran 2p 46.35n 0 2p
let vd = v(outp) - v(outn)
let supply = @vvdd[dc]

* amplitude, supply current and power over the kicks
let peak = -1
let trough = 1
let ivreg = 1
let ivdd = 1
meas tran peak max vd from=5n to=46.35n
meas tran trough min vd from=5n to=46.35n
meas tran ivreg avg vldo#branch from=5n to=46.35n
meas tran ivdd avg vvdd#branch from=5n to=46.35n
if peak le 0 or trough ge 0 or ivreg ge 0 or ivdd ge 0
  set failed
end
let amplitude = (peak - trough)/2
let power = -(ivreg + ivdd)*supply*1e3
echo "isf_amplitude_v = $&amplitude"
echo "isf_power_mw = $&power"
echo "kick_charge_fc = -5.0"
echo "kick_first_ns = 5.01"
echo "kick_period_ns = 2.069672"
echo "kick_count = 20"

* the tank voltage for the crossings, read by the blocks bench
wrdata isf_wave.txt vd
if $?failed
  echo "isf_failures = 1"
else
  echo "isf_failures = 0"
end
.endc

.end
