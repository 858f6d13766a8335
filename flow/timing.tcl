read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)

# parasitics at the corner's own RC
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RULES)
write_spef $::env(CORNER_SPEF)
read_spef $::env(CORNER_SPEF)

read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack = [sta::format_time [sta::worst_slack_cmd max] 3]"
puts "hold_slack = [sta::format_time [sta::worst_slack_cmd min] 3]"
