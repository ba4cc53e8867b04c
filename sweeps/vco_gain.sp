* vco tuning curve: frequency and gain against vtune for band 8, from the running levels
.include header.spice
.include cells.spice
.option num_threads=1 method=trap

* running tank and ptail levels, as the vco bench measures them (cm_run_v, ptail_run_v)
.param cm_run=0.427 ptail_run=0.911
.ic v(outp)={cm_run} v(outn)={cm_run} v(xvco.ptail)={ptail_run}

vldo ldo_out 0 {2*vbg}
rldo ldo_out vreg 1
vvdd vdd 0 {vdd}
vbit0 b0 0 0
vbit1 b1 0 0
vbit2 b2 0 0
vbit3 b3 0 {vdd}

* vtune staircase, 0.3 V to 1.5 V in 50 mV steps of 4.2 ns after a 10 ns start-up, through R3
vtune_src filter_out 0 pwl(0 0.3 10n 0.3 10.1n 0.35 14.2n 0.35 14.3n 0.4 18.4n 0.4 18.5n 0.45 22.6n 0.45 22.7n 0.5 26.8n 0.5 26.9n 0.55
+ 31n 0.55 31.1n 0.6 35.2n 0.6 35.3n 0.65 39.4n 0.65 39.5n 0.7 43.6n 0.7 43.7n 0.75 47.8n 0.75 47.9n 0.8 52n 0.8 52.1n 0.85
+ 56.2n 0.85 56.3n 0.9 60.4n 0.9 60.5n 0.95 64.6n 0.95 64.7n 1 68.8n 1 68.9n 1.05 73n 1.05 73.1n 1.1 77.2n 1.1 77.3n 1.15
+ 81.4n 1.15 81.5n 1.2 85.6n 1.2 85.7n 1.25 89.8n 1.25 89.9n 1.3 94n 1.3 94.1n 1.35 98.2n 1.35 98.3n 1.4 102.4n 1.4 102.5n 1.45
+ 106.6n 1.45 106.7n 1.5)
xr3 filter_out vtune 0 sky130_fd_pr__res_high_po w=1.41 l=3.1

xvco vdd vreg 0 vtune b0 b1 b2 b3 outp outn vco
xcoil outp outn coil
xlo vdd 0 outp outn lop lon ck lo_buffer
xload_p lop 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xload_n lon 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xload_ck ck 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
ikick outp outn pulse(0 1m 0.1n 20p 20p 100p 1)

.control
set num_threads=1
save outp outn
tran 7.4p 110.8n 0 7.4p
let vd = v(outp) - v(outn)
compose starts values 6.8n 11.6n 15.8n 20n 24.2n 28.4n 32.6n 36.8n 41n 45.2n 49.4n 53.6n 57.8n 62n 66.2n 70.4n 74.6n 78.8n 83n 87.2n 91.4n 95.6n 99.8n 104n 108.2n
compose levels values 300 350 400 450 500 550 600 650 700 750 800 850 900 950 1000 1050 1100 1150 1200 1250 1300 1350 1400 1450 1500
let index = 0
let previous = 0
while index < 25
  let start = starts[index]
  let level = levels[index]
  set level = "$&level"
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=1 td=$&start
  meas tran tb when vd=0 rise=6 td=$&start
  let f = 5/(tb - ta)/1e6
  echo "f_v{$level} = $&f"
  if index > 0
    let kvco = (f - previous)/0.05
    echo "kvco_v{$level} = $&kvco"
  end
  let previous = f
  let index = index + 1
end
.endc
.end
