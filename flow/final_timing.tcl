# Timing of the routed kvga_seq at both Liberty corners

set results $::env(RESULTS_DIR)
set report $::env(TIMING_REPORT)

# Load the final design with its extracted parasitics
define_corners slow fast
foreach library $::env(SLOW_LIB_FILES) { read_liberty -corner slow $library }
foreach library $::env(FAST_LIB_FILES) { read_liberty -corner fast $library }
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
set sta_recovery_removal_checks_enabled 1

set output [open $report w]

# Worst setup and hold slack at each corner in ns, derate included (the API gives seconds)
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  set setup [expr { [sta::worst_slack_scene $scene max] / 1e-9 }]
  set hold [expr { [sta::worst_slack_scene $scene min] / 1e-9 }]
  puts $output "corner $corner setup_slack_ns [format %.4f $setup]"
  puts $output "corner $corner hold_slack_ns [format %.4f $hold]"
}

# Count the cells other than fill, and their area
set cells 0
set area 0.0
set block [ord::get_db_block]
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if { [$master getType] == "CORE_SPACER" } { continue }
  incr cells
  set area [expr { $area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]] }]
}
puts $output "cells $cells"
puts $output "area_um2 [format %.2f $area]"
close $output

# Log the worst paths
foreach corner {slow fast} {
  report_checks -path_delay max -scenes $corner -format full_clock_expanded
  report_checks -path_delay min -scenes $corner -format full_clock_expanded
}
