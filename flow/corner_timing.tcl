# Routed timing at one corner

read_db $::env(FLOW_RESULTS)/6_final.odb
foreach library $::env(FLOW_LIBERTY) {
    read_liberty $library
}
read_sdc $::env(FLOW_RESULTS)/6_final.sdc
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Check that every endpoint is timed
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

# Report the worst paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 2
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 2
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "corner_setup_slack = [sta::format_time [sta::worst_slack_cmd max] 3]"
puts "corner_hold_slack = [sta::format_time [sta::worst_slack_cmd min] 3]"
puts "corner_setup_tns = [sta::format_time [sta::total_negative_slack_cmd max] 3]"
puts "corner_time_unit = [sta::unit_scale time]"
