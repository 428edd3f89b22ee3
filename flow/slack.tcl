# one Liberty corner in each session, so that no clock latency mixes two corners
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(DABRA_ROOT)/flow/dabra_ctrl.sdc
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

report_checks -path_delay max -group_path_count 3 -digits 4
report_checks -path_delay min -group_path_count 3 -digits 4
report_checks -path_delay max -from [get_clocks spike] -to [get_clocks clk] -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators

puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
