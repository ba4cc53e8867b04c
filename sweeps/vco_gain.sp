* vco tuning curve at tt: frequency and gain against vtune for band 8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include circuits/coil.sp
.include circuits/vco.sp
.include circuits/lo_buffer.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option num_threads=1 method=trap

vldo vreg 0 1.2
vvdd vdd 0 {vdd}
vbit0 b0 0 0
vbit1 b1 0 0
vbit2 b2 0 0
vbit3 b3 0 1.8

* vtune staircase, 0.3 V to 1.5 V in 50 mV steps of 4.2 ns after a 10 ns start-up
vtune_src vtune 0 pwl(0 0.3 10n 0.3 10.1n 0.35 14.2n 0.35 14.3n 0.4 18.4n 0.4 18.5n 0.45 22.6n 0.45 22.7n 0.5 26.8n 0.5 26.9n 0.55
+ 31n 0.55 31.1n 0.6 35.2n 0.6 35.3n 0.65 39.4n 0.65 39.5n 0.7 43.6n 0.7 43.7n 0.75 47.8n 0.75 47.9n 0.8 52n 0.8 52.1n 0.85
+ 56.2n 0.85 56.3n 0.9 60.4n 0.9 60.5n 0.95 64.6n 0.95 64.7n 1 68.8n 1 68.9n 1.05 73n 1.05 73.1n 1.1 77.2n 1.1 77.3n 1.15
+ 81.4n 1.15 81.5n 1.2 85.6n 1.2 85.7n 1.25 89.8n 1.25 89.9n 1.3 94n 1.3 94.1n 1.35 98.2n 1.35 98.3n 1.4 102.4n 1.4 102.5n 1.45
+ 106.6n 1.45 106.7n 1.5)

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
compose starts values 6.8n 11n 15.2n 19.4n 23.6n 27.8n 32n 36.2n 40.4n 44.6n 48.8n 53n 57.2n 61.4n 65.6n 69.8n 74n 78.2n 82.4n 86.6n 90.8n 95n 99.2n 103.4n 107.6n
compose levels values 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1 1.05 1.1 1.15 1.2 1.25 1.3 1.35 1.4 1.45 1.5
echo "vtune_v f_mhz kvco_mhz_per_v" > build/tables/vco_gain_tt.txt
let index = 0
let previous = 0
while index < 25
  let start = starts[index]
  let level = levels[index]
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=1 td=$&start
  meas tran tb when vd=0 rise=7 td=$&start
  let f = 6/(tb - ta)/1e6
  if index > 0
    let kvco = (f - previous)/0.05
  else
    let kvco = 0
  end
  echo "$&level $&f $&kvco" >> build/tables/vco_gain_tt.txt
  let previous = f
  let index = index + 1
end
.endc
.end
