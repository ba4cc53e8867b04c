# Worst slack of the routed logic at the slow and fast corners, power at typical
set results $::env(RESULTS_DIR)
set libs $::env(LIB_DIR)

define_corners slow fast typical
read_liberty -corner slow $libs/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $libs/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_liberty -corner typical $libs/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# The flow's written SDC may drop the derate, so set it again.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

foreach corner {slow fast} {
  puts [format "setup_slack_%s_ns = %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts [format "hold_slack_%s_ns = %.4f" $corner [sta::worst_slack -min -corner $corner]]
}

# activity
# Every net switches in a tenth of the cycles. The host's pins and the presets
# are steady while the loop tracks, and the PFD's sign changes in half the
# cycles, as the logic bench's offset cases find it balanced.
set_power_activity -global -activity 0.1
set_power_activity -input -activity 0.0
set_power_activity -input_ports [get_ports sign] -activity 0.5
array set keys {-corner typical}
lassign [sta::design_power [sta::parse_scene keys]] internal switching leakage total
puts [format "power_mw = %.4f" [expr {$total * 1e3}]]
