* vtune_window device table: gate voltages at the block's currents
.include header.spice
.include cells.spice

* diodes fed from ideal currents
i_n1 0 dn1 1u
xn1 dn1 dn1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
i_n2 0 dn2 0.5u
xn2 dn2 dn2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2
i_n3 0 dn3 0.5u
xn3 dn3 dn3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
i_p1 dp1 0 1u
xp1 dp1 dp1 vdd_node vdd_node sky130_fd_pr__pfet_01v8_lvt w=1 l=4
i_p2 dp2 0 0.5u
xp2 dp2 dp2 vdd_node vdd_node sky130_fd_pr__pfet_01v8_lvt w=1 l=2
i_p3 dp3 0 0.5u
xp3 dp3 dp3 vdd_node vdd_node sky130_fd_pr__pfet_01v8_lvt w=2 l=1
i_p4 dp4 0 0.5u
xp4 dp4 dp4 vdd_node vdd_node sky130_fd_pr__pfet_01v8 w=2 l=1
vsupply vdd_node 0 {vdd}

* bias resistor into a diode
xrb vdd_node rb 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
xnb rb rb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4

.control
set num_threads=1
op
let vgs_n_1u_w1l4 = v(dn1)
let vgs_n_05u_w1l2 = v(dn2)
let vgs_n_05u_w2l1 = v(dn3)
let vsg_plvt_1u_w1l4 = v(vdd_node) - v(dp1)
let vsg_plvt_05u_w1l2 = v(vdd_node) - v(dp2)
let vsg_plvt_05u_w2l1 = v(vdd_node) - v(dp3)
let vsg_p_05u_w2l1 = v(vdd_node) - v(dp4)
let ibias_ua = 1e6*(v(vdd_node) - v(rb))/1
print vgs_n_1u_w1l4 vgs_n_05u_w1l2 vgs_n_05u_w2l1 vsg_plvt_1u_w1l4 vsg_plvt_05u_w1l2 vsg_plvt_05u_w2l1 vsg_p_05u_w2l1 v(rb)
print -i(vsupply)
.endc
.end
