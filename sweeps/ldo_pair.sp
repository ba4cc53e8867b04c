* LDO input pair headroom at vbg 0.588 V, ss, -40 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.option num_threads=1
.param wpair=10 lpair=1
vd d 0 0.6
vg g 0 0.588
vs s 0 0
xn d g s 0 sky130_fd_pr__nfet_01v8_lvt w={wpair} l={lpair} ad={wpair*0.29} as={wpair*0.29} pd={2*(wpair+0.29)} ps={2*(wpair+0.29)}

.control
set num_threads=1
echo "* width length vgs at 0.625 uA, source swept with the body at 0" > build/tables/ldo_pair_ss_m40c.txt
foreach width 4 10 20 40
  foreach length 0.5 1 2
    alterparam wpair = $width
    alterparam lpair = $length
    reset
    dc vs 0.3 0 -0.002
    let idrain = -i(vd)
    let vsource = -1
    meas dc vsource when idrain=0.625e-6
    let vgs_at = 0.588 - vsource
    echo "$width $length $&vgs_at" >> build/tables/ldo_pair_ss_m40c.txt
  end
end
.endc
.end
