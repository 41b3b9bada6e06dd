# One corner of the flow bench: the routed block with its SPEF, one Liberty and the SDC
# Errors must reach the exit code, which openroad -exit does not promise.
if {[catch {
  read_liberty $::env(STA_LIBERTY)
  read_db $::env(STA_RESULTS)/6_final.odb
  read_spef $::env(STA_RESULTS)/6_final.spef

  set ::clock_tree_built 1
  source $::env(STA_SDC)

  # parasitics, and the output pins that drive nothing
  report_parasitic_annotation -report_unannotated
  foreach pin [get_pins -hierarchical * -filter "direction == output"] {
    set net [get_nets -quiet -of_objects $pin]
    if {$net eq "" || ([llength [get_pins -quiet -of_objects $net -filter "direction == input"]] == 0
        && [llength [get_ports -quiet -of_objects $net]] == 0)} {
      puts "dangling [get_full_name $pin]"
    }
  }

  # timing
  puts "corner $::env(STA_CORNER)"
  report_checks -path_delay max -group_path_count 3 -digits 4
  report_checks -path_delay min -group_path_count 3 -digits 4
  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4
  puts "clock_period_ns [get_property [get_clocks ck250] period]"
  write_sdc -no_timestamp $::env(STA_WRITTEN_SDC)

  # cells without the fill, and the core
  set block [ord::get_db_block]
  set cells 0
  foreach instance [$block getInsts] {
    if {[[$instance getMaster] getType] ne "CORE_SPACER"} {
      incr cells
    }
  }
  set core [$block getCoreArea]
  set micron [$block getDbUnitsPerMicron]
  puts "cells $cells"
  puts "core_area_um2 [expr {double([$core dx]) * [$core dy] / $micron / $micron}]"
  report_design_area
} message]} {
  puts stderr "STA session failed: $message"
  exit 1
}
exit 0
