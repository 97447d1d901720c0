read_db $::env(SAR_ODB)
read_liberty $::env(SAR_LIB)
read_sdc $::env(SAR_SDC)
read_spef $::env(SAR_SPEF)
set_propagated_clock [all_clocks]

# CHECKS
# check_setup returns 1 when it finds nothing.
set clean [check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks]

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "figure setup_clean $clean"
puts "figure setup_slack_ns [format %.4f [worst_slack -max]]"
puts "figure hold_slack_ns [format %.4f [worst_slack -min]]"
puts "figure drv_count [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"
