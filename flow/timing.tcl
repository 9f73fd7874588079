# ==============================================================================
# timing.tcl    routed block timed at one library corner
# ==============================================================================

# One openroad session a corner, so that no other corner's latency leaks in

set corner   $::env(RICQ_CORNER)
set results  $::env(RICQ_RESULTS)
set platform $::env(RICQ_PLATFORM)
set report   $::env(RICQ_REPORT)

set libraries {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

# ------------------------------------------------------------------------------
# Design, one corner's library and the routed parasitics
# ------------------------------------------------------------------------------

read_liberty $platform/lib/[dict get $libraries $corner]
read_db $results/6_final.odb

set ::clock_tree_built 1
read_sdc [file join [file dirname [info script]] constraint.sdc]
read_spef $results/6_final.spef

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

set channel [open $report w]
puts $channel "corner $corner"
close $channel

# OpenSTA's reports go to stdout, so each is copied into the report as well
proc record {command} {
  global report
  sta::redirect_string_begin
  uplevel #0 $command
  set text [sta::redirect_string_end]
  puts -nonewline $text
  set channel [open $report a]
  puts -nonewline $channel $text
  close $channel
}

record {report_worst_slack -max -digits 4}
record {report_worst_slack -min -digits 4}
record {report_tns -max -digits 4}
record {report_tns -min -digits 4}
record {report_checks -path_delay max -format full_clock_expanded -digits 4}
record {report_checks -path_delay min -format full_clock_expanded -digits 4}
record {check_setup -verbose}

# The constraints as timed, derates included
write_sdc [file rootname $report].sdc

# ------------------------------------------------------------------------------
# Cells and areas
# ------------------------------------------------------------------------------

# Fill and decap cells are physical only and are not counted
set block  [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set count  0
set area   0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller] || [string match sg13g2_decap_* [$master getName]]} continue
  incr count
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $micron / $micron}]

record {report_design_area}
set channel [open $report a]
puts $channel "cells $count"
puts $channel [format "cell_area_um2 %.1f" $area]
puts $channel [format "core_area_um2 %.1f" $core_area]
close $channel
