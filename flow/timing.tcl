# ==============================================================================
# timing.tcl            Routed timing with one corner loaded
# ==============================================================================

read_db    $::env(ALDRA_ODB)
read_liberty $::env(ALDRA_LIB)
read_spef  $::env(ALDRA_SPEF)

set ::clock_tree_built 1
read_sdc $::env(ALDRA_SDC)
set_propagated_clock [all_clocks]

# The SDC sets port loads after the SPEF, so read it again to time them
read_spef $::env(ALDRA_SPEF)

set sta_recovery_removal_checks_enabled 1
write_sdc -no_timestamp $::env(ALDRA_SDC_USED)

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

puts "==== corner $::env(ALDRA_CORNER)"
puts "==== unconstrained"
check_setup -verbose -unconstrained_endpoints

puts "==== setup"
report_worst_slack -max -digits 3
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 3

puts "==== hold"
report_worst_slack -min -digits 3
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 3

puts "==== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "==== end"
