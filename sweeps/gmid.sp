* gm/ID table of the core devices, tt, 27 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option num_threads=1
.param lg=0.15
vds d 0 0.9
vgs g 0 0.9
xn d g 0 0 sky130_fd_pr__nfet_01v8 w=5 l={lg}
vdp dp 0 -0.9
vgp gp 0 -0.9
xp dp gp 0 0 sky130_fd_pr__pfet_01v8 w=5 l={lg}
.control
set num_threads=1
foreach len 0.15 0.3 0.5 1.0 2.0
  alterparam lg = $len
  reset
  save @m.xn.msky130_fd_pr__nfet_01v8[gm] @m.xn.msky130_fd_pr__nfet_01v8[id] @m.xn.msky130_fd_pr__nfet_01v8[gds] @m.xn.msky130_fd_pr__nfet_01v8[cgg]
  save @m.xp.msky130_fd_pr__pfet_01v8[gm] @m.xp.msky130_fd_pr__pfet_01v8[id] @m.xp.msky130_fd_pr__pfet_01v8[gds] @m.xp.msky130_fd_pr__pfet_01v8[cgg]
  dc vgs 0 1.8 0.01
  wrdata build/tables/gmid_n_l{$len}um.txt @m.xn.msky130_fd_pr__nfet_01v8[gm] @m.xn.msky130_fd_pr__nfet_01v8[id] @m.xn.msky130_fd_pr__nfet_01v8[gds] @m.xn.msky130_fd_pr__nfet_01v8[cgg]
  dc vgp 0 -1.8 -0.01
  wrdata build/tables/gmid_p_l{$len}um.txt @m.xp.msky130_fd_pr__pfet_01v8[gm] @m.xp.msky130_fd_pr__pfet_01v8[id] @m.xp.msky130_fd_pr__pfet_01v8[gds] @m.xp.msky130_fd_pr__pfet_01v8[cgg]
end
.endc
.end
