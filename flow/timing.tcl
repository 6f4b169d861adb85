# One-corner timing of the routed LMS logic

read_db $::env(LMS_ODB)
read_liberty $::env(LMS_LIBERTY)
read_spef $::env(LMS_SPEF)
set ::clock_tree_built 1
source $::env(LMS_SDC_FILE)

# Read the parasitics again, because the SDC sets its loads after the first read
read_spef $::env(LMS_SPEF)

# Write the worst paths and the clocks
sta::redirect_file_begin $::env(LMS_REPORT)
report_checks -path_delay min_max -format full_clock_expanded -group_path_count 3 -digits 3
report_clock_properties
sta::redirect_file_end

# Write what is left unconstrained, which must be nothing
sta::redirect_file_begin $::env(LMS_CHECKS)
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
sta::redirect_file_end

puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
