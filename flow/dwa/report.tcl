# LOAD THE ROUTED BLOCK
define_corners slow fast typ
read_liberty -corner slow $::env(DWA_LIB_SLOW)
read_liberty -corner fast $::env(DWA_LIB_FAST)
read_liberty -corner typ $::env(DWA_LIB_TYP)
read_db $::env(DWA_RESULTS)/6_final.odb
read_sdc $::env(DWA_SDC)
read_spef $::env(DWA_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
report_parasitic_annotation

# SLACK
# Worst of the slow and fast corners. The typical corner is loaded for power only.
proc worst_of_corners { kind } {
  set worst {}
  foreach corner {slow fast} {
    set slack [worst_slack -corner $corner -$kind]
    puts "$kind slack at $corner: [format %.3f $slack] ns"
    if { $worst eq {} || $slack < $worst } { set worst $slack }
  }
  return $worst
}
report_checks -corner slow -path_delay max -format full_clock_expanded -digits 3
report_checks -corner fast -path_delay min -format full_clock_expanded -digits 3
set setup [worst_of_corners max]
set hold [worst_of_corners min]

# COMPARATOR TO DAC
# The logic delay alone, from the q pin to the sel pin, without the decision's input delay.
set longest {}
foreach path [find_timing_paths -from [get_ports {q[*]}] -to [get_ports {sel[*]}] -corner slow \
                -path_delay max -group_path_count 100 -endpoint_path_count 1] {
  set points [get_property $path points]
  set delay [expr {[get_property [lindex $points end] arrival] - [get_property [lindex $points 0] arrival]}]
  if { $longest eq {} || $delay > $longest } { set longest $delay }
}
report_checks -corner slow -from [get_ports {q[*]}] -to [get_ports {sel[*]}] -path_delay max -digits 3

# ROUTING
# Violations left by the detailed router, from its report, and antenna violations of the routed nets.
set drc 0
set report [open $::env(DWA_REPORTS)/5_route_drc.rpt]
foreach line [split [read $report] "\n"] {
  if { [string match "violation type:*" [string trim $line]] } { incr drc }
}
close $report
set antennas [check_antennas]
puts "detailed route violations: $drc, antenna violations: $antennas"

# POWER
# Typical corner, with every decision bit toggling in half of the clocks.
set_power_activity -input -activity 0.5
set_power_activity -input_ports [get_ports rst] -activity 0
report_power -corner typ -digits 3
set power [lindex [sta::design_power [sta::find_scene typ]] 3]

puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts "route_violations = [expr {$drc + $antennas}]"
puts [format "comparator_to_dac_ns = %.3f" $longest]
puts [format "power_typical_uw = %.2f" [expr {$power * 1e6}]]
