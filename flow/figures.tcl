read_db $::env(ODB)
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

# TIMING
puts "corner $::env(CORNER)"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup_slack_ns = [format %.3f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [sta::worst_slack -min]]"
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ROUTING
set drc [open $::env(DRC_REPORT)]
set drc_text [read $drc]
close $drc
set drc_count [regexp -all -line {^\s*violation type} $drc_text]
if {$drc_count == 0 && [string trim $drc_text] ne ""} {
  error "unread lines in $::env(DRC_REPORT)"
}
puts "route_drc = $drc_count"
puts "antenna_nets = [check_antennas]"

# SIZE
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[string match CORE* [$master getType]] && [$master getType] ne "CORE_SPACER"} {
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight] / 1e6}]
  }
}
puts "cells = $cells"
puts "cell_area_um2 = [format %.1f $area]"
