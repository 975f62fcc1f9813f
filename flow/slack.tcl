# one corner on its own: the final layout, its liberty, parasitics from the kit's rules for that corner, the sdc
# after the tree; prints the worst setup and hold slack (recovery and removal included), in ns
suppress_message STA 1212
read_liberty $::env(SLACK_LIB)
read_db $::env(SLACK_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SLACK_RULES)
set ::clock_tree_built 1
source $::env(SLACK_SDC)
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1
sta::set_gated_clk_checks_enabled 1
if {[llength [get_cells -hierarchical *]] == 0} { error "no cells in $::env(SLACK_ODB)" }
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -violators
puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
