# mpclk logic: routed timing, checks, area and power at one library corner

set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)

read_db $results/6_final.odb
foreach lib $::env(FLOW_LIBS) {
  read_liberty $lib
}
read_sdc $::env(MPCLK_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]
# ASAP7 has one set of extraction rules
read_spef $results/6_final.spef

proc ns {slack} {
  return [format %.4f [expr {[sta::time_sta_ui $slack] / 1000.0}]]
}

# the SDC's derates must be in force
write_sdc $results/timing_${corner}.sdc
set sdc [open $results/timing_${corner}.sdc]
set derate_report [read $sdc]
close $sdc
if {![regexp -- {-early[^\n]*0\.95} $derate_report] || ![regexp -- {-late[^\n]*1\.05} $derate_report]} {
  puts "error: the 5% derates are not set"
  exit 1
}

# Paths for the record
report_checks -path_delay max -digits 1 -format full_clock_expanded > $results/timing_${corner}_setup.rpt
report_checks -path_delay min -digits 1 -format full_clock_expanded > $results/timing_${corner}_hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $results/checks_${corner}.rpt

puts "setup_slack_${corner}_ns = [ns [sta::worst_slack_cmd max]]"
puts "hold_slack_${corner}_ns = [ns [sta::worst_slack_cmd min]]"
puts "setup_endpoints_failing_${corner} = [sta::endpoint_violation_count max]"
puts "hold_endpoints_failing_${corner} = [sta::endpoint_violation_count min]"
puts "slew_violations_${corner} = [sta::max_slew_violation_count]"
puts "capacitance_violations_${corner} = [sta::max_capacitance_violation_count]"
puts "fanout_violations_${corner} = [sta::max_fanout_violation_count]"


# Area and power (default activity)
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set cell_area 0.0
set cells 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE"} {
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    incr cells
  }
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
if {$cells == 0 || $core_area <= 0} {
  puts "error: no cells or no core in the routed design"
  exit 1
}
if {$corner eq "slow"} {
  puts "cells = $cells"
  puts "cell_area_um2 = [format %.2f $cell_area]"
  puts "core_area_um2 = [format %.2f $core_area]"
}
set power [sta::design_power [sta::cmd_scene]]
lassign [lrange $power 0 3] internal switching leakage total
if {![string is double -strict $total] || $total <= 0} {
  puts "error: no total power: $power"
  exit 1
}
puts "power_${corner}_uw = [format %.2f [expr {$total * 1e6}]]"
puts "leakage_${corner}_uw = [format %.3f [expr {$leakage * 1e6}]]"

# Antennas once, from the routed nets
if {$corner eq "slow"} {
  set antenna_nets [check_antennas -report_file $results/antennas.rpt]
  if {![string is integer -strict $antenna_nets] || ![file exists $results/antennas.rpt]} {
    puts "error: no antenna result: $antenna_nets"
    exit 1
  }
  puts "antenna_violations = $antenna_nets"
}
exit 0
