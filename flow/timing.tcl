# one corner's Liberty, the final database with its extracted parasitics and
# the committed constraints
read_liberty $::env(FLOW_LIB)
read_db [file join $::env(FLOW_RESULTS) 6_final.odb]
read_sdc $::env(FLOW_SDC)
read_spef [file join $::env(FLOW_RESULTS) 6_final.spef]
set_propagated_clock [all_clocks]

# the check's own 5 % derate, whatever the constraints set
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set report $::env(FLOW_REPORT)
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

puts [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [worst_slack -min]]
