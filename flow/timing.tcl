# ----------------------------------------------------------------------------
# timing.tcl   worst slack of the routed debounce at one corner
# ----------------------------------------------------------------------------

read_liberty $::env(TIMING_LIBERTY)
read_db      $::env(TIMING_ODB)
read_sdc     $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(TIMING_SPEF)

report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
