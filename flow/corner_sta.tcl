# Routed engine timed at one Liberty corner
# Loading one corner a session keeps clock latencies from mixing corners.

foreach name {CORNER_LIB RESULTS_DIR SDC_FILE REPORT} {
  if { ![info exists ::env($name)] } {
    puts stderr "corner_sta: $name is not set"
    exit 1
  }
}

read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# worst paths for the reader
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap} > $::env(REPORT).paths
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap} >> $::env(REPORT).paths
check_setup -verbose > $::env(REPORT).setup

# The violation counts below crash this OpenROAD build unless
# report_check_types has run first in the session.
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(REPORT).paths

# figures
set out [open $::env(REPORT) w]
puts $out "setup_slack_ns [format %.4f [worst_slack -max]]"
puts $out "hold_slack_ns [format %.4f [worst_slack -min]]"
puts $out "setup_violations [sta::endpoint_violation_count max]"
puts $out "hold_violations [sta::endpoint_violation_count min]"
puts $out "max_slew_violations [sta::max_slew_violation_count]"
puts $out "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts $out "max_fanout_violations [sta::max_fanout_violation_count]"
puts $out "endpoints [llength [sta::endpoints]]"
close $out
