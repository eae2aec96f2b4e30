# LOAD
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# REPORTS
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"

set block [ord::get_db_block]
set die [$block getDieArea]
set core [$block getCoreArea]
set microns [$block getDbUnitsPerMicron]
puts "die_area_um2 = [format %.2f [expr {double([$die dx]) * [$die dy] / $microns / $microns}]]"
puts "core_area_um2 = [format %.2f [expr {double([$core dx]) * [$core dy] / $microns / $microns}]]"

# Fill cells are left out of the count.
set cells 0
set cell_area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if { [$master isFiller] } {
    continue
  }
  incr cells
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $microns / $microns}]
}
puts "cells = $cells"
puts "cell_area_um2 = [format %.2f $cell_area]"
