* LDO pass device at the dropout corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 85
.option num_threads=1
.param lp=0.5 wp=400
vs s 0 1.70
vd d 0 1.224
vg g 0 1.0

xp d g s s sky130_fd_pr__pfet_01v8 w={wp} l={lp} nf={wp/5}
+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29*wp/5)} ps={2*(wp+0.29*wp/5)}
xl d g s s sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf={wp/5}
+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29*wp/5)} ps={2*(wp+0.29*wp/5)}

.control
set num_threads=1
foreach len 0.35 0.5 1.0 2.0
  alterparam lp = $len
  reset
  save @m.xp.msky130_fd_pr__pfet_01v8[id] @m.xp.msky130_fd_pr__pfet_01v8[gm] @m.xp.msky130_fd_pr__pfet_01v8[gds] @m.xp.msky130_fd_pr__pfet_01v8[vdsat] @m.xp.msky130_fd_pr__pfet_01v8[cgg]
  save @m.xl.msky130_fd_pr__pfet_01v8_lvt[id] @m.xl.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xl.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xl.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xl.msky130_fd_pr__pfet_01v8_lvt[cgg]
  dc vg 1.4 0.2 -0.01
  wrdata build/tables/ldo_pass_ss_l{$len}um.txt @m.xp.msky130_fd_pr__pfet_01v8[id] @m.xp.msky130_fd_pr__pfet_01v8[gm] @m.xp.msky130_fd_pr__pfet_01v8[gds] @m.xp.msky130_fd_pr__pfet_01v8[vdsat] @m.xp.msky130_fd_pr__pfet_01v8[cgg]
  wrdata build/tables/ldo_pass_lvt_ss_l{$len}um.txt @m.xl.msky130_fd_pr__pfet_01v8_lvt[id] @m.xl.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xl.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xl.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xl.msky130_fd_pr__pfet_01v8_lvt[cgg]
end
.endc
.end
