# one Liberty corner at a time, parasitics before the SDC as in sign-off
read_db $::env(FINAL_ODB)
read_liberty $::env(CORNER_LIBERTY)
read_spef $::env(FINAL_SPEF)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
check_setup -verbose

puts "setup_slack = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack = [sta::format_time [sta::worst_slack_cmd min] 4]"
