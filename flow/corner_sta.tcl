# ------------------------------------------------------------------------------
# corner_sta.tcl    Routed timing of sar_ctrl at one library corner
# ------------------------------------------------------------------------------

foreach name {VIRTRIM_LIB VIRTRIM_RESULTS VIRTRIM_SDC} {
  if {![info exists ::env($name)]} { error "corner_sta.tcl: $name is not set" }
}

# Only this corner's Liberty is loaded, so that the clock arrivals behind the
# port budgets come from one corner.
read_liberty $::env(VIRTRIM_LIB)
read_db      $::env(VIRTRIM_RESULTS)/6_final.odb
read_spef    $::env(VIRTRIM_RESULTS)/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(VIRTRIM_SDC)
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------
puts "=== summary"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
