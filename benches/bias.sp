* bias testbench
.include header.spice
.include cells.spice

* supply and reference
vsupply supply 0 {vdd}
vidd supply vdd_meter 0
rsupply vdd_meter vdd_bias 2
vbg_source vbg_ideal 0 {vbg}
rbg vbg_ideal vbg_pin 1k

* enable: on at 0.2 us, off at 5 us, on again at 6 us
ven en_ideal 0 pwl(0 0 200n 0 200.2n {vdd} 5u {vdd} 5.0002u 0 6u 0 6.0002u {vdd})
xen_buffer en_ideal 0 0 supply supply en sky130_fd_sc_hd__buf_2

xbias vdd_bias 0 en vbg_pin ibn ibp icp idtc bias

* consumer loads
vm_ibn ibn ibn_load 0
xload_ibn ibn_load ibn_load 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=8 mult=8 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
vm_ibp ibp_load ibp 0
xload_ibp ibp_load ibp_load supply supply sky130_fd_pr__pfet_01v8 w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
vm_icp icp_load icp 0
xload_icp icp_load icp_load supply supply sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 mult=4 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
vm_idtc idtc_load idtc 0
xload_idtc idtc_load idtc_load supply supply sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 mult=4 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}

* filter resistor for the tracking figure
vr2 r2_top 0 1
xr2 r2_top 0 0 sky130_fd_pr__res_high_po_0p35 l=13.1

* second copy with its ports swept over the consumer ranges
vsupply_swept supply_swept 0 {vdd}
xen_static supply_swept 0 0 supply_swept supply_swept en_static sky130_fd_sc_hd__buf_2
xbias_swept supply_swept 0 en_static vbg_pin ibn_s ibp_s icp_s idtc_s bias
vsweep shift 0 0
vs_ibn ibn_s shift 0.5
vs_ibp ibp_s shift {vdd-1.0}
vs_icp icp_s shift {vdd-1.0}
vs_idtc idtc_s shift {vdd-1.0}

.control
set num_threads=1

* Gear, because trap integration leaves a slow false drift of a few percent
* in the meter currents while every node voltage stands still.
option method=gear

tran 1n 8u 0 2n
let ibn_wave = 1e6*i(vm_ibn)
let ibp_wave = 1e6*i(vm_ibp)
let icp_wave = 1e6*i(vm_icp)
let idtc_wave = 1e6*i(vm_idtc)
meas tran vdd_value find v(supply) at=1u
meas tran vbg_value find v(vbg_ideal) at=1u

* settled values and ports
meas tran ibn_on find ibn_wave at=4.9u
meas tran ibp_on find ibp_wave at=4.9u
meas tran icp_on find icp_wave at=4.9u
meas tran idtc_on find idtc_wave at=4.9u
meas tran idd_on find i(vidd) at=4.9u
meas tran ibn_port find v(ibn) at=4.9u
meas tran ibp_port find v(ibp) at=4.9u
meas tran icp_port find v(icp) at=4.9u
meas tran idtc_port find v(idtc) at=4.9u

* outputs while disabled
meas tran ibn_off find ibn_wave at=5.9u
meas tran ibp_off find ibp_wave at=5.9u
meas tran icp_off find icp_wave at=5.9u
meas tran idtc_off find idtc_wave at=5.9u
meas tran idd_off find i(vidd) at=5.9u

* settling to 1 %
let ibn_error = abs(ibn_wave/ibn_on - 1)
let ibp_error = abs(ibp_wave/ibp_on - 1)
let icp_error = abs(icp_wave/icp_on - 1)
let idtc_error = abs(idtc_wave/idtc_on - 1)
let half = vdd_value/2
meas tran en_rise1 when v(en)=half rise=1
meas tran en_rise2 when v(en)=half rise=2

* a missing crossing leaves 1 s, which fails the figure
let settle_ibn = 1
let settle_ibp = 1
let settle_icp = 1
let settle_idtc = 1
meas tran settle_ibn when ibn_error=0.01 cross=last from=0 to=4.9u
meas tran settle_ibp when ibp_error=0.01 cross=last from=0 to=4.9u
meas tran settle_icp when icp_error=0.01 cross=last from=0 to=4.9u
meas tran settle_idtc when idtc_error=0.01 cross=last from=0 to=4.9u
let first = (settle_ibn + settle_ibp + abs(settle_ibn - settle_ibp))/2
let second = (settle_icp + settle_idtc + abs(settle_icp - settle_idtc))/2
let startup_ns = 1e9*((first + second + abs(first - second))/2 - en_rise1)

let again_ibn = 1
let again_ibp = 1
let again_icp = 1
let again_idtc = 1
meas tran again_ibn when ibn_error=0.01 cross=last from=5.5u to=8u
meas tran again_ibp when ibp_error=0.01 cross=last from=5.5u to=8u
meas tran again_icp when icp_error=0.01 cross=last from=5.5u to=8u
meas tran again_idtc when idtc_error=0.01 cross=last from=5.5u to=8u
let first = (again_ibn + again_ibp + abs(again_ibn - again_ibp))/2
let second = (again_icp + again_idtc + abs(again_icp - again_idtc))/2
let restart_ns = 1e9*((first + second + abs(first - second))/2 - en_rise2)

* tracking and power
let r2_ohm = 1/abs(i(vr2))
let icp_r2_ratio = icp_on*1e-6*r2_ohm[0]/vbg_value
let idd_ua = 1e6*idd_on
let power_uw = vdd_value*(idd_ua + ibp_on + icp_on + idtc_on)
let off_na = 1e3*(abs(ibn_off) + abs(ibp_off) + abs(icp_off) + abs(idtc_off))
let idd_off_na = 1e9*idd_off

let ibn_ua = ibn_on
let ibp_ua = ibp_on
let icp_ua = icp_on
let idtc_ua = idtc_on
print ibn_ua ibp_ua icp_ua idtc_ua idd_ua power_uw startup_ns restart_ns icp_r2_ratio off_na idd_off_na
print ibn_port ibp_port icp_port idtc_port

* port sweep on the second copy, ibn over its first 0.4 V
dc vsweep 0 0.5 0.01
let ibn_s = i(vs_ibn)
let ibp_s = -i(vs_ibp)
let icp_s = -i(vs_icp)
let idtc_s = -i(vs_idtc)
let ibn_range = ibn_s[0,40]
let ibn_span_pct = 100*(vecmax(ibn_range) - vecmin(ibn_range))/mean(ibn_range)
let ibp_span_pct = 100*(vecmax(ibp_s) - vecmin(ibp_s))/mean(ibp_s)
let icp_span_pct = 100*(vecmax(icp_s) - vecmin(icp_s))/mean(icp_s)
let idtc_span_pct = 100*(vecmax(idtc_s) - vecmin(idtc_s))/mean(idtc_s)

print ibn_span_pct ibp_span_pct icp_span_pct idtc_span_pct
.endc
.end
