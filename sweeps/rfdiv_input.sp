* lo_buffer input capacitance seen by the oscillator, tt, 27 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/lo_buffer.sp
.option num_threads=1

vdd vdd 0 1.8
vinp inp 0 dc 0.6 ac 0.5
vinn inn 0 dc 0.6 ac 0.5 180
xlo vdd 0 inp inn lop lon ck lo_buffer
xclp lop 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcln lon 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
cck ck 0 25f $ prescaler clock pins

.control
set num_threads=1
ac lin 11 2.2e9 2.9e9
let yin = -i(vinp) / v(inp)
let cin = imag(yin) / (2 * pi * frequency)
let rin = 1 / real(yin)
wrdata build/tables/rfdiv_input.txt cin rin
meas ac cin_ff find cin at=2.44e9 > /dev/null
meas ac rin_kohm find rin at=2.44e9 > /dev/null
let cin_ff = cin_ff * 1e15
let rin_kohm = rin_kohm / 1e3
print cin_ff rin_kohm
.endc
.end
