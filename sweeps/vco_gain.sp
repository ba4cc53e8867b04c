* vco tuning curve: frequency and gain against vtune for band 8, with the coupled nodes started at their running levels
.include header.spice
.include cells.spice
.option num_threads=1 method=trap

vvreg vreg 0 {2*vbg}
vvdd vdd 0 {vdd}
vbit0 b0 0 0
vbit1 b1 0 0
vbit2 b2 0 0
vbit3 b3 0 {vdd}

* vtune staircase through R3, 0.5 V to 1.2 V in 0.1 V steps of 4.2 ns after 7.2 ns at 0.5 V
vtune_src tune_src 0 pwl(0 0.5 7.2n 0.5 7.3n 0.6 11.4n 0.6 11.5n 0.7 15.6n 0.7 15.7n 0.8 19.8n 0.8 19.9n 0.9
+ 24n 0.9 24.1n 1.0 28.2n 1.0 28.3n 1.1 32.4n 1.1 32.5n 1.2)
xr3 tune_src vtune 0 sky130_fd_pr__res_high_po w=1.41 l=3.1

xvco vreg 0 vtune b0 b1 b2 b3 outp outn vco
xcoil outp outn coil
xlo vdd 0 outp outn lop lon ck lo_buffer
xload_p lop 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xload_n lon 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xload_ck ck 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
ikick outp outn pulse(0 1m 0.1n 20p 20p 100p 1)

* tank and ptail start at their running means, as in the vco bench
.param cm_run=0.43 ptail_run=0.91
.ic v(outp)={cm_run} v(outn)={cm_run} v(xvco.ptail)={ptail_run}

.control
set num_threads=1
save outp outn xvco.ptail

* running levels at 0.5 V
tran 7.4p 7.2n 0 7.4p
let common = (v(outp) + v(outn))/2
meas tran level_tank avg common from=4.6n to=7.2n
meas tran level_ptail avg v(xvco.ptail) from=4.6n to=7.2n
alterparam cm_run = $&level_tank
alterparam ptail_run = $&level_ptail
reset

* staircase
tran 7.4p 36.8n 0 7.4p
let vd = v(outp) - v(outn)
compose starts values 4.6n 9.1n 13.3n 17.5n 21.7n 25.9n 30.1n 34.3n
compose levels values 500 600 700 800 900 1000 1100 1200
let index = 0
let previous = 0
while index < 8
  let start = starts[index]
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=1 td=$&start
  meas tran tb when vd=0 rise=5 td=$&start
  let level = levels[index]
  if ta > 0 & tb > ta
    let f = 4/(tb - ta)/1e6
    echo "f_v$&level = $&f"
    if index > 0
      let kvco = (f - previous)/0.1
      echo "kvco_v$&level = $&kvco"
    end
    let previous = f
  end
  let index = index + 1
end
.endc
.end
