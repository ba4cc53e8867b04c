* bias: spread of the output currents from device mismatch, tt, fixed seed
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include circuits/bias.sp
.option num_threads=1

vsupply supply 0 1.8
ven en 0 1.8
vbg_source vbg 0 0.6
xbias supply 0 en vbg ibn ibp icp idtc bias
vm_ibn ibn ibn_load 0
xload_ibn ibn_load ibn_load 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=8 mult=8
vm_ibp ibp_load ibp 0
xload_ibp ibp_load ibp_load supply supply sky130_fd_pr__pfet_01v8 w=2 l=1
vm_icp icp_load icp 0
xload_icp icp_load icp_load supply supply sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 mult=4
vm_idtc idtc_load idtc 0
xload_idtc idtc_load idtc_load supply supply sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 mult=4

.control
set num_threads=1
set appendwrite
setseed 11
shell rm -f build/tables/bias_mismatch.txt
let run = 0
while run < 40
  mc_source
  op
  let ibn_ua = 1e6*i(vm_ibn)
  let ibp_ua = 1e6*i(vm_ibp)
  let icp_ua = 1e6*i(vm_icp)
  let idtc_ua = 1e6*i(vm_idtc)
  let offset_mv = 1e3*(v(xbias.sense) - 0.6)
  wrdata build/tables/bias_mismatch.txt ibn_ua ibp_ua icp_ua idtc_ua offset_mv
  let run = run + 1
end
.endc
.end
