* Core and low-Vt device sweep for the pump amplifiers and switches
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option num_threads=1
.param len=0.5

* drains at 0.2 V of headroom
vgn gn 0 0.6
vdn1 dn1 0 0.2
vdn2 dn2 0 0.2
xn dn1 gn 0 0 sky130_fd_pr__nfet_01v8 w=5 l={len}
xnl dn2 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l={len}
vgp gp 0 -0.6
vdp1 dp1 0 -0.2
vdp2 dp2 0 -0.2
xp dp1 gp 0 0 sky130_fd_pr__pfet_01v8 w=5 l={len}
xpl dp2 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=5 l={len}

.control
set num_threads=1
set wr_singlescale
foreach length 0.5 1.0 2.0
  alterparam len = $length
  reset
  dc vgn 0 1.2 0.01
  wrdata build/tables/pump_nvt_l{$length}.txt i(vdn1) i(vdn2)
  dc vgp 0 -1.5 -0.01
  wrdata build/tables/pump_pvt_l{$length}.txt i(vdp1) i(vdp2)
end
.endc
.end
