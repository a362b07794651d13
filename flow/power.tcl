# ----------------------------------------------------------------------------
# power.tcl   power estimate of the routed debounce
# ----------------------------------------------------------------------------

read_liberty $::env(TIMING_LIBERTY)
read_db      $::env(TIMING_ODB)
read_sdc     $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(TIMING_SPEF)

# HI and LO change on a few decisions in a hundred, PD and the selects are static
set_power_activity -input_port hi -activity 0.05
set_power_activity -input_port lo -activity 0.05
set_power_activity -input_port pd -activity 0
set_power_activity -input_port [get_ports {sel_hi[*] sel_lo[*]}] -activity 0

report_power
