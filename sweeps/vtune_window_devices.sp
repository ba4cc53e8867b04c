* vtune_window device table: gate voltages at the block's currents
.include header.spice
.include cells.spice

vsupply supply 0 {vdd}

* low pair, its mirror and tail bias
i_low_in low_in 0 0.5u
xlow_in low_in low_in supply supply sky130_fd_pr__pfet_01v8 w=4 l=1
i_low_load 0 low_load 0.5u
xlow_load low_load low_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
i_pbias pbias 0 0.5u
xpbias pbias pbias supply supply sky130_fd_pr__pfet_01v8_lvt w=4 l=2

* high pair and its mirror
i_high_in 0 high_in 0.5u
xhigh_in high_in high_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2
i_high_load high_load 0 0.5u
xhigh_load high_load high_load supply supply sky130_fd_pr__pfet_01v8_lvt w=4 l=8

.control
set num_threads=1
op
let vsg_low_in = v(supply) - v(low_in)
let vgs_low_load = v(low_load)
let vsg_pbias = v(supply) - v(pbias)
let vgs_high_in = v(high_in)
let vsg_high_load = v(supply) - v(high_load)
* pair headroom with vtune at its threshold (source-drain of the vtune device)
let low_pair_vds = 2*v(supply)/9 + vsg_low_in - vgs_low_load
let high_pair_vds = 2*v(supply)/9 - vsg_high_load + vgs_high_in
let low_tail_vds = 7*v(supply)/9 - vsg_low_in
print vsg_low_in
print vgs_low_load
print vsg_pbias
print vgs_high_in
print vsg_high_load
print low_pair_vds
print high_pair_vds
print low_tail_vds
.endc
.end
